* mt_cpsff: MTCMOS CPSFF (seed 000, CIRCUITS.md s4): the CPSFF of schematics/cpsff.cdl (same devices and sizes but MQN 0.84 um)
* with every nFET source that went to VGND (M6, MIDN, MQN, MKN, MI1N..MI3N) moved to the virtual ground VGNDV,
* and a sleep footer MS (VGNDV to VGND, gate S).  S 1 = active, S 0 = sleep; the state is NOT retained in sleep.
* nFET bulks stay on VGND, pFET bulks on VPWR (layout template).  SKY130 has no high-Vt 1.8 V nFET, so MS is a
* nfet_01v8 made longer than minimum.  Footer sizing, measured (W 1.9 um, off: Vds = VDD, on: Vgs = VDD, Vds = 0.1):
*   L 0.15: off 2.6 pA (tt) / 13.8 pA (ss 100 C), on 227 / 143 uA;  L 0.25: off 1.9 / 6.5 pA, on 150 / 95 uA;
*   L 0.35: 2.0 / 8.5 pA, 116 / 72 uA;  L 0.5: 2.0 / 7.8 pA, 86 / 52 uA;  L 1.0: 1.9 / 4.8 pA, 46 / 28 uA.
*   From L 0.25 up the tt off-current is at the drain-junction floor (about 1.9 pA), so a longer L only costs
*   on-current.  L 0.25 halves the ss off-current of L 0.15 at two thirds of its on-current.  W = 2 x 1.9 um
*   (two fingers at the nMOS row maximum) keeps the VGNDV bounce during a capture small (the reset and set paths
*   and the chain all return through MS).
* Counting rule (CIRCUITS.md): gate on CLK or CLKDB.  Clocked: MI1N, MI1P, M5, M6 = 4 (MS is gated by S, not a
* clock net).  Transistors: 29 (27 of cpsff + 2 footer fingers; the output stage on VGNDV).  W/L in um.
.subckt mt_cpsff D CLK S Q QB VPWR VGND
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
* M5: clocked pair, upper device, gate CLK. 0.84 um as in cpsff.cdl, not the minimum 0.42: with 0.42 the extracted
* cell left QL near mid-rail after capturing a 0 at ss (up to 1.5 ns footer / 2.5 ns header after the edge; the header
* failed the kit bench at ss).  It is still the only CLK-gated device of the pair (count unchanged).
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* M6: clocked pair, lower device, gate CLKDB (wide: sets the pair current without loading CLK)
XM6 n3 CLKDB VGNDV VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter QL->QBL pull-down (weak: high trip point).  0.84 um, not cpsff's 0.42: after a wake-up from a long
* sleep the extracted header cell with 0.42 sat at QL 0.93 V / QBL 0.69 V (tt, the latch's balance point) until the first
* edge, which then captured 0 instead of D = 1; with 0.84 QL/QBL reach a rail before the first edge (2 ns after the wake)
* at tt and ss, CLK->QL within 1 % (a stronger keeper MKN cost +40 % (W 0.84) to +100 % (L 0.3) on the rise).
XMQN QBL QL VGNDV VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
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
* sleep footer MS: virtual ground VGNDV to VGND, gate S (S 1 active, S 0 sleep); two parallel fingers
* MSa: sleep footer finger a (nfet_01v8, L 0.25: see header)
XMSa VGNDV S VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.25
* MSb: sleep footer finger b
XMSb VGNDV S VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.25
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
.ends mt_cpsff
