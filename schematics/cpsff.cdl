* cpsff: clocked-pair shared flip-flop (Zhao et al., TVLSI 2011), hand-written from ../shared/CIRCUITS.md s1, with its local CLKDB chain
* Sizing for low CLK-pin load with capture margin at tt and ss (sim/run_func.py, sim/margin.py). W/L in um; pFET bulk VPWR, nFET bulk VGND.
* Clocked (gate on CLK or CLKDB): MI1N, MI1P, M5, M6 = 4.  Transistors: 27 (MQP in two fingers; 6 in the output stage).
* Output stage (2026-12-17, issue 28): the pins are no longer the latch nodes.  QL is discharged by the self-limiting
* reset (M8 turns itself off as QL falls), so as the Q pin its fall had a 20-80 % tail of 1.0 ns (tt) / 1.7 ns (ss)
* already at 0.5 fF, and a load of tens of fF lost the capture (extracted, D = 0 after Q = 1: with 26 fF Q dipped
* through 50 % and returned to 1.76 V at tt); its table limit was 3 fF, less than one logic input (xor2 A 8.75 fF, a
* flip-flop D 9.5 fF).  Now QL drives one skewed inverter MOY (QLN; weak n, so its high trip point answers QL's slow
* fall early), QLN the Q driver MOQ (n 0.65 / p 1.0, the kit dfxtp_1's output inverter), and Q the QB driver MOB.
* QL carries about 2.5 fF of MOY gate, inside the range the latch was characterized with (3 fF).  Sizing, on the
* previous extracted layout with ideal stages (2 / 20 fF on both pins, tt): Q from QBL through one inverter 525-665 ps
* rise, 653-864 fall (QBL, loaded by the keeper's long gates, rises late); this form 374-475 / 375-465 ps, QB 406-672.
* On the drawn cell (2 fF, tt) MOY p 0.84 / 1.26 / 1.68 um gave Q rise 426 / 432 / 438 ps, fall 571 / 481 / 434 ps
* (QL falls through 50 % at 169 ps, then slowly: the higher MOY's trip point, the sooner QLN answers); 1.6 um is the
* widest one finger of the template's pMOS row.
* With n 0.42 / p 0.84 inverters on QL and QBL both captured cleanly (one crossing) into 1 to 60 fF on both pins at
* tt, ss, ff, sf, fs, tt -40 C and tt 125 C with 0.01 and 0.65 ns CLK slews.  Clocked devices unchanged.
.subckt cpsff D CLK Q QB VPWR VGND
* set stage: pseudo-nMOS node X
* M1: always-on weak load, keeps X charged so X never floats
XM1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
* M2: pulls QL up when X is discharged (captures D=1)
XM2 QL X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* M7: data device of the set path (D)
XM7 X D n1 VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* M3: conditional set device, gate QBL: off once QL=1
XM3 n1 QBL Z VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* reset stage on QL
* M4: reset device, gate DB (D inverted, the paper's Y): pulls QL down when D=0
XM4 QL DB n2 VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M8: conditional reset device, gate QL: conducts only while QL is high (self-limiting)
XM8 n2 QL Z VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* shared clocked pair (implicit pulse CLK=1 and CLKDB=1)
* M5: clocked pair, upper device, gate CLK. 0.84 um, not the minimum 0.42: after extraction, with a slow CLK
* (0.65 ns 20-80 %) the minimum device no longer discharges QL into 3 fF within the pulse at tt and leaves QL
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
* MQN: output inverter QL->QBL pull-down (weak: high trip point)
XMQN QBL QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter QL->QBL pull-up (strong: QBL rises early while QL is being discharged);
* 1.68 um drawn as two 0.84 um fingers (the template's pMOS row holds 1.645 um per finger)
XMQPa QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMQPb QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QBL->QL pull-down
XMKN QL QBL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QBL->QL pull-up
XMKP QL QBL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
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
* output stage: static inverters drive the pins from the latch node QL, so a pin's load never reaches the
* self-limiting node (schematics/cpsff.cdl says why and how it was sized); QL carries MOY's gate only
* MOYN: QL inverter pull-down, weak: a high trip point answers QL's slow fall early
XMOYN QLN QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOYP: QL inverter pull-up, strong
XMOYP QLN QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* MOQN: Q driver pull-down, gate QLN (Q = QL)
XMOQN Q QLN VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MOQP: Q driver pull-up, gate QLN
XMOQP Q QLN VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* MOBN: QB driver pull-down, gate Q (QB = not Q)
XMOBN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOBP: QB driver pull-up, gate Q
XMOBP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends cpsff
