# orslice_cpsff_svl2

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff_svl2, 20.240 x 5.440 um = 110.105 um2 |
| transistors (schematic) | 33 |
| clocked transistors | schematic: cpsff_svl2: 4 clocked of 33 transistors; extracted: orslice_cpsff_svl2: 4 clocked of 33 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 1.0 s |
| objective: clock-net wire capacitance proxy | 3696650 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.640,ACT@3.840,VGND@2.400 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 496-500 ps; CLK->Q fall 517-521 ps; C(CLK) 5.42 fF; E 164.1 fJ/cycle [8.3 s] |
| clock load at tt | C(CLK) 5.42 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 764-780 ps; CLK->Q fall 859-878 ps; C(CLK) 5.39 fF; E 129.3 fJ/cycle [8.0 s] |
| clock load at ss | C(CLK) 5.39 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_cpsff_svl2: standby Q=0 0.2766 / Q=1 0.3289 nA, active Q=0 0.8352 / Q=1 1.0080 nA (active min / standby max 2.54); orslice_mt_cpsff asleep Q=0 0.0448 / Q=1 0.0396 nA (standby / orslice_mt_cpsff: 6.17 / 8.30); rf0 VGNDV 1.297 V (drift +1.9 mV over the previous 10 %); rf1 VGNDV 1.202 V (drift -19.4 mV over the previous 10 %); sb0 VGNDV 0.499 V (drift +0.0 mV over the previous 10 %); sb1 VGNDV 0.509 V (drift +0.0 mV over the previous 10 %) [10.1 s] |
| extracted (with C), retained tt | PASS retained tt (1.80 V, 25 C) orslice_cpsff_svl2: state held through 2000 us of standby and right after wake without a capture (model: 01/10 then 10/01); rf0 Q=0: 0-node max 1.305 V, 1-node min 1.780 V, after wake Q,QB 01 then 10; rf1 Q=1: 0-node max 1.800 V, 1-node min 1.195 V, after wake Q,QB 10 then 01; sb0 Q=0: 0-node max 0.500 V, 1-node min 1.796 V, after wake Q,QB 01 then 10; sb1 Q=1: 0-node max 0.509 V, 1-node min 1.778 V, after wake Q,QB 10 then 01 |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_cpsff_svl2: standby Q=0 2.2991 / Q=1 2.8248 nA, active Q=0 4.9302 / Q=1 6.0980 nA (active min / standby max 1.75); orslice_mt_cpsff asleep Q=0 0.1016 / Q=1 0.1015 nA (standby / orslice_mt_cpsff: 22.62 / 27.84); rf0 VGNDV 1.238 V (drift +0.0 mV over the previous 10 %); rf1 VGNDV 1.237 V (drift +0.0 mV over the previous 10 %); sb0 VGNDV 0.519 V (drift +0.0 mV over the previous 10 %); sb1 VGNDV 0.533 V (drift +0.0 mV over the previous 10 %) [8.1 s] |
| extracted (with C), retained ss | PASS retained ss (1.60 V, 100 C) orslice_cpsff_svl2: state held through 2000 us of standby and right after wake without a capture (model: 01/10 then 10/01); rf0 Q=0: 0-node max 1.594 V, 1-node min 1.566 V, after wake Q,QB 10 then 10; rf1 Q=1: 0-node max 1.601 V, 1-node min -0.325 V, after wake Q,QB 10 then 01; sb0 Q=0: 0-node max 0.520 V, 1-node min 1.595 V, after wake Q,QB 01 then 10; sb1 Q=1: 0-node max 0.534 V, 1-node min 1.579 V, after wake Q,QB 10 then 01 |

Standby rows (sim/standby.py on the extracted netlists): `sb0`/`sb1` this cell holding Q = 0 / 1 with ACT = 0
(captured by a real CLK edge, then D moved to the complement, CLK parked low, 2 ms of standby, ACT back to 1, Q
sampled 3 ns later without an edge, then one edge must capture the new D); `ac` the same cell and stimulus with
ACT held at VDD (active leakage in the same state); `rf0`/`rf1` the extracted orslice_mt_cpsff with the same
stimulus on S, for comparison only. Currents are the mean I(VPWR) over the last 200 us of standby. "0-node max /
1-node min" are the extreme levels of the latch pair Q/QB over the standby interval: retention requires them to
stay on their own side of VDD/2 and the wake samples to equal the Verilog model (models/cpsff_svl2.v).
MT-CPSFF's footer leaves VGNDV floating (it rises past 1 V): less standby current, but its latch pair may cross
mid-rail and wake with the wrong Q (its rf rows show whether it did); the SVL's p-SW chain holds VGNDV near 0.5 V.
