# orslice_eq4

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_eq4, 26.680 x 5.440 um = 145.139 um2 |
| transistors (schematic) | 52 |
| clocked transistors | schematic: eq4: 0 clocked of 52 transistors; extracted: orslice_eq4: 0 clocked of 52 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 1.6 s |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | none |
| extracted (with C), tt | PASS tt (1.80 V, 25 C): all 256 combinations match, full swing; EQ rise 347-357 ps (single-input toggles); EQ fall 415-426 ps (single-input toggles); E 31.44 fJ per input toggle (510 toggles); full-swing margin EQ 180 mV [43.3 s] |
| extracted (with C), ss | PASS ss (1.60 V, 100 C): all 256 combinations match, full swing; EQ rise 526-536 ps (single-input toggles); EQ fall 663-677 ps (single-input toggles); E 25.17 fJ per input toggle (510 toggles); full-swing margin EQ 160 mV [50.8 s] |
