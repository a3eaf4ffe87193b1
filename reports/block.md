# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 50, orslice_fill_8 61, orslice_fill_4 37, orslice_fill_2 38, orslice_fill_1 16, orslice_cpsff 10, orslice_xor2 6, orslice_xnor2 4, orslice_xor3 2 |
| floorplan | 70 x 70 um die, site unithddbl, tap columns every 18.4 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (the library has no buffer or inverter: no clock tree can be built) |
| detailed route DRC violations | 0 |
| tt: worst setup / hold slack (ns), clock 5.0 ns | 3.594 / 0.030 |
| tt: clock net load (pF, min-max) | 11 pins: pin 0.04648-0.04665, wire 0.03299, total 0.07947-0.07964 |
| tt: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | rb1/Q 13.6 fF > 3.0 fF, rb0/Q 12.2 fF > 3.0 fF, rb2/Q 10.7 fF > 3.0 fF, rp/QB 9.7 fF > 3.0 fF, rb3/Q 5.9 fF > 3.0 fF, rc/Q 5.4 fF > 3.0 fF, ra0/Q 5.3 fF > 3.0 fF, rb1/QB 5.2 fF > 3.0 fF, rb3/QB 4.2 fF > 3.0 fF |
| ss: worst setup / hold slack (ns), clock 5.0 ns | 1.640 / -0.984 |
| ss: clock net load (pF, min-max) | 11 pins: pin 0.04590-0.04615, wire 0.03299-0.03299, total 0.07889-0.07914 |
| ss: max_capacitance violations (Q/QB unbuffered; black-box xor inputs count 0 fF) | rb1/Q 13.6 fF > 3.0 fF, rb0/Q 12.2 fF > 3.0 fF, rb2/Q 10.7 fF > 3.0 fF, rp/QB 9.7 fF > 3.0 fF, rb3/Q 5.9 fF > 3.0 fF, rc/Q 5.4 fF > 3.0 fF, ra0/Q 5.3 fF > 3.0 fF, rb1/QB 5.2 fF > 3.0 fF, rb3/QB 4.2 fF > 3.0 fF |
| cells without Liberty (arcs through them untimed) | orslice_xor2, orslice_xnor2, orslice_xor3 |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 268 s wall, 122 s CPU (tools) |
