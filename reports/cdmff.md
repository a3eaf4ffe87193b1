# orslice_cdmff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdmff, 17.940 x 5.440 um = 97.593 um2 |
| transistors (schematic) | 25 |
| clocked transistors | schematic: cdmff: 7 clocked of 25 transistors; extracted: orslice_cdmff: 7 clocked of 25 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.6 s |
| objective: clock-net wire capacitance proxy | 5194625 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@7.680 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 339-341 ps; CLK->Q fall 188-197 ps; C(CLK) 6.10 fF; E 149.4 fJ/cycle; held-Q worst excursion 0.13 V [6.9 s] |
| clock load at tt | C(CLK) 6.10 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 519-522 ps; CLK->Q fall 337-361 ps; C(CLK) 6.01 fF; E 118.4 fJ/cycle; held-Q worst excursion 0.17 V [7.1 s] |
| clock load at ss | C(CLK) 6.01 fF standalone (own chain) |
