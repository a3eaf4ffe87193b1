# orslice_xor2

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_xor2, 5.980 x 5.440 um = 32.531 um2 |
| transistors (schematic) | 10 |
| clocked transistors | schematic: xor2: 0 clocked of 10 transistors; extracted: orslice_xor2: 0 clocked of 10 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.2 s |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | none |
| extracted (with C), tt | PASS tt (1.80 V, 25 C): all 4 combinations match, full swing; X rise 138-207 ps (single-input toggles); X fall 73-254 ps (single-input toggles); E 20.32 fJ per input toggle (14 toggles); full-swing margin X 180 mV [0.4 s] |
| extracted (with C), ss | PASS ss (1.60 V, 100 C): all 4 combinations match, full swing; X rise 183-305 ps (single-input toggles); X fall 118-369 ps (single-input toggles); E 16.69 fJ per input toggle (14 toggles); full-swing margin X 160 mV [0.5 s] |
