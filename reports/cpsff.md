# orslice_cpsff

Rebuilt and measured by `tests/run_cpsff.py` (part of `make test`); this file is rewritten on every run.

| quantity | value |
|---|---|
| cell | orslice_cpsff, 20.240 x 5.440 um = 110.105 um2 |
| transistors (schematic) | 21 |
| clocked transistors (gate on CLK or CLKDB) | schematic: cpsff: 4 clocked of 21 transistors; extracted: orslice_cpsff: 4 clocked of 21 transistors |
| placement model | z3 (QF_LIA), solved in 106.3 s, proven optimal: false |
| objective: clock-net wire capacitance proxy | 6478750 (met1/met2 area x length, tech areacap) |
| CLK spine | CLK@6.240 |
| overlap margin at ss (ideal CLKDB bisection on schematics/cpsff_xclk.cdl vs the cell's own chain, extracted with C) | PASS ss (1.60 V, 100 C): min overlap 175.8 ps (captures at 175.8, fails at 174.8 (there Q after the D=1 edge 1.60 V, after the D=0 edge 1.47 V)), own overlap 687.3 ps, ratio 3.91, slack 511.6 ps [10 trials, 8.4 s] |
