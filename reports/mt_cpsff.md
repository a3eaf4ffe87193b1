# orslice_mt_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_mt_cpsff, 19.320 x 5.440 um = 105.100 um2 |
| transistors (schematic) | 29 |
| clocked transistors | schematic: mt_cpsff: 4 clocked of 29 transistors; extracted: orslice_mt_cpsff: 4 clocked of 29 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.9 s |
| objective: clock-net wire capacitance proxy | 3696650 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@6.720,S@0.960 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 455-462 ps; CLK->Q fall 476-479 ps; C(CLK) 5.07 fF; E 164.7 fJ/cycle [11.2 s] |
| clock load at tt | C(CLK) 5.07 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 705-723 ps; CLK->Q fall 782-794 ps; C(CLK) 5.03 fF; E 130.0 fJ/cycle [11.5 s] |
| clock load at ss | C(CLK) 5.03 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_mt_cpsff: sleep 0.0405..0.0447 nA, active 0.6043..1.2022 nA (ratio active min / sleep max 13.5) |
| extracted (with C), wake tt | PASS wake tt (1.80 V, 25 C) orslice_mt_cpsff: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VGNDV 1.17 V asleep, recovers in 38 ps [17.8 s] |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_mt_cpsff: sleep 0.1015..0.1016 nA, active 3.5082..7.4598 nA (ratio active min / sleep max 34.5) |
| extracted (with C), wake ss | PASS wake ss (1.60 V, 100 C) orslice_mt_cpsff: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VGNDV 1.24 V asleep, recovers in 70 ps [19.6 s] |
