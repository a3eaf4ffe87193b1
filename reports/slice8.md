# orslice_slice8: 8-bit pitch-matched register slice (layout)

Written by `tests/run_slice.py` from the run it reports (layout from `orslice build slice8`, crates/slice).

## Layout

* 30.360 x 48.960 um = **1486.425 um2**: 9 rows of 5.44 um (8 bits, neighbours mirrored sharing rails, and one row for the shared CLKDB generator); 342 transistors.
* per bit: orslice_slicebit 20.700 um wide (change detector + chain-less CPSFF, one placement model with a floorplan of the flop core then the library chgdet's blocks mirrored; solver proven optimal: false), a 1.38 um spacer (met2 columns of the parity tree), the parity column of orslice_xor2 (5.980 um, the library cell): a depth-3 tree, leaves in rows 1, 3, 5, 7, middle nodes in rows 2 and 6 (mirrored), root in row 4; channel 2.30 um (met2 column of the tree, VGND/VPWR straps, PAR pin).
* clk spine at x = 14.400 um, clkb spine at x = 9.120 um (met2 through every row; no via on a rail); orslice_slicegen (6.440 um) at x = 15.180 um in the top row.
* pins: D0..D7 and Q0..Q7 on li1 at the left edge (row i), PAR on li1 at the right edge (row 4), CLK on met2 at the top edge, VPWR/VGND rails. The circuit (schematics/slice8.cdl) has no sleep net, so there is no sleep spine.
* LEF: build/slice8/orslice_slice8.lef; OpenROAD: MACRO orslice_slice8 30.36 48.96 pins 20.
* build (3 placements + assembly + rule checks): 10 s.

## Sign-off

| check | slice | slice_self_x | slice_mirror_x | slice_mirror_y |
|---|---|---|---|---|
| Magic DRC (full) errors | 0 | 0 | 0 | 0 |
| KLayout deck errors | 0 | 0 | 0 | 0 |

* LVS against schematics/slice8.cdl: Circuits match uniquely. (/work/main/build/slice8/work/orslice_slice8.lvs.out)
* func tt: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 1518 ps, PAR 1913 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 0 mismatches; 526 s: PASS
* func ss: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 3388 ps, PAR 3153 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 34 mismatches; 510 s: FAIL
* extracted window tt: CLK->GCLK rise 107 ps, CLK->CLKDB fall 944 ps, window 837 ps; CLK fall->GCLK fall 302 ps, ->CLKDB rise 709 ps, separation 408 ps
* extracted window ss: CLK->GCLK rise 153 ps, CLK->CLKDB fall 1401 ps, window 1248 ps; CLK fall->GCLK fall 459 ps, ->CLKDB rise 1035 ps, separation 572 ps
* the func bench moves D 1200 ps after each edge: a window still open then lets the flop start capturing the next D (Q sags and recovers before the next edge)

## Clock load and energy (extracted with C, 4 ns clock, 50 ps edges, 2 fF per Q; same bench for both)

| bench | C(CLK) per bit | energy / cycle, all 8 bits held | all 8 toggling |
|---|---|---|---|
| slice8 tt | 5.33 fF | 209.6 fJ | 2528.9 fJ |
| slice8 ss | 5.27 fF | 161.4 fJ | 1975.0 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 tt | 2.04 fF | 337.4 fJ | 659.3 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 ss | 1.99 fF | 267.6 fJ | 523.5 fJ |

Energy per cycle = VPWR charge x VDD over 4 measured cycles / 4 (the clock source's own C x VDD^2 not included).
C(CLK) per bit = charge drawn from the CLK source over the rising edges / VDD / 8: for the slice, the three CLK gates
of each bit's detector, the generator's first stage shared by 8, and the spine wiring.

Spine wiring alone (Magic extraction, C elements on the net, gates excluded): clk 21.60 fF = 2.70 fF per bit, clkb 11.84 fF = 1.48 fF per bit.

Stage time: 622 s wall.
