# orslice_xor3

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_xor3, 9.660 x 5.440 um = 52.550 um2 |
| transistors (schematic) | 18 |
| clocked transistors | schematic: xor3: 0 clocked of 18 transistors; extracted: orslice_xor3: 0 clocked of 18 transistors |
| placement model | OR-Tools CP-SAT, solved in 14.5 s (deterministic effort; wall time depends on the machine), proven optimal: true |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | none |
