# orslice_cdmff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdmff, 19.320 x 5.440 um = 105.100 um2 |
| transistors (schematic) | 30 |
| clocked transistors | schematic: cdmff: 7 clocked of 30 transistors; extracted: orslice_cdmff: 7 clocked of 30 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 1.0 s |
| objective: clock-net wire capacitance proxy | 6802625 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@5.760 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 479-482 ps; CLK->Q fall 390-399 ps; C(CLK) 7.82 fF; E 156.6 fJ/cycle; held-Q worst excursion 0.01 V [9.6 s] |
| clock load at tt | C(CLK) 7.82 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 720-723 ps; CLK->Q fall 660-681 ps; C(CLK) 7.76 fF; E 124.2 fJ/cycle; held-Q worst excursion 0.01 V [11.7 s] |
| clock load at ss | C(CLK) 7.76 fF standalone (own chain) |
