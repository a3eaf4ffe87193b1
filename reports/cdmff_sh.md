# orslice_cdmff_sh

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdmff_sh, 11.960 x 5.440 um = 65.062 um2 |
| transistors (schematic) | 19 |
| clocked transistors | schematic: cdmff_sh: 5 clocked of 19 transistors; extracted: orslice_cdmff_sh: 5 clocked of 19 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.4 s |
| objective: clock-net wire capacitance proxy | 1929600 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@6.720,CLKDB@7.200 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 293-294 ps; CLK->Q fall 187-194 ps; C(CLK) 44.47 fF; E 855.6 fJ/cycle; held-Q worst excursion 0.16 V [36.7 s] |
| clock load at tt | C(CLK) 5.56 fF per bit in an 8-bit slice sharing the extracted pulsegen |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 443-445 ps; CLK->Q fall 336-358 ps; C(CLK) 43.99 fF; E 678.8 fJ/cycle; held-Q worst excursion 0.19 V [36.1 s] |
| clock load at ss | C(CLK) 5.50 fF per bit in an 8-bit slice sharing the extracted pulsegen |
