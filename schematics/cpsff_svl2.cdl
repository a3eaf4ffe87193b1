* cpsff_svl2: CPSFF with a Type-2 self-controllable voltage level (SVL) footer (seed 001, Enomoto JSSC 2003 lower
* SVL; CIRCUITS.md s5), m = 4.  The CPSFF of schematics/cpsff.cdl (same devices and sizes) with every nFET source that
* went to VGND (M6, MIDN, MQN, MKN, MI1N..MI3N) on the virtual ground VGNDV, as in schematics/mt_cpsff.cdl, and the
* lower SVL between VGNDV and VGND:
*   n-SW  MSWa/MSWb: nfet VGNDV -> VGND, gate ACT (ACT 1 = active: a solid ground).  Same footer as mt_cpsff's MS
*         (2 x 1.9 um, L 0.25: see that file), so the standby figures differ from MT-CPSFF by the p-SW chain only.
*   p-SW  MRS1..MRS4: m = 4 pfet_01v8 in series VGNDV -> s1 -> s2 -> s3 -> VGND, gates on VGND, bulks on VPWR (the
*         template's n-well).  Always weakly on: in standby (ACT 0) they hold VGNDV a few hundred mV above ground
*         (about |Vtp| plus the body effect of the chain), which cuts the core's subthreshold leakage (negative Vgs
*         and raised Vt of the off nFETs) while the latch keeps logic-valid levels: the state is RETAINED.  A larger m
*         raises VGNDV (less leakage, less margin).  Minimum W (0.42) and L (0.15): the chain only has to carry the
*         core's standby leakage.
* Protocol: CLK parked low while ACT = 0 (a clock edge in standby is outside the cell's specification).
* Counting rule (CIRCUITS.md): gate on CLK or CLKDB.  Clocked: MI1N, MI1P, M5, M6 = 4 (ACT and the p-SW gates are not
* clock nets).  Transistors: 33 (27 of cpsff + 2 n-SW fingers + 4 p-SW; the output stage on VGNDV).  W/L in um.
.subckt cpsff_svl2 D CLK ACT Q QB VPWR VGND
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
* M5: clocked pair, upper device, gate CLK.  0.84 um as in cpsff.cdl and mt_cpsff.cdl, not the minimum 0.42 this file had
* until 2026-12-16: with 0.42 the extracted cell at ff (1.95 V, -40 C) with a 0.65 ns CLK slew did not capture a 0 into
* 1.7-3 fF (sim/characterize.py: QL 1.947 V before CLK falls).  Measured on the extracted netlist: QL fell only to
* 0.93 V inside the window (CLK slowly crossing M5's threshold while the cold, fast chain pulls CLKDB down ~0.35 ns
* after CLK's 50 % point; the node Z above M5 fell from 1.27 V to 0.15 V only as the window closed, VGNDV stayed
* below 50 mV so the footer was not the limit) and the latch resolved back to 1.  With M5's w (and its diffusion
* areas) set to 0.84 um in that extracted netlist every load of that table captured (QL fall 216-238 ps).
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* M6: clocked pair, lower device, gate CLKDB (wide: sets the pair current without loading CLK)
XM6 n3 CLKDB VGNDV VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter QL->QBL pull-down (weak: high trip point)
XMQN QBL QL VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter QL->QBL pull-up (strong: QBL rises early while QL is being discharged);
* 1.68 um drawn as two 0.84 um fingers (the template's pMOS row holds 1.645 um per finger)
* MQPa: output inverter pull-up, finger a of 2
XMQPa QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter pull-up, finger b of 2
XMQPb QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QBL->QL pull-down
XMKN QL QBL VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QBL->QL pull-up
XMKP QL QBL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the window)
XMI2N c2 c1 VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the window)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB (M6 gate)
XMI3N CLKDB c2 VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* lower SVL, n-SW: VGNDV to VGND, gate ACT (ACT 1 active, 0 standby); two parallel fingers
* MSWa: n-SW finger a (nfet_01v8, L 0.25 as mt_cpsff's MS)
XMSWa VGNDV ACT VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.25
* MSWb: n-SW finger b
XMSWb VGNDV ACT VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.25
* lower SVL, p-SW chain (m = 4): VGNDV -> s1 -> s2 -> s3 -> VGND, gates VGND (weakly on), bulks VPWR
* MRS1: p-SW 1 of 4 (top, at VGNDV)
XMRS1 VGNDV VGND s1 VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MRS2: p-SW 2 of 4
XMRS2 s1 VGND s2 VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MRS3: p-SW 3 of 4
XMRS3 s2 VGND s3 VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MRS4: p-SW 4 of 4 (bottom, at VGND)
XMRS4 s3 VGND VGND VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output stage: static inverters drive the pins from the latch node QL, so a pin's load never reaches the
* self-limiting node (schematics/cpsff.cdl says why and how it was sized); QL carries MOY's gate only
* MOYN: QL inverter pull-down, weak: a high trip point answers QL's slow fall early
XMOYN QLN QL VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOYP: QL inverter pull-up, strong
XMOYP QLN QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* MOQN: Q driver pull-down, gate QLN (Q = QL)
XMOQN Q QLN VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MOQP: Q driver pull-up, gate QLN
XMOQP Q QLN VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* MOBN: QB driver pull-down, gate Q (QB = not Q)
XMOBN QB Q VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOBP: QB driver pull-up, gate Q
XMOBP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends cpsff_svl2
