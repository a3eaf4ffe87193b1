# orslice_cdff_sh

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cdff_sh, 9.660 x 5.440 um = 52.550 um2 |
| transistors (schematic) | 15 |
| clocked transistors | schematic: cdff_sh: 5 clocked of 15 transistors; extracted: orslice_cdff_sh: 5 clocked of 15 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.3 s |
| objective: clock-net wire capacitance proxy | 1210500 (met1/met2 area x length x tech areacap) |
| clock spines | PULSE@2.880,PULSEB@6.240 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 599-600 ps; CLK->Q fall 526-529 ps; C(CLK) 5.30 fF; E 730.1 fJ/cycle; held-Q worst excursion 0.22 V [41.5 s] |
| clock load at tt | C(CLK) 0.66 fF per bit in an 8-bit slice sharing the extracted pulsegen |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 915-919 ps; CLK->Q fall 812-819 ps; C(CLK) 5.29 fF; E 615.9 fJ/cycle; held-Q worst excursion 0.36 V [43.5 s] |
| clock load at ss | C(CLK) 0.66 fF per bit in an 8-bit slice sharing the extracted pulsegen |
