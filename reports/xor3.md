# orslice_xor3

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_xor3, 9.660 x 5.440 um = 52.550 um2 |
| transistors (schematic) | 18 |
| clocked transistors | schematic: xor3: 0 clocked of 18 transistors; extracted: orslice_xor3: 0 clocked of 18 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.4 s |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | none |
| extracted (with C), tt | PASS tt (1.80 V, 25 C): all 8 combinations match, full swing; X rise 83-442 ps (single-input toggles); X fall 47-425 ps (single-input toggles); E 39.20 fJ per input toggle (38 toggles); full-swing margin X 179 mV [0.9 s] |
| extracted (with C), ss | PASS ss (1.60 V, 100 C): all 8 combinations match, full swing; X rise 110-619 ps (single-input toggles); X fall 72-631 ps (single-input toggles); E 31.70 fJ per input toggle (38 toggles); full-swing margin X 155 mV [1.0 s] |
