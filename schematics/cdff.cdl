* cdff: conditional discharge flip-flop, explicit pulse (Zhao, Darwish, Bayoumi, TVLSI 2004), hand-written from
* ../shared/CIRCUITS.md s3 with two changes (see below), with its own pulse generator.
* Counting rule applied (CIRCUITS.md, unchanged): a transistor is clocked when its gate is on CLK, on the delayed
* inverted clock CLKDB, or (explicit-pulse cell) on the pulse net PULSE or its complement PULSEB.  The inner chain
* nets c1, c2 are not clock nets.  Clocked here, 13:
*   MI1N MI1P (chain input, CLK), MPG1 MPG3 (NAND, CLK), MPG2 MPG4 (NAND, CLKDB), MPG5N MPG5P (pulse driver,
*   PULSEB), P1 N3 N5 (core, PULSE), MKCP (keeper cut-off, PULSE), MKCN (keeper cut-off, PULSEB).
* Changes against CIRCUITS.md s3 (which counts 11 and has the stage-2 question):
*   1. Stage 2 pull-down N4 is gated by DB (D inverted), not by X: an X-gated reset cannot coexist with the
*      QB-conditioned set (cdff_n4x glitches, CIRCUITS.md s3).
*   2. The output keeper is clock-gated: MKCP (gate PULSE) and MKCN (gate PULSEB) cut it off during the pulse,
*      so stage 1/2 never fight it while Q moves; it holds Q the rest of the cycle.  X is precharged by P1
*      gated by PULSE (on whenever the pulse is low), so X never floats outside the pulse and needs no keeper.
* Rising-edge only: PULSE = CLK and CLKDB (the overlap after the rising edge).  Transistors: 27.
* Sizing: only MI1N, MI1P, MPG1, MPG3 load the CLK pin, all minimum size (C(CLK) 1.82 fF tt).  The PULSE-gated
* core devices are minimum size too (N3, N5, P1, MKCP 0.42 um), which lets the pulse driver be small (MPG5 n 0.42,
* p 0.84) and MPG4 0.42: the ss pulse margin (sim/pulse_margin.py: narrowest ideal PULSE that captures, on cdff_sh)
* is 120 ps against the 316 ps this generator makes (2.6 x).
* W/L in um; pFET bulk VPWR, nFET bulk VGND.
.subckt cdff D CLK Q QB VPWR VGND
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the pulse)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the pulse)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* pulse NAND: PULSEB low only while CLK and CLKDB are both high
* MPG1: NAND pull-down, upper device, gate CLK (minimum size: CLK-pin load)
XMPG1 PULSEB CLK pg1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MPG2: NAND pull-down, lower device, gate CLKDB
XMPG2 pg1 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* MPG3: NAND pull-up, gate CLK (minimum size: CLK-pin load)
XMPG3 PULSEB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MPG4: NAND pull-up, gate CLKDB (ends the pulse)
XMPG4 PULSEB CLKDB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* pulse driver: PULSE = not PULSEB
* MPG5N: pulse driver pull-down, gate PULSEB
XMPG5N PULSE PULSEB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MPG5P: pulse driver pull-up, gate PULSEB
XMPG5P PULSE PULSEB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 1 (L to H): conditional discharge of X
* P1: precharges X whenever the pulse is low, gate PULSE (clocked)
XP1 X PULSE VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N1: stage 1 data device, gate D
XN1 X D a1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N2: stage 1 conditional-discharge device, gate QB (no discharge while Q is 1)
XN2 a1 QB a2 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N3: stage 1 pulse device, gate PULSE (clocked)
XN3 a2 PULSE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* stage 2 (H to L) and Q pull-up
* P2: Q pull-up, gate X (captures D 1)
XP2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* N4: stage 2 data device, gate DB (pulls Q down when D is 0)
XN4 Q DB b1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N5: stage 2 pulse device, gate PULSE (clocked)
XN5 b1 PULSE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter Q->QB pull-up
XMQP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKP: keeper pull-up, gate QB
XMKP kp QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MKCP: keeper cut-off in the pull-up, gate PULSE (clocked: keeper off during the pulse)
XMKCP Q PULSE kp VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MKCN: keeper cut-off in the pull-down, gate PULSEB (clocked: keeper off during the pulse)
XMKCN Q PULSEB kn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MKN: keeper pull-down, gate QB
XMKN kn QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends cdff

* cdff_sh: the cdff core above WITHOUT its pulse generator, for a slice sharing schematics/pulsegen.cdl
* (PULSE and PULSEB are ports).  Same devices and sizes as cdff minus MI1..3 and MPG1..5.
* Clocked (gate on PULSE or PULSEB): P1, N3, N5, MKCP, MKCN = 5.  Transistors: 15.
.subckt cdff_sh D PULSE PULSEB Q QB VPWR VGND
* stage 1 (L to H): conditional discharge of X
* P1: precharges X whenever the pulse is low, gate PULSE (clocked)
XP1 X PULSE VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N1: stage 1 data device, gate D
XN1 X D a1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N2: stage 1 conditional-discharge device, gate QB (no discharge while Q is 1)
XN2 a1 QB a2 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N3: stage 1 pulse device, gate PULSE (clocked)
XN3 a2 PULSE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* stage 2 (H to L) and Q pull-up
* P2: Q pull-up, gate X (captures D 1)
XP2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* N4: stage 2 data device, gate DB (pulls Q down when D is 0)
XN4 Q DB b1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N5: stage 2 pulse device, gate PULSE (clocked)
XN5 b1 PULSE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter Q->QB pull-up
XMQP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKP: keeper pull-up, gate QB
XMKP kp QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MKCP: keeper cut-off in the pull-up, gate PULSE (clocked: keeper off during the pulse)
XMKCP Q PULSE kp VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MKCN: keeper cut-off in the pull-down, gate PULSEB (clocked: keeper off during the pulse)
XMKCN Q PULSEB kn VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MKN: keeper pull-down, gate QB
XMKN kn QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends cdff_sh
