# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 66, orslice_fill_8 91, orslice_fill_4 38, orslice_fill_2 35, orslice_fill_1 27, orslice_cpsff 11, orslice_xor2 2, orslice_xnor2 5, orslice_xor3 4, orslice_eq4 1, orslice_cdff 1, orslice_cdmff 1, orslice_mt_cpsff_hdr 1, orslice_mt_cpsff 1, orslice_cpsff_svl2 1, orslice_chgdet 1, orslice_pulsegen 1, orslice_cpsff_sh 1, orslice_cdmff_sh 1, orslice_cdff_sh 1, orslice_slice8 1, orslice_buf_2 18 |
| floorplan | 94 x 94 um die, site unithddbl, tap columns every 28.06 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (no clock tree: the library's one buffer, orslice_buf_2, delays the hold-critical data inputs) |
| detailed route DRC violations | 0 |
| tt: worst setup / hold slack (ns), clock 5.0 ns | 1.767 / 0.271 |
| tt: clock net load (pF, min-max) | 21 pins: pin 0.09957-0.09978, wire 0.05402, total 0.15359-0.15380 |
| tt: max_slew violations (ns) | 19: ce/A0 1.8455 ns > 1.5000 ns, sx0/A 1.8455 ns > 1.5000 ns, rv/D 0.9033 ns > 0.6507 ns, rx/D 0.8634 ns > 0.6507 ns, ce/B3 1.7017 ns > 1.5000 ns, cb/B 1.6951 ns > 1.5000 ns, ce/A3 1.6951 ns > 1.5000 ns, ce/A2 1.6899 ns > 1.5000 ns, sx2/A 1.6899 ns > 1.5000 ns, ce/A1 1.6673 ns > 1.5000 ns, sx1/A 1.6673 ns > 1.5000 ns, ce/B1 1.6511 ns > 1.5000 ns, ce/B2 1.6487 ns > 1.5000 ns, ce/B0 1.6339 ns > 1.5000 ns, rp/D 0.7825 ns > 0.6507 ns, rs/D 0.7825 ns > 0.6507 ns, rc/D 0.7331 ns > 0.6507 ns, gd/QB 0.6942 ns > 0.6507 ns, rm/D 0.6753 ns > 0.6507 ns |
| tt: max_capacitance violations (fF; flop Q/QB drive their routes unbuffered) | 27: ra0/Q 32.3 fF > 3.0 fF, rb3/Q 27.1 fF > 3.0 fF, ra3/Q 26.9 fF > 3.0 fF, ra2/Q 26.9 fF > 3.0 fF, ra1/Q 25.9 fF > 3.0 fF, rb1/Q 25.3 fF > 3.0 fF, rb2/Q 25.2 fF > 3.0 fF, rb0/Q 24.7 fF > 3.0 fF, rc/Q 18.6 fF > 3.0 fF, rv/Q 18.4 fF > 3.0 fF, rs/Q 17.8 fF > 3.0 fF, rm/Q 16.7 fF > 3.0 fF, rp/QB 15.0 fF > 3.0 fF, ra0/QB 13.6 fF > 3.0 fF, ra2/QB 13.1 fF > 3.0 fF, rb2/QB 12.8 fF > 3.0 fF, rb1/QB 12.2 fF > 3.0 fF, rb0/QB 11.8 fF > 3.0 fF, ra1/QB 11.4 fF > 3.0 fF, ra3/QB 10.8 fF > 3.0 fF, h0r/Q 10.2 fF > 3.0 fF, rg/QB 10.0 fF > 3.0 fF, h2r/Q 9.8 fF > 3.0 fF, rb3/QB 9.0 fF > 3.0 fF, rx/Q 9.8 fF > 5.5 fF, h3r/Q 7.1 fF > 3.0 fF, rg/Q 5.1 fF > 3.0 fF |
| tt: max_fanout violations | not checked: no limit in the Liberty or the constraints |
| tt: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | FAIL, 46 violations (19 max_slew, 27 max_capacitance) |
| ss: worst setup / hold slack (ns), clock 5.0 ns | 0.444 / 0.107 |
| ss: clock net load (pF, min-max) | 21 pins: pin 0.09840-0.09868, wire 0.05402-0.05402, total 0.15242-0.15270 |
| ss: max_slew violations (ns) | 22: ce/A0 3.3176 ns > 1.5000 ns, sx0/A 3.3176 ns > 1.5000 ns, ce/B3 3.0498 ns > 1.5000 ns, cb/B 3.0327 ns > 1.5000 ns, ce/A3 3.0327 ns > 1.5000 ns, ce/A2 3.0228 ns > 1.5000 ns, sx2/A 3.0228 ns > 1.5000 ns, ce/A1 2.9823 ns > 1.5000 ns, sx1/A 2.9823 ns > 1.5000 ns, ce/B1 2.9546 ns > 1.5000 ns, ce/B2 2.9501 ns > 1.5000 ns, ce/B0 2.9221 ns > 1.5000 ns, rv/D 1.2006 ns > 0.6507 ns, rx/D 1.1683 ns > 0.6507 ns, gd/QB 1.1640 ns > 0.6507 ns, rp/D 1.0229 ns > 0.6507 ns, rs/D 1.0229 ns > 0.6507 ns, rc/D 0.9744 ns > 0.6507 ns, rm/D 0.8810 ns > 0.6507 ns, rb0/D 0.8298 ns > 0.6507 ns, rb2/D 0.8051 ns > 0.6507 ns, rb1/D 0.7423 ns > 0.6507 ns |
| ss: max_capacitance violations (fF; flop Q/QB drive their routes unbuffered) | 27: ra0/Q 32.2 fF > 3.0 fF, rb3/Q 27.0 fF > 3.0 fF, ra2/Q 26.7 fF > 3.0 fF, ra3/Q 26.7 fF > 3.0 fF, ra1/Q 25.8 fF > 3.0 fF, rb1/Q 25.2 fF > 3.0 fF, rb2/Q 25.1 fF > 3.0 fF, rb0/Q 24.6 fF > 3.0 fF, rc/Q 18.6 fF > 3.0 fF, rv/Q 18.4 fF > 3.0 fF, rs/Q 17.8 fF > 3.0 fF, rm/Q 16.7 fF > 3.0 fF, rp/QB 15.0 fF > 3.0 fF, ra0/QB 13.6 fF > 3.0 fF, ra2/QB 13.1 fF > 3.0 fF, rb2/QB 12.8 fF > 3.0 fF, rb1/QB 12.1 fF > 3.0 fF, rb0/QB 11.7 fF > 3.0 fF, ra1/QB 11.4 fF > 3.0 fF, ra3/QB 10.7 fF > 3.0 fF, h0r/Q 10.2 fF > 3.0 fF, rg/QB 10.0 fF > 3.0 fF, h2r/Q 9.8 fF > 3.0 fF, rb3/QB 8.9 fF > 3.0 fF, rx/Q 9.8 fF > 5.5 fF, h3r/Q 7.1 fF > 3.0 fF, rg/Q 5.1 fF > 3.0 fF |
| ss: max_fanout violations | not checked: no limit in the Liberty or the constraints |
| ss: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | FAIL, 49 violations (22 max_slew, 27 max_capacitance) |
| timing sign-off over tt, ss | FAIL at tt, ss |
| cells without Liberty (arcs through them untimed, their pins load nets with 0 fF) | orslice_slice8 (tt, ss) |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 210 s wall, 224 s CPU (tools) |
