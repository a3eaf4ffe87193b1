# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 78, orslice_fill_8 110, orslice_fill_4 36, orslice_fill_2 41, orslice_fill_1 37, orslice_cpsff 11, orslice_xor2 2, orslice_xnor2 5, orslice_xor3 4, orslice_eq4 1, orslice_cdff 1, orslice_cdmff 1, orslice_mt_cpsff_hdr 1, orslice_mt_cpsff 1, orslice_cpsff_svl2 1, orslice_chgdet 1, orslice_pulsegen 1, orslice_cpsff_sh 1, orslice_cdmff_sh 1, orslice_cdff_sh 1, orslice_slice8 1, orslice_buf_2 24 |
| floorplan | 98 x 98 um die, site unithddbl, tap columns every 28.06 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (no clock tree: the library's one buffer, orslice_buf_2, delays the hold-critical data inputs), timed ideal |
| detailed route DRC violations | 0 |
| timing spec (tests/cases/block_timing.toml) | clock clk 5 ns; input delay 0.5 ns, output delay 0.5 ns, input transition 0.1 ns, output load 2 fF; design limits max_transition 1.5 ns, max_capacitance 200 fF, max_fanout 10 |
| tt: Liberty, RC corner, derates | orslice__tt_025C_1v80.lib, nom (OpenRCX, rules.openrcx.sky130A.nom.calibre), cell_late 1.05, cell_early 0.95, net_late 1.05, net_early 0.95 |
| tt: worst setup / hold slack (ns), clock 5 ns | 1.631 / 0.277 |
| tt: clock net load (pF, min-max) | 21 pins: pin 0.10238-0.10245, wire 0.03790-0.03790, total 0.14028-0.14035 |
| tt: max_slew violations (ns) | 0 (worst h3r/D 0.0650 ns <= 0.2823 ns) |
| tt: max_capacitance violations (fF) | 0 (worst h3r/Q 2.9 fF <= 9.0 fF) |
| tt: max_fanout violations | 0 (worst k[1] fanout 5 <= 10) |
| tt: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | pass |
| ss: Liberty, RC corner, derates | orslice__ss_100C_1v60.lib, max (OpenRCX, rules.openrcx.sky130A.max.calibre), cell_late 1.05, cell_early 0.95, net_late 1.05, net_early 0.95 |
| ss: worst setup / hold slack (ns), clock 5 ns | 1.422 / 0.189 |
| ss: clock net load (pF, min-max) | 21 pins: pin 0.10117-0.10125, wire 0.04077-0.04077, total 0.14194-0.14202 |
| ss: max_slew violations (ns) | 0 (worst h3r/D 0.0870 ns <= 0.2823 ns) |
| ss: max_capacitance violations (fF) | 0 (worst h3r/Q 2.9 fF <= 9.0 fF) |
| ss: max_fanout violations | 0 (worst k[1] fanout 5 <= 10) |
| ss: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | pass |
| timing sign-off over tt, ss | pass |
| cells without Liberty (arcs through them untimed, their pins load nets with 0 fF) | orslice_slice8 (tt, ss) |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 315 s wall, 194 s CPU (tools) |
