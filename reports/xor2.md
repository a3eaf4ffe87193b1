# orslice_xor2

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_xor2, 5.980 x 5.440 um = 32.531 um2 |
| transistors (schematic) | 10 |
| clocked transistors | schematic: xor2: 0 clocked of 10 transistors; extracted: orslice_xor2: 0 clocked of 10 transistors |
| placement model | OR-Tools CP-SAT, solved in 0.4 s (deterministic effort; wall time depends on the machine), proven optimal: true |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | none |
