# orslice_cdmff_sh

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdmff_sh, 15.180 x 5.440 um = 82.579 um2 |
| transistors (schematic) | 24 |
| clocked transistors | schematic: cdmff_sh: 5 clocked of 24 transistors; extracted: orslice_cdmff_sh: 5 clocked of 24 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.7 s |
| objective: clock-net wire capacitance proxy | 1929600 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.160,CLKDB@7.680 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 495-498 ps; CLK->Q fall 418-426 ps; C(CLK) 43.81 fF; E 932.1 fJ/cycle; held-Q worst excursion 0.00 V [55.6 s] |
| clock load at tt | C(CLK) 5.48 fF per bit in an 8-bit slice sharing the extracted pulsegen |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 757-764 ps; CLK->Q fall 704-725 ps; C(CLK) 43.43 fF; E 731.3 fJ/cycle; held-Q worst excursion 0.01 V [59.9 s] |
| clock load at ss | C(CLK) 5.43 fF per bit in an 8-bit slice sharing the extracted pulsegen |
