# orslice_mt_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_mt_cpsff, 16.100 x 5.440 um = 87.584 um2 |
| transistors (schematic) | 23 |
| clocked transistors | schematic: mt_cpsff: 4 clocked of 23 transistors; extracted: orslice_mt_cpsff: 4 clocked of 23 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.7 s |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@10.080,S@11.040 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 254-255 ps; CLK->Q fall 219-224 ps; C(CLK) 5.43 fF; E 162.4 fJ/cycle [6.2 s] |
| clock load at tt | C(CLK) 5.43 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 376-379 ps; CLK->Q fall 497-508 ps; C(CLK) 5.39 fF; E 127.7 fJ/cycle [6.1 s] |
| clock load at ss | C(CLK) 5.39 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_mt_cpsff: sleep 0.0297..0.0352 nA, active 0.3186..0.6533 nA (ratio active min / sleep max 9.0) |
| extracted (with C), wake tt | PASS wake tt (1.80 V, 25 C) orslice_mt_cpsff: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VGNDV 1.04 V asleep, recovers in 33 ps [6.7 s] |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_mt_cpsff: sleep 0.0862..0.0864 nA, active 1.8115..4.2181 nA (ratio active min / sleep max 21.0) |
| extracted (with C), wake ss | PASS wake ss (1.60 V, 100 C) orslice_mt_cpsff: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VGNDV 1.22 V asleep, recovers in 54 ps [7.5 s] |
