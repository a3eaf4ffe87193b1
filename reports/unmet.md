# Unmet figures: 63 of 204 rows

Written by tests/unmet.py at the end of `make test` (rows: tests/targets.toml). A row is met only when its
checks ran in that run and passed; `not built` rows have no check yet.

| row | item | figure | limit | measured |
|---|---|---|---|---|
| brief.input.rule_table.external | Every rule of the table is the kit's rule: confirmed by an external deck, not by our checker alone | rules no external deck (Magic or the KLayout sky130A_mr deck) checks (count) | 0 | every rule of the table confirmed by Magic or the KLayout deck: 7 rules on our checker alone: hvtp.3 licon.15 lvtn.4b nsd.5a nsd.5b psd.5a psd.5b |
| brief.input.slice.pins | data pins on li1 at the slice edges | data pins on li1 touching the left or right slice edge (count) | every data pin | slice spec: data pins on li1 at the slice edges: 3 data pins: left 155 nm from the side: D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7; right 145 nm from the side: PAR; 17 data pins, pin shape to the nearest slice side: left side 155 nm: 16 pins; right side 145 nm: 1 pins |
| brief.input.slice.det | The double-edge slice keeps the same slice spec (P on both clock spines) | the six spec items on slice8_det and their planted faults | every item met; every fault caught | slice8_det spec: data pins on li1 at the slice edges: 3 data pins: left 155 nm from the side: D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7; right 145 nm from the side: PAR; 17 data pins, pin shape to the nearest slice side: left side 155 nm: 16 pins; right side 145 nm: 1 pins |
| brief.place.objective | The objective minimises clock-net wire and clocked gate area | clock-net wire capacitance and clocked gate area of the solved placement against a placement the objective did not prefer | the solved placement is no worse on either (a test that can fail) | placement objective: no placement it did not prefer is better on the drawn clock nets: orslice_pulsegen (no objective) beats orslice_pulsegen (solved) on clocked gate poly: 336.51 < 337.37 aF; orslice_pulsegen (XMI1P shared, devices kept) beats orslice_pulsegen (solved) on clock-net wire: 179.53 < 1 |
| brief.next.det_slice | a double-edge slice | slice8_det: DRC, LVS, extracted sim vs models/slice8_det.v (every Q and PAR at every edge) at tt and ss | pass at tt and ss | extracted slice8_det (with C) vs models/slice8_det.v, gating, pulse at ss: func ss: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 697-699 ps, P falls <= 973 ps, window >= 444 ps, GCLK pulses peak >= 1.685 V (>0.9 VDD for >= 800 ps), held GCLK  |
| brief.next.corners | ff, sf and fs corners and -40/125 C runs behind a make target | every library cell's Liberty and functional check at ff, sf, fs, tt -40 C, tt 125 C (make corners), run in make test | every cell at every corner | not run: no check 'orslice_cpsff: Liberty at ff (*), every job finished' in tests/run_corners.py this run (and 84 more) |
| brief.ci.time | CI ends within 60 minutes | wall time of make test on the machine it ran on (s, cores) | <= 3600 s (on 2 cores) | make test ends within 60 minutes on 2 cores: 1782 s wall on 8 cores, 11966 s CPU (children) (more than 2 cores: not the budget's machine) |
| issue15.full_make | A fresh clone's `make` (every cell and view, full characterization) passes with JOBS=8 and rewrites every committed view byte for byte | make's exit status and `git status` of the committed views after it, on a fresh clone with JOBS=8 | 0; unchanged | not built |
| block.all_timed | Every cell of the block has Liberty, so every arc is timed (today orslice_slice8 has none) | cells of the block without Liberty | 0 | every cell of the block has Liberty (all arcs timed): no Liberty in tt, ss: orslice_slice8 |
| issue28.no_liberty_loads | Outputs of the block's cells without Liberty (orslice_slice8: its bits' latch nodes) drive no more than the load their extracted simulation covers (sim/run_slice.py: 2 fF on each Q) | route (SPEF) plus the output port's load on each such output of the routed block | <= 2 fF each | outputs of cells without Liberty load no more than the 2 fF their simulation covers: 9 of 9 over: slice/Q2 13.5 fF, slice/Q3 11.5 fF, slice/Q0 9.0 fF, slice/Q1 8.7 fF, slice/Q5 7.4 fF, slice/Q6 6.3 fF, slice/Q4 5.2 fF, slice/Q7 3.9 fF, slice/PAR 2.8 fF |
| issue17.names | A cell is described once: cell names listed outside the registry | cell names outside the registry (schematics, models, committed views, reports and records excepted) | 0 | not built |
| issue17.cycles | Import cycles in sim/ and flow/ | import cycles | 0 | not built |
| issue17.add_cell | Files edited to add a cell (a scratch inverter added through the registry alone, in a temporary copy) | files edited | 3 (CDL, Verilog model, registry entry) | not built |
| issue18.area.inv_1 | Kit-row orslice_inv_1 area <= 1.25x sky130_fd_sc_hd__inv_1 | cell area (um2) | <= 4.69 um2 | not built |
| issue18.area.buf_2 | Kit-row orslice_buf_2 area <= 1.25x sky130_fd_sc_hd__buf_2 | cell area (um2) | <= 6.26 um2 | not built |
| issue18.area.xor2 | Kit-row orslice_xor2 area <= 1.25x sky130_fd_sc_hd__xor2_1 | cell area (um2) | <= 10.95 um2 | not built |
| issue18.delay | Kit-row inv_1, buf_2, xor2: A->X delay at 2 fF <= 1.10x the kit cell's, tt and ss (the datasheet bench) | delay ratio to the kit cell | <= 1.10 | not built |
| issue18.energy | Kit-row inv_1, buf_2, xor2: energy per input edge <= 1.10x the kit cell's, tt and ss | energy ratio to the kit cell | <= 1.10 | not built |
| issue18.pin_cap | Kit-row inv_1, buf_2, xor2: input pin capacitance <= 1.25x the kit cell's | input capacitance ratio to the kit cell | <= 1.25 | not built |
| issue19.cpsff_1.area | Kit-row orslice_cpsff_1 area <= 1.3x dfxtp_1 | cell area (um2) | <= 26.0 um2 | not built |
| issue19.cpsff_1.clk_cap | orslice_cpsff_1 C(CLK) <= 1.15x dfxtp_1, tt and ss | extracted clock-pin capacitance (fF) | <= 2.35 fF | not built |
| issue19.cpsff_1.energy_held | orslice_cpsff_1 energy per cycle with D held <= 1.0x dfxtp_1, tt and ss | energy per cycle (fJ), datasheet bench | <= 1.0x | not built |
| issue19.cpsff_1.energy_toggling | orslice_cpsff_1 energy per cycle with D toggling <= 1.2x dfxtp_1, tt and ss | energy per cycle (fJ), datasheet bench | <= 1.2x | not built |
| issue19.cpsff_1.clk_q | orslice_cpsff_1 CLK->Q at 2 fF <= 1.0x dfxtp_1, tt and ss | CLK->Q (ps) | <= 1.0x | not built |
| issue19.cpsff_1.max_cap | orslice_cpsff_1 Q max_capacitance >= 162 fF with the tables reaching it | Q max_capacitance (fF) | >= 162 fF | not built |
| issue19.cpsff_1.d_cap | orslice_cpsff_1 D pin capacitance <= 2.0x dfxtp_1 | D pin capacitance (fF) | <= 3.4 fF | not built |
| issue19.cpsff_sh_1.clk_cap | orslice_cpsff_sh_1 with the shared generator, per bit: C(CLK) <= 0.5x dfxtp_1 | C(CLK) per bit with 1/8 of the generator (fF) | <= 1.02 fF | not built |
| issue19.cpsff_sh_1.energy_held | orslice_cpsff_sh_1 per bit: energy per cycle D held <= 0.5x dfxtp_1 | energy per cycle per bit (fJ) | <= 21 fJ | not built |
| issue19.cpsff_sh_1.area | orslice_cpsff_sh_1 area per bit (1/8 of the generator included) <= 1.2x dfxtp_1 | area per bit (um2) | <= 24.0 um2 | not built |
| issue19.cpsff_2.max_cap | orslice_cpsff_2 Q max_capacitance >= that of sky130_fd_sc_hd__dfxtp_2 | Q max_capacitance (fF) | >= dfxtp_2's | not built |
| issue20.area.xnor2 | Kit-row orslice_xnor2 area <= 1.25x xnor2_1 | cell area (um2) | <= 10.95 um2 | not built |
| issue20.area.xor3 | Kit-row orslice_xor3 area <= 1.25x xor3_1 | cell area (um2) | <= 29.71 um2 | not built |
| issue20.area.eq4 | Kit-row orslice_eq4 area <= 1.25x the kit cells it replaces (4 x xnor2_1 + and4_1) | cell area (um2) | <= 1.25x | not built |
| issue20.area.chgdet | Kit-row orslice_chgdet area <= 1.25x xor2_1 + dlclkp_1 | cell area (um2) | <= 1.25x | not built |
| issue20.delay | Kit-row xnor2, xor3, eq4: delay at 2 fF <= 1.10x the kit's, tt and ss | delay ratio | <= 1.10 | not built |
| issue20.energy | Kit-row xnor2, xor3, eq4: energy per input edge <= 1.10x the kit's, tt and ss | energy ratio | <= 1.10 | not built |
| issue20.pin_cap | Kit-row xnor2, xor3, eq4: input capacitance <= 1.25x the kit's | input capacitance ratio | <= 1.25 | not built |
| issue20.chgdet_bank | Kit-row chgdet's GCLK drives a bank of cpsff_sh_1 bits, stated how many at what slew | bits driven at the stated slew | stated and simulated | not built |
| issue21.area | Kit-row cdmff_1, cdff_1, cpsff_svl2_1, mt_cpsff_hdr_1: area <= 1.5x dfxtp_1 | cell area (um2), each | <= 30.0 um2 | not built |
| issue21.clk_cap | Kit-row cdmff_1, cdff_1, cpsff_svl2_1, mt_cpsff_hdr_1: C(CLK) <= 1.5x dfxtp_1, tt and ss | C(CLK) (fF), each | <= 3.06 fF | not built |
| issue21.energy_held | Kit-row cdmff_1, cdff_1, cpsff_svl2_1, mt_cpsff_hdr_1: energy per cycle with D held <= 1.0x dfxtp_1, tt and ss | energy per cycle (fJ), each | <= 1.0x | not built |
| issue21.max_cap | Kit-row cdmff_1, cdff_1, cpsff_svl2_1, mt_cpsff_hdr_1: Q max_capacitance >= 162 fF | Q max_capacitance (fF), each | >= 162 fF | not built |
| issue21.compare_page | reports/compare.md regenerated by make test: every flip-flop beside dfxtp_1 at tt and ss, every combinational cell beside its kit cell, with the energy-vs-activity plot | page regenerated from named runs | regenerated equal | not built |
| issue22.ff | Every cell's Liberty at ff (orslice__ff_n40C_1v95.lib) committed, hash-current, within the verifier's tolerances | cells committed and hash-current at ff | every cell | not built |
| issue22.sf | Every cell's Liberty at sf committed, hash-current, within the verifier's tolerances | cells committed and hash-current at sf | every cell | not built |
| issue22.fs | Every cell's Liberty at fs committed, hash-current, within the verifier's tolerances | cells committed and hash-current at fs | every cell | not built |
| issue22.tt_n40C | Every cell's Liberty at tt -40 C committed, hash-current, within the verifier's tolerances | cells committed and hash-current at tt_n40C | every cell | not built |
| issue22.tt_125C | Every cell's Liberty at tt 125 C committed, hash-current, within the verifier's tolerances | cells committed and hash-current at tt_125C | every cell | not built |
| issue23.gcd.clean | ORFS's gcd with the kit's logic and our kit-row flip-flops: DRC 0, LVS match, every gate met at tt/ss/ff | Magic + KLayout errors, LVS, worst setup/hold slack, limit violations | 0, match, >= 0, 0 | not built |
| issue23.block2.clean | tests/cases/block.v in kit rows beside kit cells: DRC 0, LVS match, every gate met at tt/ss/ff | Magic + KLayout errors, LVS, worst setup/hold slack, limit violations | 0, match, >= 0, 0 | not built |
| issue23.gcd.clock_power | gcd with orslice flops: clock-network power <= 0.8x the kit-flop gcd | clock-network power ratio | <= 0.8 | not built |
| issue23.gcd.area | gcd with orslice flops: total area <= 1.1x the kit-flop gcd | area ratio | <= 1.1 | not built |
| issue24.clk_cap | slice8 per bit C(CLK) <= 0.5x dfxtp_1, tt and ss, same bench | C(CLK) per bit (fF) | <= 1.02 fF | not built |
| issue24.energy_held | slice8 per bit energy per cycle, all held <= 0.3x dfxtp_1 | energy per cycle per bit (fJ) | <= 12.6 fJ | not built |
| issue24.energy_toggling | slice8 per bit energy per cycle, all toggling <= 1.2x dfxtp_1 | energy per cycle per bit (fJ) | <= 99 fJ | not built |
| issue24.det_ss | slice8_det correct at ss on slice8's bench: every Q and PAR at every edge (today PAR is wrong at 16 of 40 edges) | edges where Q or PAR differs from models/slice8_det.v, extracted, ss | 0 | extracted slice8_det (with C) vs models/slice8_det.v, gating, pulse at ss: func ss: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 697-699 ps, P falls <= 973 ps, window >= 444 ps, GCLK pulses peak >= 1.685 V (>0.9 VDD for >= 800 ps), held GCLK  |
| issue24.area | slice8 area per bit (parity share included) <= 4x dfxtp_1 | area per bit (um2) | <= 80 um2 | not built |
| issue25.deff | Kit-row DEFF (seed 000's conventional double-edge flip-flop, 24 transistors, 12 clocked) signed off | every sign-off step; clocked transistors in schematic and extracted netlist | pass; 12 | not built |
| issue25.cdff_mt | Kit-row CDFF-MT (seed 001 Fig. 5) signed off | every sign-off step; clocked transistors | pass; 13 | not built |
| issue25.cdmff_mt | Kit-row CDMFF-MT (seed 001 Fig. 6) signed off | every sign-off step; clocked transistors | pass; 7 | not built |
| issue25.cdmff_svl | Kit-row CDMFF-SVL (seed 001 Fig. 10, m = 4) signed off, state retained through standby | every sign-off step; clocked transistors; retention | pass; 7; retained | not built |
| issue25.table1 | The seeds' Table I measured on SKY130 (500 and 750 MHz, 100 % activity; DEFF, CDFF, CDMFF, CPSFF, MT-CPSFF; tt and ss) regenerated by make test | reports/seed_tables.md from extracted simulations | regenerated | not built |
| issue25.seed001 | Seed 001's MTCMOS and SVL reductions measured on SKY130, regenerated by make test | reductions from extracted simulations | regenerated | not built |
