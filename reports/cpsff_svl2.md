# orslice_cpsff_svl2

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_cpsff_svl2, 17.940 x 5.440 um = 97.593 um2 |
| transistors (schematic) | 27 |
| clocked transistors | schematic: cpsff_svl2: 4 clocked of 27 transistors; extracted: orslice_cpsff_svl2: 4 clocked of 27 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: true; this build: replayed from its record, 0.6 s |
| objective: clock-net wire capacitance proxy | 3696650 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@8.640,ACT@4.320,VGND@5.520 |
| extracted (with C), tt | PASS tt: 40 cycles match; CLK->Q rise 259-261 ps; CLK->Q fall 193-196 ps; C(CLK) 5.30 fF; E 142.2 fJ/cycle [4.5 s] |
| clock load at tt | C(CLK) 5.30 fF standalone (own chain) |
| extracted (with C), ss | PASS ss: 40 cycles match; CLK->Q rise 391-393 ps; CLK->Q fall 388-404 ps; C(CLK) 5.27 fF; E 112.0 fJ/cycle [4.1 s] |
| clock load at ss | C(CLK) 5.27 fF standalone (own chain) |
| extracted (with C), leakage tt | PASS leakage tt (1.80 V, 25 C) orslice_cpsff_svl2: standby Q=0 0.1956 / Q=1 0.1795 nA, active Q=0 0.5496 / Q=1 0.4594 nA (active min / standby max 2.35); orslice_mt_cpsff asleep Q=0 0.0355 / Q=1 0.0256 nA (standby / orslice_mt_cpsff: 5.51 / 7.01); rf0 VGNDV 1.259 V (drift +4.0 mV over the previous 10 %); rf1 VGNDV 1.289 V (drift -24.3 mV over the previous 10 %); sb0 VGNDV 0.480 V (drift -0.0 mV over the previous 10 %); sb1 VGNDV 0.473 V (drift +0.0 mV over the previous 10 %) [5.1 s] |
| extracted (with C), retained tt | PASS retained tt (1.80 V, 25 C) orslice_cpsff_svl2: state held through 2000 us of standby and right after wake without a capture (model: 01/10 then 10/01); rf0 Q=0: 0-node max 1.263 V, 1-node min 1.790 V, after wake Q,QB 01 then 10; rf1 Q=1: 0-node max 1.800 V, 1-node min 1.258 V, after wake Q,QB 01 then 01; sb0 Q=0: 0-node max 0.480 V, 1-node min 1.793 V, after wake Q,QB 01 then 10; sb1 Q=1: 0-node max 0.473 V, 1-node min 1.496 V, after wake Q,QB 10 then 01 |
| extracted (with C), leakage ss | PASS leakage ss (1.60 V, 100 C) orslice_cpsff_svl2: standby Q=0 1.5728 / Q=1 1.4608 nA, active Q=0 3.2321 / Q=1 2.8542 nA (active min / standby max 1.81); orslice_mt_cpsff asleep Q=0 0.0864 / Q=1 0.0862 nA (standby / orslice_mt_cpsff: 18.21 / 16.95); rf0 VGNDV 1.226 V (drift +0.0 mV over the previous 10 %); rf1 VGNDV 1.223 V (drift +0.0 mV over the previous 10 %); sb0 VGNDV 0.495 V (drift +0.0 mV over the previous 10 %); sb1 VGNDV 0.490 V (drift +0.0 mV over the previous 10 %) [4.7 s] |
| extracted (with C), retained ss | PASS retained ss (1.60 V, 100 C) orslice_cpsff_svl2: state held through 2000 us of standby and right after wake without a capture (model: 01/10 then 10/01); rf0 Q=0: 0-node max 1.588 V, 1-node min 1.587 V, after wake Q,QB 10 then 10; rf1 Q=1: 0-node max 1.597 V, 1-node min 1.185 V, after wake Q,QB 10 then 01; sb0 Q=0: 0-node max 0.495 V, 1-node min 1.593 V, after wake Q,QB 01 then 10; sb1 Q=1: 0-node max 0.490 V, 1-node min 1.310 V, after wake Q,QB 10 then 01 |

Standby rows (sim/standby.py on the extracted netlists): `sb0`/`sb1` this cell holding Q = 0 / 1 with ACT = 0
(captured by a real CLK edge, then D moved to the complement, CLK parked low, 2 ms of standby, ACT back to 1, Q
sampled 3 ns later without an edge, then one edge must capture the new D); `ac` the same cell and stimulus with
ACT held at VDD (active leakage in the same state); `rf0`/`rf1` the extracted orslice_mt_cpsff with the same
stimulus on S, for comparison only. Currents are the mean I(VPWR) over the last 200 us of standby. "0-node max /
1-node min" are the extreme levels of the latch pair Q/QB over the standby interval: retention requires them to
stay on their own side of VDD/2 and the wake samples to equal the Verilog model (models/cpsff_svl2.v).
MT-CPSFF's footer leaves VGNDV floating (it rises past 1 V): less standby current, but its latch pair may cross
mid-rail and wake with the wrong Q (its rf rows show whether it did); the SVL's p-SW chain holds VGNDV near 0.5 V.
