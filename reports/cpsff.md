# orslice_cpsff

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff, 14.260 x 5.440 um = 77.574 um2 |
| transistors (schematic) | 21 |
| clocked transistors | schematic: cpsff: 4 clocked of 21 transistors; extracted: orslice_cpsff: 4 clocked of 21 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.5 s |
| objective: clock-net wire capacitance proxy | 2807750 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.640 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 254-257 ps; CLK->Q fall 184-189 ps; C(CLK) 5.10 fF; E 154.8 fJ/cycle [3.8 s] |
| clock load at tt | C(CLK) 5.10 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 379-383 ps; CLK->Q fall 440-453 ps; C(CLK) 5.06 fF; E 122.0 fJ/cycle [3.5 s] |
| clock load at ss | C(CLK) 5.06 fF standalone (own chain) |
| overlap margin at ss (ideal CLKDB bisection on cpsff_xclk vs the cell's own chain, extracted with C) | PASS ss (1.60 V, 100 C): min overlap 175.8 ps (captures at 175.8, fails at 174.8 (there Q after the D=1 edge 1.60 V, after the D=0 edge 1.47 V)), own overlap 526.4 ps, ratio 2.99, slack 350.6 ps [10 trials, 3.8 s] |
