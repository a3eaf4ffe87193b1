* cdmff: conditional data mapping flip-flop (Teh et al., TVLSI 2006), hand-written from ../shared/CIRCUITS.md s2
* Rising-edge pulsed flop: implicit window CLK high and CLKDB high after the rising edge. X precharged by a
* clocked pFET and NOT kept (the floating node of the original). Stack order per CIRCUITS.md: the CLKDB device
* sits next to X and Q (isolates them outside the window); data and mapping devices at the bottom.
* Counting rule (CIRCUITS.md): a transistor is clocked when its gate is on CLK or on CLKDB; the inner chain
* nets c1, c2 are not clock nets.  Clocked here: MI1N, MI1P, P1, N3, N4, N7, N8 = 7.  Transistors: 23.
* Sizing for low CLK-pin load: every CLK-gated device (MI1N, MI1P, P1, N3, N7) is minimum size (0.42/0.15 um).
* The CLKDB-gated N4, N8 load only the local chain; at 1.0 um the ss overlap margin (sim/margin.py, ideal CLKDB on
* cdmff_sh) is 1.48 x (min 179 ps, own 264 ps), close to cpsff's 1.55; 1.5 um gave 1.67 x, 0.84 um 1.40 x.
* C(CLK) 2.67 fF tt (sim/run_func.py), against 1.5 fF for cpsff: 5 minimum devices on CLK instead of 3.
* W/L in um; pFET bulk VPWR, nFET bulk VGND.
.subckt cdmff D CLK Q QB VPWR VGND
* set stage (node X, dynamic)
* P1: precharges X while CLK is low (clocked, gate CLK, minimum width)
XP1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N4: set stack, clocked device next to X, gate CLKDB (isolates X outside the window)
XN4 X CLKDB a1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N3: set stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN3 a1 CLK a2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N1: set stack, data device, gate D
XN1 a2 D a3 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N2: set stack, mapping device, gate QB (conducts only while Q is 0)
XN2 a3 QB VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* P2: Q pull-up, gate X (captures D 1)
XP2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* reset stage on Q
* N8: reset stack, clocked device next to Q, gate CLKDB
XN8 Q CLKDB b1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N7: reset stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN7 b1 CLK b2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N5: reset stack, data device, gate DB (D inverted)
XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* N6: reset stack, mapping device, gate Q (conducts only while Q is 1)
XN6 b3 Q VGND VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down (weak: high trip point)
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQPa: output inverter Q->QB pull-up, finger a of 2 (strong: QB rises early while Q is discharged)
XMQPa QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter Q->QB pull-up, finger b of 2
XMQPb QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QB->Q pull-down
XMKN Q QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QB->Q pull-up
XMKP Q QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the window)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the window)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB (gates of N4, N8)
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
.ends cdmff

* cdmff_sh: the cdmff core above WITHOUT its delay chain, for a slice sharing schematics/pulsegen.cdl (CLKDB is a port).
* Same devices and sizes as cdmff minus MI1..MI3.  Clocked (gate on CLK or CLKDB): P1, N3, N4, N7, N8 = 5.  Transistors: 17.
.subckt cdmff_sh D CLK CLKDB Q QB VPWR VGND
* set stage (node X, dynamic)
* P1: precharges X while CLK is low (clocked, gate CLK, minimum width)
XP1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N4: set stack, clocked device next to X, gate CLKDB (isolates X outside the window)
XN4 X CLKDB a1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N3: set stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN3 a1 CLK a2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N1: set stack, data device, gate D
XN1 a2 D a3 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N2: set stack, mapping device, gate QB (conducts only while Q is 0)
XN2 a3 QB VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* P2: Q pull-up, gate X (captures D 1)
XP2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* reset stage on Q
* N8: reset stack, clocked device next to Q, gate CLKDB
XN8 Q CLKDB b1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N7: reset stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN7 b1 CLK b2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N5: reset stack, data device, gate DB (D inverted)
XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* N6: reset stack, mapping device, gate Q (conducts only while Q is 1)
XN6 b3 Q VGND VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down (weak: high trip point)
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQPa: output inverter Q->QB pull-up, finger a of 2 (strong: QB rises early while Q is discharged)
XMQPa QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter Q->QB pull-up, finger b of 2
XMQPb QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QB->Q pull-down
XMKN Q QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QB->Q pull-up
XMKP Q QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
.ends cdmff_sh
