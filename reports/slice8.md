# orslice_slice8: 8-bit pitch-matched register slice (layout)

Written by `tests/run_slice.py` from the run it reports (layout from `orslice build slice8`, crates/slice).

## Layout

* 31.740 x 48.960 um = **1553.990 um2**: 9 rows of 5.44 um (8 bits, neighbours mirrored sharing rails, and one row for the shared CLKDB generator); 366 transistors.
* per bit: orslice_slicebit 22.080 um wide (change detector + chain-less CPSFF, one placement model with a floorplan of the flop core then the library chgdet's blocks mirrored, then the sleep footer; solver proven optimal: false), a 1.38 um spacer (met2 columns of the parity tree), the parity column of orslice_xor2 (5.980 um, the library cell): a depth-3 tree, leaves in rows 1, 3, 5, 7, middle nodes in rows 2 and 6 (mirrored), root in row 4; channel 2.30 um (met2 column of the tree, VGND/VPWR straps, PAR pin).
* clk spine at x = 12.000 um, clkb spine at x = 1.440 um, sleep (S) spine at x = 19.200 um (met2 through every row; no via on a rail); orslice_slicegen (5.980 um) at x = 12.880 um in the top row.
* sleep: every bit has its own MTCMOS footer (schematics/slicebit.cdl: nfet_01v8 L 0.15, 3 x 1.9 um, gate S) under its flop core AND its change detector; the eight bits' S spines are one met2 line, the S pin at the top edge. The generator and the parity tree are not footed. State is not retained asleep (models/slice8.v).
* pins: D0..D7 and Q0..Q7 on li1 at the left edge (row i), PAR on li1 at the right edge (row 4), CLK and S on met2 at the top edge, VPWR/VGND rails.
* LEF: build/slice8/orslice_slice8.lef; OpenROAD: MACRO orslice_slice8 31.74 48.96 pins 21.
* build (3 placements + assembly + rule checks): 20 s.

## Slice spec (flow/slice_spec.py on the GDS read back)

* bit pitch 5.44 um (16 x 0.34 um) for every bit: PASS 1 bit pitch: 9 rows between 10 full-width met1 rails, heights 5440 nm x 9; bits 0-7 in rows 0-7 (of 9)
* 0.48 um met1 rails shared by mirrored neighbour bits: PASS 2 met1 rails: 10 rails over the full width 31.740 um (x 0 to 31740) at 10 tap-band row edges, widths [480] nm, centre - tap band centre [0] nm, VGND/VPWR/VGND/VPWR/VGND/VPWR/VGND/VPWR/VGND/VPWR bottom up, polygons per rail [1]
* data pins on li1 at the slice edges: FAIL 3 data pins: left 155 nm from the side: D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7; right 145 nm from the side: PAR; 17 data pins, pin shape to the nearest slice side: left side 155 nm: 16 pins; right side 145 nm: 1 pins
* clk, clkb and sleep on vertical met2 spines crossing every bit: PASS 4 met2 spines: bits span y 0.000-43.520, a spine must run 0.070-43.450 (m2.2/2 = 70 nm inside): CLK x 12.000 y 0.070-48.890; CLKDB x 1.440 y 0.070-48.055; S x 19.200 y 0.070-48.890
* nwell and implant edges on each bit's mid-line: PASS 5 nwell/implant edges: 9 rows, mid-line 2720 nm above each bottom; inside rows nwell edges at [2720] nm; nsdm edges at [215, 2720, 5225] nm; psdm edges at [215, 2720, 5225] nm (the n/p boundary on the mid-line; the others are the tap bands' implants, [215, 5225] nm)
* one substrate tap and one well tap per bit: PASS 6 taps: 9 rows with 1 substrate + 1 well + 0 other; the taps are 10 full-width bands ([180] nm) on the row edges, each shared by its two rows (a row counts its half)

## Sign-off

| check | slice | slice_self_x | slice_mirror_x | slice_mirror_y |
|---|---|---|---|---|
| Magic DRC (full) errors | 0 | 0 | 0 | 0 |
| KLayout deck errors | 0 | 0 | 0 | 0 |

* LVS against schematics/slice8.cdl: Circuits match uniquely. (/work/ci5/build/slice8/work/orslice_slice8.lvs.out)
* func tt: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 1438 ps, PAR 1633 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 0 mismatches; 74 s: PASS
* func ss: 40 cycles, 164 bit captures and 148 held bit-cycles checked at 1.5 ns before each next edge; valid after the edge (worst): Q 1638 ps, PAR 2468 ps; (informative: 0 mismatching edges at 0.1 ns before the next edge); 0 mismatches; 59 s: PASS
* extracted window tt: CLK->GCLK rise 128 ps, CLK->CLKDB fall 610 ps, window 483 ps; CLK fall->GCLK fall 351 ps, ->CLKDB rise 544 ps, separation 193 ps
* extracted window ss: CLK->GCLK rise 187 ps, CLK->CLKDB fall 898 ps, window 711 ps; CLK fall->GCLK fall 536 ps, ->CLKDB rise 836 ps, separation 297 ps
* flow/rail_clear.py S, slice: PASS orslice_slice8: S clear of the met1 rails: met2 spine(s) 1, met1 polygons 32, vias 48
* flow/rail_clear.py S, planted: FAIL orslice_slice8: S touches the met1 rails: 5 met1 polygon(s) of S merge with a rail at (0,-240;31740,43760); 14 via(s) of S on a rail at (2565,-75;30435,43595); S reaches a rail label
* func, window and energy run awake (S tied to VPWR)
* the func bench moves D 1200 ps after each edge: a window still open then lets the flop start capturing the next D (Q sags and recovers before the next edge)

## Sleep (extracted with C; sim/run_slice.py sleep)

Leakage = VPWR current of the whole slice (8 footed bits, the unfooted generator and parity tree): asleep at the DC equilibrium of S = 0, awake after a 20 us hold in the state written after wake-up.

* sleep tt: A=0x5a asleep 2.227 nA, awake 11.103 nA (ratio 5.0; VGNDV asleep >= 1.28 V); A=0xa5 asleep 2.227 nA, awake 11.103 nA (ratio 5.0; VGNDV asleep >= 1.28 V) [awake: Q held 20 us]; first edge 2.0 ns after S rises, 3 edges (capture A, toggle all, hold all) checked 1.5 ns before each next edge: 0 mismatches; 60 s: PASS
* sleep ss: A=0x5a asleep 14.871 nA, awake 69.603 nA (ratio 4.7; VGNDV asleep >= 1.22 V); A=0xa5 asleep 14.871 nA, awake 69.603 nA (ratio 4.7; VGNDV asleep >= 1.22 V) [awake: Q held 20 us]; first edge 2.0 ns after S rises, 3 edges (capture A, toggle all, hold all) checked 1.5 ns before each next edge: 0 mismatches; 62 s: PASS
* planted fault (every footer gate on VPWR, schematic, tt): sleep tt: A=0x5a asleep 10.864 nA, awake 11.039 nA (ratio 1.0; VGNDV asleep >= 0.00 V); A=0xa5 asleep 10.864 nA, awake 11.039 nA (ratio 1.0; VGNDV asleep >= 0.00 V) [awake: Q held 20 us]; first edge 2.0 ns after S rises, 3 edges (capture A, toggle all, hold all) checked 1.5 ns before each next edge: 2 mismatches; 31 s: FAIL

## Clock load and energy (extracted with C, 4 ns clock, 50 ps edges, 2 fF per Q; same bench for both)

| bench | C(CLK) per bit | energy / cycle, all 8 bits held | all 8 toggling |
|---|---|---|---|
| slice8 tt | 5.40 fF | 203.9 fJ | 2723.5 fJ |
| slice8 ss | 5.33 fF | 160.3 fJ | 2099.7 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 tt | 2.04 fF | 337.4 fJ | 659.3 fJ |
| 8 x sky130_fd_sc_hd__dfxtp_1 ss | 1.99 fF | 267.6 fJ | 523.5 fJ |

Energy per cycle = VPWR charge x VDD over 4 measured cycles / 4 (the clock source's own C x VDD^2 not included).
C(CLK) per bit = charge drawn from the CLK source over the rising edges / VDD / 8: for the slice, the three CLK gates
of each bit's detector, the generator's first stage shared by 8, and the spine wiring.

Spine wiring alone (Magic extraction, C elements on the net, gates excluded): clk 21.73 fF = 2.72 fF per bit, clkb 15.38 fF = 1.92 fF per bit.

Stage time: 170 s wall.
