# orslice_mt_cpsff_hdr

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_mt_cpsff_hdr, 17.020 x 5.440 um = 92.588 um2 |
| transistors (schematic) | 25 |
| clocked transistors | schematic: mt_cpsff_hdr: 4 clocked of 25 transistors; extracted: orslice_mt_cpsff_hdr: 4 clocked of 25 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.7 s |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.160,S@11.040 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 313-319 ps; CLK->Q fall 148-151 ps; C(CLK) 4.80 fF; E 154.8 fJ/cycle [4.5 s] |
| clock load at tt | C(CLK) 4.80 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 455-465 ps; CLK->Q fall 279-290 ps; C(CLK) 4.78 fF; E 121.4 fJ/cycle [4.2 s] |
| clock load at ss | C(CLK) 4.78 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_mt_cpsff_hdr: sleep 0.0171..0.0314 nA, active 0.3233..0.6580 nA (ratio active min / sleep max 10.3) |
| extracted (with C), wake tt | PASS wake tt (1.80 V, 25 C) orslice_mt_cpsff_hdr: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VPWRV 1.23 V asleep, recovers in 214 ps [5.8 s] |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_mt_cpsff_hdr: sleep 0.0497..0.0622 nA, active 1.8241..4.2296 nA (ratio active min / sleep max 29.3) |
| extracted (with C), wake ss | PASS wake ss (1.60 V, 100 C) orslice_mt_cpsff_hdr: Q after the 3 edges after wake-up matches the model (long D=010: 010; long D=101: 101; short Q0=0 D=010: 010; short Q0=0 D=101: 101; short Q0=1 D=010: 010; short Q0=1 D=101: 101); VPWRV 0.87 V asleep, recovers in 385 ps [6.4 s] |
