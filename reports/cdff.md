# orslice_cdff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdff, 18.400 x 5.440 um = 100.096 um2 |
| transistors (schematic) | 27 |
| clocked transistors | schematic: cdff: 13 clocked of 27 transistors; extracted: orslice_cdff: 13 clocked of 27 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.9 s |
| objective: clock-net wire capacitance proxy | 20772100 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@1.920 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 355-356 ps; CLK->Q fall 300-301 ps; C(CLK) 6.63 fF; E 189.9 fJ/cycle; held-Q worst excursion 0.16 V [11.3 s] |
| clock load at tt | C(CLK) 6.63 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 561-564 ps; CLK->Q fall 488-492 ps; C(CLK) 6.61 fF; E 156.5 fJ/cycle; held-Q worst excursion 0.21 V [9.8 s] |
| clock load at ss | C(CLK) 6.61 fF standalone (own chain) |
