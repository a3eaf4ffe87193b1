* slicebit: one bit of the register slice (issue 7), hand-written from the cell schematics: the change
* detector of schematics/chgdet.cdl gates the clock of cpsff_g below: the chain-less CPSFF core cpsff_sh
* (schematics/pulsegen.cdl) with a wider M5, whose CLKDB comes from the shared generator (schematics/slicegen.cdl).
* The flop's capture window is GCLK high and CLKDB high: GCLK rises one detector delay after CLK, and the
* shared CLKDB falls one generator delay after CLK, so the generator delay is chosen longer than the
* detector delay plus the flop's minimum window (reports/slice8.md).
* Clocked per bit (gate on CLK, GCLK or CLKDB): detector P1C, P2C, N2C (CLK), flop M5 (GCLK), M6 (CLKDB) = 5;
* on the slice's CLK spine only the detector's 3.  Transistors: 35.
.include chgdet.cdl
.subckt slicebit D Q QB CLK CLKDB VPWR VGND
* cd: change detector, GCLK = CLK and (D differs from Q at the CLK rise)
Xcd D QB CLK GCLK VPWR VGND chgdet
* ff: chain-less CPSFF core (cpsff_g), M5 on GCLK, M6 on the shared CLKDB
Xff D GCLK CLKDB Q QB VPWR VGND cpsff_g
.ends slicebit
* cpsff_g: cpsff_sh of schematics/pulsegen.cdl, same devices; sizes differ in M5 (its gate is the gated clock),
* M2, the output inverter MQN/MQPa/MQPb and the keeper MKN, for the extracted slice at ss (tests/run_slice.py):
* capturing a 0, Q stalls near 0.7 V where M8 (gate Q) is balanced by the keeper MKP until QB rises; a
* stronger MQP lifts QB sooner (MKP off), a shorter MKN then pulls Q down; capturing a 1, a wider M2 and MQN
* bring QB down sooner.  QB feeds the parity tree, whose PAR must settle 1.5 ns before the next edge: with the
* library sizes PAR settled 2.8-3.2 ns after the edge at ss, with these 2.46 ns (thin: 38 ps margin).
.subckt cpsff_g D CLK CLKDB Q QB VPWR VGND
* set stage: pseudo-nMOS node X
* M1: always-on weak load, keeps X charged so X never floats
XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
* M2: pulls Q up when X is discharged (captures D=1)
XM2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* M7: data device of the set path (D)
XM7 X D n1 VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* M3: conditional set device, gate QB: off once Q=1
XM3 n1 QB Z VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* reset stage on Q
* M4: reset device, gate DB (D inverted, the paper's Y): pulls Q down when D=0
XM4 Q DB n2 VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M8: conditional reset device, gate Q: conducts only while Q is high (self-limiting)
XM8 n2 Q Z VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* shared clocked pair (implicit pulse CLK=1 and CLKDB=1)
* M5: clocked pair, upper device, gate CLK = the bit's GCLK (not the slice's CLK pin): 1.9 um, not 0.42.
* Extracted slice at ss (tests/run_slice.py bench): with 0.42 a captured 0 leaves Q near mid-rail past the
* sample (Q errors at 6 of 40 edges); 0.84 still left 3 bits at mid-rail after the first edge; 1.26 captures
* every edge; 1.9 um (as M6) speeds the capture of a 0, which sets when PAR settles.  It costs GCLK load in
* a toggling bit only, nothing on the slice's CLK spine.
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M6: clocked pair, lower device, gate CLKDB (wide: sets the pair current without loading CLK)
XM6 n3 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down (weaker than MQP: high trip point)
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MQP: output inverter Q->QB pull-up (strong: QB rises early while Q is being discharged)
* 3.2 um drawn as two 1.6 um fingers (the template's pMOS row holds 1.645 um per finger)
* MQPa: output inverter pull-up, finger a of 2
XMQPa QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* MQPb: output inverter pull-up, finger b of 2
XMQPb QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* MKN: keeper QB->Q pull-down (L 0.3, not 1.0: finishes a captured 0 from the ~0.7 V stall)
XMKN Q QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
* MKP: weak keeper QB->Q pull-up
XMKP Q QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
.ends cpsff_g
