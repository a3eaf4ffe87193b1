# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 48, orslice_fill_8 114, orslice_fill_4 32, orslice_fill_2 18, orslice_fill_1 22, orslice_cpsff 10, orslice_xor2 6, orslice_xnor2 4, orslice_xor3 2, orslice_eq4 1, orslice_cdff 1, orslice_cdmff 1, orslice_mt_cpsff_hdr 1 |
| floorplan | 81 x 81 um die, site unithddbl, tap columns every 28.06 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (the library has no buffer or inverter: no clock tree can be built) |
| detailed route DRC violations | 0 |
| tt: worst setup / hold slack (ns), clock 5.0 ns | 2.160 / 0.131 |
| tt: clock net load (pF, min-max) | 14 pins: pin 0.05172-0.05185, wire 0.04052, total 0.09224-0.09237 |
| tt: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | c3/B 1560.4 fF > 1500.0 fF, c0/B 1533.3 fF > 1500.0 fF, c1/B 1510.8 fF > 1500.0 fF, rb3/Q 27.6 fF > 3.0 fF, rb0/Q 26.5 fF > 3.0 fF, rb1/Q 25.6 fF > 3.0 fF, rb2/QB 21.4 fF > 3.0 fF, ra1/Q 15.9 fF > 3.0 fF, rb2/Q 13.7 fF > 3.0 fF, ra0/Q 13.1 fF > 3.0 fF, rp/QB 12.4 fF > 3.0 fF, rb1/QB 12.3 fF > 3.0 fF, rb0/QB 10.8 fF > 3.0 fF, ra2/Q 10.6 fF > 3.0 fF, rb3/QB 10.2 fF > 3.0 fF, ra3/QB 9.9 fF > 3.0 fF, ra3/Q 8.6 fF > 3.0 fF, rc/Q 6.0 fF > 3.0 fF |
| ss: worst setup / hold slack (ns), clock 5.0 ns | 0.457 / -0.512 |
| ss: clock net load (pF, min-max) | 14 pins: pin 0.05099-0.05113, wire 0.04052-0.04052, total 0.09151-0.09165 |
| ss: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | c3/B 2818.0 fF > 1500.0 fF, c0/B 2766.6 fF > 1500.0 fF, c1/B 2726.6 fF > 1500.0 fF, sx1/A 2257.9 fF > 1500.0 fF, sx0/A 2120.9 fF > 1500.0 fF, sx2/A 1997.2 fF > 1500.0 fF, rb1/D 809.0 fF > 650.7 fF, rb2/D 802.1 fF > 650.7 fF, rb0/D 792.7 fF > 650.7 fF, rb3/Q 27.5 fF > 3.0 fF, rb0/Q 26.5 fF > 3.0 fF, rb1/Q 25.6 fF > 3.0 fF, rb2/QB 21.3 fF > 3.0 fF, ra1/Q 15.9 fF > 3.0 fF, rb2/Q 13.7 fF > 3.0 fF, ra0/Q 13.0 fF > 3.0 fF, rp/QB 12.4 fF > 3.0 fF, rb1/QB 12.3 fF > 3.0 fF, rb0/QB 10.8 fF > 3.0 fF, ra2/Q 10.5 fF > 3.0 fF, rb3/QB 10.2 fF > 3.0 fF, ra3/QB 9.9 fF > 3.0 fF, ra3/Q 8.6 fF > 3.0 fF, rc/Q 6.0 fF > 3.0 fF |
| cells without Liberty (arcs through them untimed) | orslice_eq4, orslice_cdff, orslice_cdmff, orslice_mt_cpsff_hdr |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 309 s wall, 188 s CPU (tools) |
