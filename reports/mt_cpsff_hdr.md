# orslice_mt_cpsff_hdr

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_mt_cpsff_hdr, 20.240 x 5.440 um = 110.105 um2 |
| transistors (schematic) | 31 |
| clocked transistors | schematic: mt_cpsff_hdr: 4 clocked of 31 transistors; extracted: orslice_mt_cpsff_hdr: 4 clocked of 31 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.9 s |
| objective: clock-net wire capacitance proxy | 3696650 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.640,S@2.640 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 571-580 ps; CLK->Q fall 610-615 ps; C(CLK) 5.28 fF; E 167.6 fJ/cycle [8.0 s] |
| clock load at tt | C(CLK) 5.28 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 855-873 ps; CLK->Q fall 981-996 ps; C(CLK) 5.23 fF; E 132.1 fJ/cycle [6.0 s] |
| clock load at ss | C(CLK) 5.23 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_mt_cpsff_hdr: sleep 0.0225..0.0279 nA, active 0.6090..1.2069 nA (ratio active min / sleep max 21.8) |
| extracted (with C), wake tt | PASS wake tt (1.80 V, 25 C) orslice_mt_cpsff_hdr: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VPWRV 1.20 V asleep, recovers in 188 ps [16.4 s] |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_mt_cpsff_hdr: sleep 0.0630..0.0774 nA, active 3.5221..7.4751 nA (ratio active min / sleep max 45.5) |
| extracted (with C), wake ss | PASS wake ss (1.60 V, 100 C) orslice_mt_cpsff_hdr: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VPWRV 0.81 V asleep, recovers in 343 ps [16.6 s] |
