* cpsff_xclk: the cpsff core of cpsff.cdl WITHOUT the local delay chain; CLKDB is a port (for sim/margin.py, ideal CLKDB source)
* Same devices and sizes as cpsff.cdl minus MI1..MI3. Clocked (gate on CLK or CLKDB): M5, M6 = 2.  Transistors: 20 (with cpsff.cdl's output stage).
.subckt cpsff_xclk D CLK CLKDB Q QB VPWR VGND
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
XMQP QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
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
.ends cpsff_xclk
