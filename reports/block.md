# Block: tests/cases/block.v in orslice cells, placed, routed and signed off

Rebuilt and measured by `tests/run_block.py` (part of `make test`); routed results in build/block/pnr/.

| quantity | value |
|---|---|
| instances | orslice_tap 78, orslice_fill_8 110, orslice_fill_4 36, orslice_fill_2 41, orslice_fill_1 37, orslice_cpsff 11, orslice_xor2 2, orslice_xnor2 5, orslice_xor3 4, orslice_eq4 1, orslice_cdff 1, orslice_cdmff 1, orslice_mt_cpsff_hdr 1, orslice_mt_cpsff 1, orslice_cpsff_svl2 1, orslice_chgdet 1, orslice_pulsegen 1, orslice_cpsff_sh 1, orslice_cdmff_sh 1, orslice_cdff_sh 1, orslice_slice8 1, orslice_buf_2 24 |
| floorplan | 98 x 98 um die, site unithddbl, tap columns every 28.06 um, met1 rails + 0.48 um met4 straps over the tap columns (VGND/VPWR alternating), signals on met1-met3 |
| clock | routed as a signal net (no clock tree: the library's one buffer, orslice_buf_2, delays the hold-critical data inputs) |
| detailed route DRC violations | 0 |
| tt: worst setup / hold slack (ns), clock 5.0 ns | 1.605 / 0.292 |
| tt: clock net load (pF, min-max) | 21 pins: pin 0.10238-0.10245, wire 0.06974-0.06974, total 0.17213-0.17220 |
| tt: max_slew violations (ns) | 0 (worst h3r/D 0.0717 ns <= 0.2823 ns) |
| tt: max_capacitance violations (fF) | 0 (worst h3r/Q 4.6 fF <= 9.0 fF) |
| tt: max_fanout violations | not checked: no limit in the Liberty or the constraints |
| tt: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | pass |
| ss: worst setup / hold slack (ns), clock 5.0 ns | 1.394 / 0.209 |
| ss: clock net load (pF, min-max) | 21 pins: pin 0.10117-0.10125, wire 0.06974-0.06974, total 0.17091-0.17099 |
| ss: max_slew violations (ns) | 0 (worst h3r/D 0.0950 ns <= 0.2823 ns) |
| ss: max_capacitance violations (fF) | 0 (worst h3r/Q 4.6 fF <= 9.0 fF) |
| ss: max_fanout violations | not checked: no limit in the Liberty or the constraints |
| ss: timing sign-off (flow/block_signoff.py: every limit, setup, hold) | pass |
| timing sign-off over tt, ss | pass |
| cells without Liberty (arcs through them untimed, their pins load nets with 0 fF) | orslice_slice8 (tt, ss) |
| Magic DRC (full), merged GDS | 0 errors |
| KLayout sky130A_mr.drc, merged GDS | 0 errors |
| netgen LVS | Circuits match uniquely. |
| stage time | 327 s wall, 344 s CPU (tools) |
