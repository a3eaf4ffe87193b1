# orslice_slice8_det: double-edge 8-bit register slice (layout)

Written by `tests/run_slice_det.py` from the run it reports (layout from `orslice build slice8_det`, crates/slice with `Edges::Double`; circuit schematics/slice8_det.cdl, generator schematics/slicegen_det.cdl, model models/slice8_det.v).

## Circuit

Every bit is slice8's `slicebit` unchanged (change detector + chain-less CPSFF); the shared generator turns each CLK edge, rising and falling, into one pulse P (PB = AOI22(CLK.c3, c1.c4) on a four-stage chain), and both clock pins of every bit are on P: the detector samples D != Q when P rises and holds it while P is high, and the flop's window is GCLK high and P high, closing for all bits when the shared P falls. Why this form: schematics/slice8_det.cdl and slicegen_det.cdl.

## Layout

* 34.040 x 48.960 um = **1666.598 um2**: 9 rows of 5.44 um (8 bits, neighbours mirrored sharing rails, one row for the shared pulse generator); 386 transistors.
* per bit: orslice_slicebit 22.080 um (solver proven optimal: false); parity column of orslice_xor2 (5.980 um) as in slice8.
* both met2 spines carry P: x = 12.000 um (the bits' CLK pins) and 1.440 um (CLKDB pins), joined to the generator's P pin in the top row; orslice_slicegen_det (18.860 um) at x = 12.880 um; CLK on its own met2 column from the top edge into the generator's right-edge pin. The sleep net S (every bit's footer, schematics/slicebit.cdl) rides the bits' third spine to its pin at the top edge, as in slice8.
* LEF: build/slice8_det/orslice_slice8_det.lef; OpenROAD: MACRO orslice_slice8_det 34.04 48.96 pins 21.
* build (3 placements + assembly + rule checks, beside the schematic runs): 67 s.

## Slice spec (flow/slice_spec.py on the GDS read back)

* bit pitch 5.44 um (16 x 0.34 um) for every bit: PASS 1 bit pitch: 9 rows between 10 full-width met1 rails, heights 5440 nm x 9; bits 0-7 in rows 0-7 (of 9)
* 0.48 um met1 rails shared by mirrored neighbour bits: PASS 2 met1 rails: 10 rails over the full width 34.040 um (x 0 to 34040) at 10 tap-band row edges, widths [480] nm, centre - tap band centre [0] nm, VGND/VPWR/VGND/VPWR/VGND/VPWR/VGND/VPWR/VGND/VPWR bottom up, polygons per rail [1]
* data pins on li1 at the slice edges: FAIL 3 data pins: left 155 nm from the side: D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7; right 145 nm from the side: PAR; 17 data pins, pin shape to the nearest slice side: left side 155 nm: 16 pins; right side 145 nm: 1 pins
* clk, clkb and sleep on vertical met2 spines crossing every bit: PASS 4 met2 spines: bits span y 0.000-43.520, a spine must run 0.070-43.450 (m2.2/2 = 70 nm inside): P x 1.440 y 0.070-48.055, x 12.000 y 0.070-44.590; S x 19.200 y 0.070-48.890
* nwell and implant edges on each bit's mid-line: PASS 5 nwell/implant edges: 9 rows, mid-line 2720 nm above each bottom; inside rows nwell edges at [2720] nm; nsdm edges at [215, 2720, 5225] nm; psdm edges at [215, 2720, 5225] nm (the n/p boundary on the mid-line; the others are the tap bands' implants, [215, 5225] nm)
* one substrate tap and one well tap per bit: PASS 6 taps: 9 rows with 1 substrate + 1 well + 0 other; the taps are 10 full-width bands ([180] nm) on the row edges, each shared by its two rows (a row counts its half)

## Sign-off

Schematic (the proof before layout, with the planted faults of tests/run_slice_det.py caught):

* schematic func tt: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 253-255 ps, P falls <= 365 ps, window >= 162 ps, GCLK pulses peak >= 1.921 V (>0.9 VDD for >= 280 ps), held GCLK <= 47 mV; fall: P width 244-246 ps, P falls <= 378 ps, window >= 153 ps, GCLK pulses peak >= 1.928 V (>0.9 VDD for >= 240 ps), held GCLK <= 47 mV; valid after the edge (worst): Q 575 ps, PAR 815 ps; 0 Q/PAR mismatches vs models/slice8_det.v (Q wrong at 0 edges, PAR at 0), 0 gating errors, 0 pulse errors; 66 s: PASS
* schematic func ss: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 359-364 ps, P falls <= 523 ps, window >= 224 ps, GCLK pulses peak >= 1.730 V (>0.9 VDD for >= 400 ps), held GCLK <= 42 mV; fall: P width 358-361 ps, P falls <= 541 ps, window >= 221 ps, GCLK pulses peak >= 1.729 V (>0.9 VDD for >= 380 ps), held GCLK <= 42 mV; valid after the edge (worst): Q 955 ps, PAR 1215 ps; 0 Q/PAR mismatches vs models/slice8_det.v (Q wrong at 0 edges, PAR at 0), 0 gating errors, 0 pulse errors; 63 s: PASS

| check | slice | slice_self_x | slice_mirror_x | slice_mirror_y |
|---|---|---|---|---|
| Magic DRC (full) errors | 0 | 0 | 0 | 0 |
| KLayout deck errors | 0 | 0 | 0 | 0 |

* LVS against schematics/slice8_det.cdl: Circuits match uniquely. (/work/ci5/build/slice8_det/work/orslice_slice8_det.lvs.out)
* extracted func tt: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 477-479 ps, P falls <= 665 ps, window >= 311 ps, GCLK pulses peak >= 1.893 V (>0.9 VDD for >= 540 ps), held GCLK <= 57 mV; fall: P width 418-421 ps, P falls <= 650 ps, window >= 252 ps, GCLK pulses peak >= 1.897 V (>0.9 VDD for >= 480 ps), held GCLK <= 58 mV; valid after the edge (worst): Q 1255 ps, PAR 1895 ps; 0 Q/PAR mismatches vs models/slice8_det.v (Q wrong at 0 edges, PAR at 0), 0 gating errors, 0 pulse errors; 107 s: PASS
* extracted func ss: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 697-699 ps, P falls <= 973 ps, window >= 444 ps, GCLK pulses peak >= 1.685 V (>0.9 VDD for >= 800 ps), held GCLK <= 55 mV; fall: P width 635-638 ps, P falls <= 956 ps, window >= 383 ps, GCLK pulses peak >= 1.686 V (>0.9 VDD for >= 740 ps), held GCLK <= 55 mV; valid after the edge (worst): Q 2295 ps, PAR 2935 ps; 16 Q/PAR mismatches vs models/slice8_det.v (Q wrong at 0 edges, PAR at 16), 0 gating errors, 0 pulse errors; 126 s: FAIL
* extracted func ss at 5 ns per data edge, D moving 1.6 ns after it: 40 edges in 2 deck(s) (half rising, half falling), 156 bit captures, 148 held bit-edges; rise: P width 697-699 ps, P falls <= 973 ps, window >= 444 ps, GCLK pulses peak >= 1.686 V (>0.9 VDD for >= 800 ps), held GCLK <= 53 mV; fall: P width 635-638 ps, P falls <= 956 ps, window >= 383 ps, GCLK pulses peak >= 1.687 V (>0.9 VDD for >= 760 ps), held GCLK <= 53 mV; valid after the edge (worst): Q 2095 ps, PAR 2935 ps; 0 Q/PAR mismatches vs models/slice8_det.v (Q wrong at 0 edges, PAR at 0), 0 gating errors, 0 pulse errors; 158 s: PASS
* func: slice8's bench with CLK toggling at every data edge: 40 data edges (20 rising, 20 falling CLK edges, 4 ns apart), D set 1.2 ns before and moved 1.2 ns after each edge; Q/PAR sampled 1.5 ns before the next edge and compared with models/slice8_det.v; a held bit's GCLK must stay below 0.1 VDD, a changing bit's must make one pulse above 0.9 VDD (at rising and falling edges alike); P one pulse per edge, falling before D moves; window = bit GCLK rise to P fall (50 %).
* relaxed operating point (ss only, informative for what the strict bench does not meet): a data edge every 5 ns, D moving 1.6 ns after each edge, the same checks otherwise.

## Energy beside the single-edge slice at the same data rate (extracted with C, 50 ps edges, 2 fF per Q)

slice8_det clocked at 8 ns (a data edge every 4 ns), slice8 at 4 ns: both take 2 data words per 8 ns.

| bench | C(CLK) per bit | CLK source per 8 ns | VPWR per 8 ns, all 8 bits held | all 8 bits changing at every data edge | held + CLK source | changing + CLK source |
|---|---|---|---|---|---|---|
| slice8_det, CLK 8 ns tt | 1.43 fF | 37.0 fJ | 934.1 fJ | 5979.6 fJ | 971.1 fJ | 6016.6 fJ |
| slice8_det, CLK 8 ns ss | 1.42 fF | 29.1 fJ | 740.6 fJ | 4637.4 fJ | 769.7 fJ | 4666.5 fJ |
| slice8, CLK 4 ns tt | 5.40 fF | 280.0 fJ | 407.9 fJ | 5446.9 fJ | 687.9 fJ | 5726.9 fJ |
| slice8, CLK 4 ns ss | 5.33 fF | 218.2 fJ | 320.6 fJ | 4199.4 fJ | 538.8 fJ | 4417.6 fJ |

VPWR energy = VPWR charge x VDD over 32 ns of slice8_det (4 CLK cycles) / 4, and over 16 ns of slice8 (4 CLK cycles) / 2: per slice8_det clock cycle, i.e. per two data words. CLK source = the charge it delivers per rising edge x VDD, per 8 ns (slice8's bits load CLK directly, so its clock tree is paid there; slice8_det's bits load P, which the generator drives from VPWR). C(CLK) per bit = charge drawn from the CLK source over its rising edges / VDD / 8: for slice8_det only the generator's CLK gates (schematics/slicegen_det.cdl) and the CLK column, shared by 8 bits; the bits' clock gates are on P, which the generator's driver charges from VPWR (in the energy).

Spine wiring alone (Magic extraction, C elements on the net, gates excluded): P 40.13 fF = 5.02 fF per bit (both spines and the generator row), CLK 3.56 fF.

Stage time: 274 s wall.
