# orslice_pulsegen

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_pulsegen, 8.280 x 5.440 um = 45.043 um2 |
| transistors (schematic) | 14 |
| clocked transistors | schematic: pulsegen: 8 clocked of 14 transistors; extracted: orslice_pulsegen: 8 clocked of 14 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.2 s |
| objective: clock-net wire capacitance proxy | 5685500 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@6.240,CLKDB@2.880,PULSEB@4.320,PULSE@3.840 |

## Per-bit clock load: own chain against the shared pulsegen (extracted, with C)

`sim/clock_load.py --extracted` (run by `tests/run_cells.py`): each flop standalone with its own chain or pulse
generator, and 8 chain-less bits on one extracted orslice_pulsegen (all bits on one D, the slice's C(CLK) and
energy divided by 8). C(CLK) = charge the CLK source delivers over each rising edge / VDD, D toggling; E = energy
per cycle from VPWR and CLK with D held at 0 (the clock's own cost). 4 ns period, 50 ps ramps, 2 fF on every Q.

| family | corner | own chain: C(CLK) per bit (fF) | shared pulsegen: C(CLK) per bit (fF) | own chain: E held (fJ) | shared: E held per bit (fJ) |
|---|---|---|---|---|---|
| cpsff | tt | 5.49 | 3.61 | 88.3 | 34.6 |
| cpsff | ss | 5.36 | 3.55 | 70.4 | 27.3 |
| cdmff | tt | 7.50 | 5.16 | 74.4 | 36.6 |
| cdmff | ss | 7.52 | 5.15 | 59.5 | 29.0 |
| cdff | tt | 6.63 | 0.66 | 146.1 | 53.8 |
| cdff | ss | 6.60 | 0.66 | 116.6 | 37.8 |
