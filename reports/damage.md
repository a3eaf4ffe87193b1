# Damage suite: which check caught which damage

Made by `tests/run_damage.py` (stage `damage` of `make test`) on copies of freshly built cells in build/damage/. Each damage must be reported by the named check, else the test fails. Simulation = the Magic-extracted netlist with C at tt vs the Verilog model (Icarus).

| damage | orslice_cpsff | orslice_xor2 | orslice_xnor2 | orslice_xor3 |
|---|---|---|---|---|
| spacing | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck |
| contact | LVS | LVS | LVS | LVS |
| swap | LVS, extracted sim | LVS | LVS | LVS |
| cut | LVS, extracted sim | LVS, extracted sim | LVS, extracted sim | LVS, extracted sim |
| lef-pin | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check |
| liberty | arc re-simulation (10 %) | not applicable (no Liberty view) | not applicable (no Liberty view) | not applicable (no Liberty view) |

## Details

- cpsff contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cpsff cut: li1 box (2075,405;2245,2195) of net c1 cut at (2075,1215;2245,1385); rule-clean. LVS: Netlists do not match.; sim: FAIL tt: first mismatch at sample 1 after edge 0 (t=2.0 ns, captured D=1): ngspice Q,QB=0,1 (V=0.003,1.800) vs Verilog 1,0 [524.3 s]
- cpsff lef-pin: undamaged: 6 rects pass; pin CLK moved 760 nm right: orslice_cpsff pin CLK met2 (1590 0 1850 5440) nm: 1307300 nm2 not on drawn met2
- cpsff liberty: re-simulated 338.7 ps: committed 336.5 ps within 10 %, halved 168.3 ps rejected
- cpsff spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cpsff swap: D <-> CLK (8 labels). LVS: Top level cell failed pin matching.; sim: FAIL tt: first mismatch at sample 1 after edge 0 (t=2.0 ns, captured D=1): ngspice Q,QB=0,1 (V=0.001,1.800) vs Verilog 1,0 [491.2 s]
- xnor2 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xnor2 cut: li1 box (3995,3890;4165,5035) of net N cut at (3995,4375;4165,4545); rule-clean. LVS: Netlists do not match.; sim: FAIL tt (1.80 V, 25 C): 1 bad samples; first: Y at combination 10 (B/A, step 9): 1.800 V, model 0 [104.2 s]
- xnor2 lef-pin: undamaged: 5 rects pass; pin A moved 670 nm right: orslice_xnor2 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xnor2 spacing: li1 box (925,1435;1095,1785) at 120 nm. Magic 9 errors (6 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xnor2 swap: A <-> B (9 labels). LVS: Top level cell failed pin matching.; sim: PASS tt (1.80 V, 25 C): all 4 combinations match, full swing; Y rise 134-154 ps (single-input toggles); Y fall 77-275 ps (single-input toggles); E 20.31 fJ per input toggle (14 toggles); full-swing margin Y 180 mV [120.4 s]
- xor2 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xor2 cut: li1 box (635,405;805,1795) of net M cut at (635,1015;805,1185); rule-clean. LVS: Netlists do not match.; sim: FAIL tt (1.80 V, 25 C): 1 bad samples; first: X at combination 10 (B/A, step 5): -0.000 V, model 1 [113.4 s]
- xor2 lef-pin: undamaged: 5 rects pass; pin A moved 670 nm right: orslice_xor2 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xor2 spacing: li1 box (445,3500;615,3850) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xor2 swap: A <-> B (10 labels). LVS: Top level cell failed pin matching.; sim: PASS tt (1.80 V, 25 C): all 4 combinations match, full swing; X rise 138-207 ps (single-input toggles); X fall 73-254 ps (single-input toggles); E 20.70 fJ per input toggle (14 toggles); full-swing margin X 180 mV [25.0 s]
- xor3 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xor3 cut: li1 box (6875,405;7045,2195) of net CB cut at (6875,1215;7045,1385); rule-clean. LVS: Netlists do not match.; sim: FAIL tt (1.80 V, 25 C): 16 bad samples; first: X at combination 100 (C/B/A, step 4): 0.371 V, model 1 [127.7 s]
- xor3 lef-pin: undamaged: 6 rects pass; pin A moved 670 nm right: orslice_xor3 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xor3 spacing: li1 box (445,3500;615,3850) at 120 nm. Magic 8 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xor3 swap: A <-> C (9 labels). LVS: Top level cell failed pin matching.; sim: PASS tt (1.80 V, 25 C): all 8 combinations match, full swing; X rise 83-432 ps (single-input toggles); X fall 47-425 ps (single-input toggles); E 37.86 fJ per input toggle (38 toggles); full-swing margin X 179 mV [180.1 s]
