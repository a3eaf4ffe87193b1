# orslice_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff, 16.560 x 5.440 um = 90.086 um2 |
| transistors (schematic) | 27 |
| clocked transistors | schematic: cpsff: 4 clocked of 27 transistors; extracted: orslice_cpsff: 4 clocked of 27 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.9 s |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@5.760 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 427-435 ps; CLK->Q fall 442-446 ps; C(CLK) 5.19 fF; E 177.3 fJ/cycle [5.3 s] |
| clock load at tt | C(CLK) 5.19 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 646-664 ps; CLK->Q fall 722-734 ps; C(CLK) 5.15 fF; E 139.7 fJ/cycle [4.2 s] |
| clock load at ss | C(CLK) 5.15 fF standalone (own chain) |
| overlap margin at ss (ideal CLKDB bisection on the extracted cell with CLKDB cut from its chain vs the cell's own chain; sim/margin.py --cut) | PASS ss (1.60 V, 100 C): min overlap 261.7 ps (captures at 261.7, fails at 260.7 (there Q after the D=1 edge 1.60 V, after the D=0 edge 1.58 V)), own overlap 669.7 ps, ratio 2.56, slack 408.0 ps [10 trials, 9.3 s] |
