* pulsegen: clock generator shared by the bits of a slice (8 bits assumed for sizing), hand-written.
* CLK -> c1 -> c2 -> CLKDB: the 3-stage delayed inverted clock of CIRCUITS.md (for cpsff_sh and cdmff_sh, whose
* implicit window is CLK high and CLKDB high), and PULSE = CLK and CLKDB through a NAND and a driver, with its
* complement PULSEB (for cdff_sh).  A slice uses either the CLKDB output or the PULSE/PULSEB pair.
* Counting rule (CIRCUITS.md): gate on CLK, CLKDB, PULSE or PULSEB.  Clocked here: MI1N, MI1P (CLK),
* MPG1, MPG3 (CLK), MPG2, MPG4 (CLKDB), MPG5N, MPG5P (PULSEB) = 8; per bit of 8: 1.
* Only MI1N, MI1P, MPG1, MPG3 load the CLK pin.  The last chain stage and the pulse driver are sized for 8
* loads: CLKDB drives 8 x 1.9 um (cpsff_sh M6) or 8 x 2.0 um (cdmff_sh N4+N8); PULSE drives 8 x (P1, N3, N5,
* MKCP) and PULSEB 8 x MKCN of cdff_sh.  W/L in um; pFET bulk VPWR, nFET bulk VGND.
* Port PULSEB is an addition to the CLK CLKDB PULSE set: cdff_sh gates its keeper cut-off nFET with it.
.subckt pulsegen CLK CLKDB PULSE PULSEB VPWR VGND
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L sets the window).  L 0.35 -> 0.42, from 8 extracted bits on the extracted
* generator (tests/run_cells.py, random D moved 1 ns after each edge): with 0.35 the extracted cdmff_sh captured a 0 at
* ss with Q stalled near 0.73 V, crossing mid-rail 3 times (its extracted core needs a 542 ps overlap at ss on an ideal
* CLKDB, sim/margin.py, against 179 ps for the schematic); with 0.5 cdmff_sh passed but at ss PULSE was still high
* when D moved 1 ns after the edge and cdff_sh captured the new D; 0.42 passes both (and cpsff_sh) at tt and ss.
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.42
* MI2P: chain stage 2 pull-up (long L sets the window)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.42
* MI3Na: chain stage 3 pull-down, finger a of 2, drives CLKDB of 8 bits
XMI3Na CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* MI3Nb: chain stage 3 pull-down, finger b of 2
XMI3Nb CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* MI3Pa: chain stage 3 pull-up, finger a of 2
XMI3Pa CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* MI3Pb: chain stage 3 pull-up, finger b of 2
XMI3Pb CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* pulse NAND: PULSEB low only while CLK and CLKDB are both high
* MPG1: NAND pull-down, upper device, gate CLK
XMPG1 PULSEB CLK pg1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* MPG2: NAND pull-down, lower device, gate CLKDB
XMPG2 pg1 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* MPG3: NAND pull-up, gate CLK (minimum size: CLK-pin load)
XMPG3 PULSEB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MPG4: NAND pull-up, gate CLKDB (ends the pulse)
XMPG4 PULSEB CLKDB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* pulse driver: PULSE = not PULSEB, drives 8 bits
* MPG5N: pulse driver pull-down, gate PULSEB (one wide finger: keeps the clocked count at 8)
XMPG5N PULSE PULSEB VGND VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* MPG5P: pulse driver pull-up, gate PULSEB (one finger at the row maximum)
XMPG5P PULSE PULSEB VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
.ends pulsegen

* cpsff_sh: the cpsff core of schematics/cpsff.cdl WITHOUT the local delay chain, for a slice sharing pulsegen
* (CLKDB is a port).  Same devices and sizes as cpsff.cdl minus MI1..MI3 (equal to cpsff_xclk.cdl, MQP drawn in
* two fingers as in cpsff.cdl).  Clocked (gate on CLK or CLKDB): M5, M6 = 2.  Transistors: 21 (with cpsff.cdl's output stage).
.subckt cpsff_sh D CLK CLKDB Q QB VPWR VGND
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
* M5: clocked pair, upper device, gate CLK (minimum width: CLK-pin load)
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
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
* MQP: output inverter QL->QBL pull-up (strong: QBL rises early while QL is being discharged)
* 1.68 um drawn as two 0.84 um fingers (the template's pMOS row holds 1.645 um per finger)
* MQPa: output inverter pull-up, finger a of 2
XMQPa QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter pull-up, finger b of 2
XMQPb QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QBL->QL pull-down
XMKN QL QBL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QBL->QL pull-up
XMKP QL QBL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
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
.ends cpsff_sh
