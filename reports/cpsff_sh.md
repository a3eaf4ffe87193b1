# orslice_cpsff_sh

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff_sh, 9.660 x 5.440 um = 52.550 um2 |
| transistors (schematic) | 15 |
| clocked transistors | schematic: cpsff_sh: 2 clocked of 15 transistors; extracted: orslice_cpsff_sh: 2 clocked of 15 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.2 s |
| objective: clock-net wire capacitance proxy | 0 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@4.800,CLKDB@0.960 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 329-334 ps; CLK->Q fall 289-294 ps; C(CLK) 21.41 fF; E 877.4 fJ/cycle [26.4 s] |
| clock load at tt | C(CLK) 2.68 fF per bit in an 8-bit slice sharing the extracted pulsegen |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 518-524 ps; CLK->Q fall 610-628 ps; C(CLK) 21.39 fF; E 693.3 fJ/cycle [24.9 s] |
| clock load at ss | C(CLK) 2.67 fF per bit in an 8-bit slice sharing the extracted pulsegen |
