# Damage suite: which check caught which damage

Made by `tests/run_damage.py` (stage `damage` of `make test`) on copies of freshly built cells in build/damage/. Each damage must be reported by the named check, else the test fails. Simulation = the Magic-extracted netlist with C at tt vs the Verilog model (Icarus); run only where LVS did not catch the damage (DAMAGE_SIM=all runs it on every swap/cut copy).

| damage | orslice_cpsff | orslice_xor2 | orslice_xnor2 | orslice_xor3 | orslice_eq4 | orslice_chgdet | orslice_pulsegen | orslice_cdmff | orslice_cdff | orslice_cpsff_sh | orslice_cdmff_sh | orslice_cdff_sh | orslice_mt_cpsff | orslice_mt_cpsff_hdr | orslice_cpsff_svl2 | orslice_buf_2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| spacing | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck | Magic DRC, KLayout deck |
| contact | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS |
| swap | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS |
| cut | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS | LVS |
| lef-pin | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check | LEF-vs-GDS pin check |
| liberty | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) | arc re-simulation (10 %) |

## Details

- buf_2 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Top level cell failed pin matching.
- buf_2 cut: li1 box (1115,405;1285,2195) of net Ab cut at (1115,1215;1285,1385); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- buf_2 lef-pin: undamaged: 11 rects pass; pin A moved 670 nm right: orslice_buf_2 pin A li1 (825 425 995 4860) nm: 714350 nm2 not on drawn li1
- buf_2 liberty: re-simulated 132.2 ps: committed 132.3 ps within 10 %, halved 66.2 ps rejected
- buf_2 spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 10 errors (8 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- buf_2 swap: A <-> X (5 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cdff contact: licon (1115,2490;1285,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cdff cut: li1 box (2075,405;2245,2195) of net c1 cut at (2075,1215;2245,1385); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cdff lef-pin: undamaged: 44 rects pass; pin CLK moved 670 nm right: orslice_cdff pin CLK li1 (2505 2410 2675 2740) nm: 56100 nm2 not on drawn li1
- cdff liberty: re-simulated 399.6 ps: committed 399.3 ps within 10 %, halved 199.7 ps rejected
- cdff spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cdff swap: D <-> CLK (8 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cdff_sh contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cdff_sh cut: li1 box (8795,405;8965,2195) of net DB cut at (8795,1215;8965,1385); rule-clean. LVS: Netlists do not match.; sim: none for kind sh
- cdff_sh lef-pin: undamaged: 52 rects pass; pin D moved 670 nm right: orslice_cdff_sh pin D li1 (825 425 995 4860) nm: 674750 nm2 not on drawn li1
- cdff_sh liberty: re-simulated 232.2 ps: committed 231.8 ps within 10 %, halved 115.9 ps rejected
- cdff_sh spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cdff_sh swap: D <-> PULSE (9 labels). LVS: Top level cell failed pin matching.; sim: none for kind sh
- cdmff contact: licon (1115,2490;1285,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cdmff cut: li1 box (3995,405;4165,2195) of net CLKDB cut at (3995,1215;4165,1385); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cdmff lef-pin: undamaged: 42 rects pass; pin CLK moved 670 nm right: orslice_cdmff pin CLK li1 (3465 2410 3635 2740) nm: 16500 nm2 not on drawn li1
- cdmff liberty: re-simulated 526.9 ps: committed 530.5 ps within 10 %, halved 265.2 ps rejected
- cdmff spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cdmff swap: D <-> CLK (10 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cdmff_sh contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cdmff_sh cut: li1 box (8315,405;8485,2195) of net a2 cut at (8315,1215;8485,1385); rule-clean. LVS: Netlists do not match.; sim: none for kind sh
- cdmff_sh lef-pin: undamaged: 39 rects pass; pin CLK moved 670 nm right: orslice_cdmff_sh pin CLK li1 (8745 2410 8915 2740) nm: 56100 nm2 not on drawn li1
- cdmff_sh liberty: re-simulated 547.2 ps: committed 547.5 ps within 10 %, halved 273.8 ps rejected
- cdmff_sh spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cdmff_sh swap: D <-> CLK (8 labels). LVS: Top level cell failed pin matching.; sim: none for kind sh
- chgdet contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- chgdet cut: li1 box (1595,350;1765,2195) of net N cut at (1595,1185;1765,1355); rule-clean. LVS: Netlists do not match.; sim: none for kind chgdet
- chgdet lef-pin: undamaged: 46 rects pass; pin CLK moved 670 nm right: orslice_chgdet pin CLK li1 (5865 2950 6035 3280) nm: 56100 nm2 not on drawn li1
- chgdet liberty: re-simulated 123.2 ps: committed 123.3 ps within 10 %, halved 61.7 ps rejected
- chgdet spacing: li1 box (445,1835;615,2185) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- chgdet swap: D <-> QB (10 labels). LVS: Top level cell failed pin matching.; sim: none for kind chgdet
- cpsff contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cpsff cut: li1 box (8315,375;8485,2195) of net X cut at (8315,1200;8485,1370); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cpsff lef-pin: undamaged: 35 rects pass; pin CLK moved 670 nm right: orslice_cpsff pin CLK li1 (5865 2410 6035 2740) nm: 56100 nm2 not on drawn li1
- cpsff liberty: re-simulated 478.5 ps: committed 476.1 ps within 10 %, halved 238.1 ps rejected
- cpsff spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cpsff swap: D <-> CLK (8 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- cpsff_sh contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- cpsff_sh cut: li1 box (3035,405;3205,2195) of net QL cut at (3035,1215;3205,1385); rule-clean. LVS: Netlists do not match.; sim: none for kind sh
- cpsff_sh lef-pin: undamaged: 37 rects pass; pin CLK moved 670 nm right: orslice_cpsff_sh pin CLK li1 (8265 2410 8435 2740) nm: 56100 nm2 not on drawn li1
- cpsff_sh liberty: re-simulated 562.2 ps: committed 562.2 ps within 10 %, halved 281.1 ps rejected
- cpsff_sh spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cpsff_sh swap: D <-> CLK (5 labels). LVS: Top level cell failed pin matching.; sim: none for kind sh
- cpsff_svl2 contact: licon (875,3030;1045,3200) removed (the only contact of its poly). LVS: Netlists do not match.
- cpsff_svl2 cut: li1 box (14555,375;14725,2195) of net Z cut at (14555,1200;14725,1370); rule-clean. LVS: Netlists do not match.; sim: none for kind svl
- cpsff_svl2 lef-pin: undamaged: 43 rects pass; pin ACT moved 670 nm right: orslice_cpsff_svl2 pin ACT li1 (1785 2410 1955 2740) nm: 56100 nm2 not on drawn li1
- cpsff_svl2 liberty: re-simulated 546.6 ps: committed 546.7 ps within 10 %, halved 273.3 ps rejected
- cpsff_svl2 spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- cpsff_svl2 swap: D <-> ACT (7 labels). LVS: Top level cell failed pin matching.; sim: none for kind svl
- eq4 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- eq4 cut: li1 box (1595,350;1765,2195) of net y1_0 cut at (1595,1185;1765,1355); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- eq4 lef-pin: undamaged: 101 rects pass; pin A0 moved 670 nm right: orslice_eq4 pin A0 li1 (1545 2410 1715 2740) nm: 56100 nm2 not on drawn li1
- eq4 liberty: re-simulated 405.7 ps: committed 406.0 ps within 10 %, halved 203.0 ps rejected
- eq4 spacing: li1 box (345,510;515,860) at 120 nm. Magic 22 errors (10 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- eq4 swap: A0 <-> B1 (10 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- mt_cpsff contact: licon (1115,2490;1285,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- mt_cpsff cut: li1 box (12155,375;12325,2195) of net Z cut at (12155,1200;12325,1370); rule-clean. LVS: Netlists do not match.; sim: none for kind mt
- mt_cpsff lef-pin: undamaged: 42 rects pass; pin CLK moved 670 nm right: orslice_mt_cpsff pin CLK li1 (7305 2410 7475 2740) nm: 56100 nm2 not on drawn li1
- mt_cpsff liberty: re-simulated 506.5 ps: committed 506.2 ps within 10 %, halved 253.1 ps rejected
- mt_cpsff spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- mt_cpsff swap: D <-> S (7 labels). LVS: Top level cell failed pin matching.; sim: none for kind mt
- mt_cpsff_hdr contact: licon (1115,2490;1285,2660) removed (the only contact of its poly). LVS: Top level cell failed pin matching.
- mt_cpsff_hdr cut: li1 box (6395,405;6565,2195) of net CLKDB cut at (6395,1215;6565,1385); rule-clean. LVS: Netlists do not match.; sim: none for kind mt
- mt_cpsff_hdr lef-pin: undamaged: 42 rects pass; pin CLK moved 670 nm right: orslice_mt_cpsff_hdr pin CLK li1 (8265 2410 8435 2740) nm: 56100 nm2 not on drawn li1
- mt_cpsff_hdr liberty: re-simulated 642.1 ps: committed 643.1 ps within 10 %, halved 321.6 ps rejected
- mt_cpsff_hdr spacing: li1 box (445,2465;615,2815) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- mt_cpsff_hdr swap: D <-> S (6 labels). LVS: Top level cell failed pin matching.; sim: none for kind mt
- pulsegen contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- pulsegen cut: li1 box (7355,405;7525,1795) of net c2 cut at (7355,1015;7525,1185); rule-clean. LVS: Netlists do not match.; sim: none for kind gen
- pulsegen lef-pin: undamaged: 36 rects pass; pin CLK moved 670 nm right: orslice_pulsegen pin CLK li1 (5385 2410 5555 2740) nm: 56100 nm2 not on drawn li1
- pulsegen liberty: re-simulated 494.3 ps: committed 494.2 ps within 10 %, halved 247.1 ps rejected
- pulsegen spacing: li1 box (585,2400;755,2750) at 120 nm. Magic 10 errors (8 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- pulsegen swap: CLK <-> PULSE (8 labels). LVS: Top level cell failed pin matching.; sim: none for kind gen
- xnor2 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xnor2 cut: li1 box (3995,3890;4165,5035) of net N cut at (3995,4375;4165,4545); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- xnor2 lef-pin: undamaged: 32 rects pass; pin A moved 670 nm right: orslice_xnor2 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xnor2 liberty: re-simulated 189.7 ps: committed 189.8 ps within 10 %, halved 94.9 ps rejected
- xnor2 spacing: li1 box (925,1435;1095,1785) at 120 nm. Magic 9 errors (6 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xnor2 swap: A <-> B (9 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- xor2 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xor2 cut: li1 box (635,405;805,1795) of net M cut at (635,1015;805,1185); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- xor2 lef-pin: undamaged: 41 rects pass; pin A moved 670 nm right: orslice_xor2 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xor2 liberty: re-simulated 255.2 ps: committed 255.2 ps within 10 %, halved 127.6 ps rejected
- xor2 spacing: li1 box (445,3500;615,3850) at 120 nm. Magic 4 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xor2 swap: A <-> B (10 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- xor3 contact: licon (875,2490;1045,2660) removed (the only contact of its poly). LVS: Netlists do not match.
- xor3 cut: li1 box (6875,405;7045,2195) of net CB cut at (6875,1215;7045,1385); rule-clean. LVS: Netlists do not match.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
- xor3 lef-pin: undamaged: 46 rects pass; pin A moved 670 nm right: orslice_xor3 pin A li1 (825 425 995 2195) nm: 300900 nm2 not on drawn li1
- xor3 liberty: re-simulated 487.0 ps: committed 486.9 ps within 10 %, halved 243.4 ps rejected
- xor3 spacing: li1 box (445,3500;615,3850) at 120 nm. Magic 8 errors (4 li.3 at the gap), KLayout 1 (1 li.3 at the gap)
- xor3 swap: A <-> C (9 labels). LVS: Top level cell failed pin matching.; sim: not run (LVS caught it; DAMAGE_SIM=all runs it)
