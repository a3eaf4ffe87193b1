# orslice_pulsegen

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_pulsegen, 8.280 x 5.440 um = 45.043 um2 |
| transistors (schematic) | 14 |
| clocked transistors | schematic: pulsegen: 8 clocked of 14 transistors; extracted: orslice_pulsegen: 8 clocked of 14 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.3 s |
| objective: clock-net wire capacitance proxy | 5685500 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@6.240,CLKDB@2.880,PULSEB@4.320,PULSE@3.840 |
