# orslice_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff, 15.180 x 5.440 um = 82.579 um2 |
| transistors (schematic) | 21 |
| clocked transistors | schematic: cpsff: 4 clocked of 21 transistors; extracted: orslice_cpsff: 4 clocked of 21 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.8 s |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@0.960 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 267-269 ps; CLK->Q fall 207-214 ps; C(CLK) 4.92 fF; E 156.1 fJ/cycle [15.8 s] |
| clock load at tt | C(CLK) 4.92 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 388-393 ps; CLK->Q fall 457-475 ps; C(CLK) 4.92 fF; E 122.5 fJ/cycle [17.1 s] |
| clock load at ss | C(CLK) 4.92 fF standalone (own chain) |
| overlap margin at ss (ideal CLKDB bisection on cpsff_xclk vs the cell's own chain, extracted with C) | PASS ss (1.60 V, 100 C): min overlap 175.8 ps (captures at 175.8, fails at 174.8 (there Q after the D=1 edge 1.60 V, after the D=0 edge 1.47 V)), own overlap 565.1 ps, ratio 3.22, slack 389.4 ps [10 trials, 13.9 s] |
