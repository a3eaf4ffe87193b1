# orslice_cpsff_sh

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff_sh, 13.340 x 5.440 um = 72.569 um2 |
| transistors (schematic) | 21 |
| clocked transistors | schematic: cpsff_sh: 2 clocked of 21 transistors; extracted: orslice_cpsff_sh: 2 clocked of 21 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.5 s |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@7.680,CLKDB@8.160 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 509-517 ps; CLK->Q fall 580-585 ps; C(CLK) 27.48 fF; E 961.2 fJ/cycle [53.4 s] |
| clock load at tt | C(CLK) 3.44 fF per bit in an 8-bit slice sharing the extracted pulsegen |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 805-826 ps; CLK->Q fall 961-982 ps; C(CLK) 27.44 fF; E 752.5 fJ/cycle [53.8 s] |
| clock load at ss | C(CLK) 3.43 fF per bit in an 8-bit slice sharing the extracted pulsegen |
