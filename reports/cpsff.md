# orslice_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff, 15.180 x 5.440 um = 82.579 um2 |
| transistors (schematic) | 21 |
| clocked transistors | schematic: cpsff: 4 clocked of 21 transistors; extracted: orslice_cpsff: 4 clocked of 21 transistors |
| placement model | OR-Tools CP-SAT, solved in 79.7 s (deterministic effort; wall time depends on the machine), proven optimal: false |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@0.960 |
| overlap margin at ss (ideal CLKDB bisection on cpsff_xclk vs the cell's own chain, extracted with C) | PASS ss (1.60 V, 100 C): min overlap 175.8 ps (captures at 175.8, fails at 174.8 (there Q after the D=1 edge 1.60 V, after the D=0 edge 1.47 V)), own overlap 575.8 ps, ratio 3.28, slack 400.0 ps [10 trials, 22.7 s] |
