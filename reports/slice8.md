# orslice_slice8: 8-bit pitch-matched register slice (layout)

Written by `tests/run_slice.py` from the run it reports (layout from `orslice build slice8`, crates/slice).

## Layout

* 28.980 x 48.960 um = **1418.860 um2**: 9 rows of 5.44 um (8 bits, neighbours mirrored sharing rails, and one row for the shared CLKDB generator); 342 transistors.
* per bit: orslice_slicebit 19.320 um wide (change detector + chain-less CPSFF, one placement model with a floorplan of the flop core then the library chgdet's blocks mirrored; solver proven optimal: false), a 1.38 um spacer (met2 columns of the parity tree), the parity column of orslice_xor2 (5.980 um, the library cell): a depth-3 tree, leaves in rows 1, 3, 5, 7, middle nodes in rows 2 and 6 (mirrored), root in row 4; channel 2.30 um (met2 column of the tree, VGND/VPWR straps, PAR pin).
* clk spine at x = 12.960 um, clkb spine at x = 5.760 um (met2 through every row; no via on a rail); orslice_slicegen (5.980 um) at x = 13.800 um in the top row.
* pins: D0..D7 and Q0..Q7 on li1 at the left edge (row i), PAR on li1 at the right edge (row 4), CLK on met2 at the top edge, VPWR/VGND rails. The circuit (schematics/slice8.cdl) has no sleep net, so there is no sleep spine.
* LEF: build/slice8/orslice_slice8.lef; OpenROAD: MACRO orslice_slice8 28.98 48.96 pins 20.
* build (3 placements + assembly + rule checks): 909 s.

## Sign-off

| check | slice | slice_self_x | slice_mirror_x | slice_mirror_y |
|---|---|---|---|---|
| Magic DRC (full) errors | 0 | 0 | 0 | 0 |
| KLayout deck errors | 0 | 0 | 0 | 0 |

* LVS against schematics/slice8.cdl: Circuits match uniquely. (/work/main/build/slice8/work/orslice_slice8.lvs.out)
* func tt: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 3038 ps, PAR 1593 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 0 mismatches; 149 s: PASS
* func ss: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 3233 ps, PAR 2462 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 0 mismatches; 145 s: PASS
* extracted window tt: CLK->GCLK rise 117 ps, CLK->CLKDB fall 606 ps, window 489 ps; CLK fall->GCLK fall 336 ps, ->CLKDB rise 540 ps, separation 204 ps
* extracted window ss: CLK->GCLK rise 167 ps, CLK->CLKDB fall 892 ps, window 725 ps; CLK fall->GCLK fall 511 ps, ->CLKDB rise 831 ps, separation 317 ps
* the func bench moves D 1200 ps after each edge: a window still open then lets the flop start capturing the next D (Q sags and recovers before the next edge)

## Clock load and energy (extracted with C, 4 ns clock, 50 ps edges, 2 fF per Q; same bench for both)

| bench | C(CLK) per bit | energy / cycle, all 8 bits held | all 8 toggling |
|---|---|---|---|
| slice8 tt | 5.73 fF | 201.4 fJ | 2766.1 fJ |
| slice8 ss | 5.66 fF | 158.6 fJ | 2138.1 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 tt | 2.04 fF | 337.4 fJ | 659.3 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 ss | 1.99 fF | 267.6 fJ | 523.5 fJ |

Energy per cycle = VPWR charge x VDD over 4 measured cycles / 4 (the clock source's own C x VDD^2 not included).
C(CLK) per bit = charge drawn from the CLK source over the rising edges / VDD / 8: for the slice, the three CLK gates
of each bit's detector, the generator's first stage shared by 8, and the spine wiring.

Spine wiring alone (Magic extraction, C elements on the net, gates excluded): clk 22.87 fF = 2.86 fF per bit, clkb 14.46 fF = 1.81 fF per bit.

Stage time: 1081 s wall.
