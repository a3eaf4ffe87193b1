# orslice_buf_2

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_buf_2, 4.140 x 5.440 um = 22.521 um2 |
| transistors (schematic) | 6 |
| clocked transistors | schematic: buf_2: 0 clocked of 6 transistors; extracted: orslice_buf_2: 0 clocked of 6 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.1 s |
| objective: clock-net wire capacitance proxy | 2858525 (met1/met2 area x length x tech areacap) |
| clock spines | none |
| extracted (with C), tt | PASS tt (1.80 V, 25 C): all 2 combinations match, full swing; X rise 91-91 ps (single-input toggles); X fall 114-114 ps (single-input toggles); E 23.59 fJ per input toggle (4 toggles); full-swing margin X 180 mV [0.3 s] |
| extracted (with C), ss | PASS ss (1.60 V, 100 C): all 2 combinations match, full swing; X rise 138-138 ps (single-input toggles); X fall 162-162 ps (single-input toggles); E 18.89 fJ per input toggle (4 toggles); full-swing margin X 160 mV [0.4 s] |
