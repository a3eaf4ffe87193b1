* cpsff: clocked-pair shared flip-flop (Zhao et al., TVLSI 2011), hand-written from ../shared/CIRCUITS.md s1, with its local CLKDB chain
* Sizing for low CLK-pin load with capture margin at tt and ss (sim/run_func.py, sim/margin.py). W/L in um; pFET bulk VPWR, nFET bulk VGND.
* Clocked (gate on CLK or CLKDB): MI1N, MI1P, M5, M6 = 4.  Transistors: 21 (MQP in two fingers).
.subckt cpsff D CLK Q QB VPWR VGND
* set stage: pseudo-nMOS node X
* M1: always-on weak load, keeps X charged so X never floats
XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
* M2: pulls Q up when X is discharged (captures D=1)
XM2 Q X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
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
* M5: clocked pair, upper device, gate CLK. 0.84 um, not the minimum 0.42: after extraction, with a slow CLK
* (0.65 ns 20-80 %) the minimum device no longer discharges Q into 3 fF within the pulse at tt and leaves Q
* near mid-rail for ~1.5 ns at ss (sweep in reports/datasheet/orslice_cpsff.md, Limits); 0.84 captures at
* both corners for about 0.5 fF more CLK load.
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* M6: clocked pair, lower device, gate CLKDB (wide: sets the pair current without loading CLK)
XM6 n3 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down (weak: high trip point)
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter Q->QB pull-up (strong: QB rises early while Q is being discharged);
* 1.68 um drawn as two 0.84 um fingers (the template's pMOS row holds 1.645 um per finger)
XMQPa QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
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
* MI3N: chain stage 3 pull-down, drives CLKDB (M6 gate)
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
.ends cpsff
