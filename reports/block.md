# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 48, orslice_fill_8 114, orslice_fill_4 32, orslice_fill_2 18, orslice_fill_1 22, orslice_cpsff 10, orslice_xor2 6, orslice_xnor2 4, orslice_xor3 2, orslice_eq4 1, orslice_cdff 1, orslice_cdmff 1, orslice_mt_cpsff_hdr 1 |
| floorplan | 81 x 81 um die, site unithddbl, tap columns every 28.06 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (the library has no buffer or inverter: no clock tree can be built) |
| detailed route DRC violations | 0 |
| tt: worst setup / hold slack (ns), clock 5.0 ns | 1.904 / 0.131 |
| tt: clock net load (pF, min-max) | 14 pins: pin 0.07238-0.07260, wire 0.04052, total 0.11290-0.11312 |
| tt: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | rx/D 949.6 fF > 650.7 fF, c0/B 1718.0 fF > 1500.0 fF, ce/B0 1718.0 fF > 1500.0 fF, c3/B 1714.3 fF > 1500.0 fF, ce/B3 1714.3 fF > 1500.0 fF, c1/B 1699.8 fF > 1500.0 fF, ce/B1 1699.8 fF > 1500.0 fF, rb0/Q 33.8 fF > 3.0 fF, rb3/Q 33.7 fF > 3.0 fF, rb1/Q 33.1 fF > 3.0 fF, ra1/Q 22.5 fF > 3.0 fF, rb2/QB 21.4 fF > 3.0 fF, rb2/Q 20.7 fF > 3.0 fF, ra0/Q 19.8 fF > 3.0 fF, ra2/Q 19.3 fF > 3.0 fF, ra3/Q 16.4 fF > 3.0 fF, rp/QB 12.4 fF > 3.0 fF, rb1/QB 12.3 fF > 3.0 fF, rs/Q 12.2 fF > 3.0 fF, rb0/QB 10.8 fF > 3.0 fF, rb3/QB 10.2 fF > 3.0 fF, ra3/QB 9.9 fF > 3.0 fF, rc/Q 6.0 fF > 3.0 fF |
| ss: worst setup / hold slack (ns), clock 5.0 ns | 0.036 / -0.512 |
| ss: clock net load (pF, min-max) | 14 pins: pin 0.07154-0.07169, wire 0.04052, total 0.11206-0.11221 |
| ss: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | c0/B 3111.4 fF > 1500.0 fF, ce/B0 3111.4 fF > 1500.0 fF, c3/B 3104.4 fF > 1500.0 fF, ce/B3 3104.4 fF > 1500.0 fF, c1/B 3077.0 fF > 1500.0 fF, ce/B1 3077.0 fF > 1500.0 fF, ce/A1 2569.4 fF > 1500.0 fF, sx1/A 2569.4 fF > 1500.0 fF, ce/B2 2486.3 fF > 1500.0 fF, ce/A0 2437.4 fF > 1500.0 fF, sx0/A 2437.4 fF > 1500.0 fF, ce/A2 2405.4 fF > 1500.0 fF, sx2/A 2405.4 fF > 1500.0 fF, ce/A3 2276.0 fF > 1500.0 fF, rx/D 1260.0 fF > 650.7 fF, rb2/D 852.4 fF > 650.7 fF, rb1/D 848.7 fF > 650.7 fF, rb0/D 832.1 fF > 650.7 fF, rp/D 741.6 fF > 650.7 fF, rs/D 741.6 fF > 650.7 fF, rb0/Q 33.7 fF > 3.0 fF, rb3/Q 33.5 fF > 3.0 fF, rb1/Q 32.9 fF > 3.0 fF, ra1/Q 22.4 fF > 3.0 fF, rb2/QB 21.3 fF > 3.0 fF, rb2/Q 20.6 fF > 3.0 fF, ra0/Q 19.7 fF > 3.0 fF, ra2/Q 19.1 fF > 3.0 fF, ra3/Q 16.3 fF > 3.0 fF, rp/QB 12.4 fF > 3.0 fF, rb1/QB 12.3 fF > 3.0 fF, rs/Q 12.2 fF > 3.0 fF, rb0/QB 10.8 fF > 3.0 fF, rb3/QB 10.2 fF > 3.0 fF, ra3/QB 9.9 fF > 3.0 fF, rc/Q 6.0 fF > 3.0 fF |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 174 s wall, 190 s CPU (tools) |
