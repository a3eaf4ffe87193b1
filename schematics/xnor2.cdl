* xnor2: Y = A xnor B, hand-written.  Style: static CMOS, NAND2 + OAI21 (10 transistors, no input
* inverters), the dual of xor2.cdl and the same topology as sky130_fd_sc_hd__xnor2_1.
* Why static CMOS: inputs drive gates only (safe on a weakly kept flop output), the output is restored
* by its own stage, full swing is native; a TG/pass XNOR would pass input charge to the output.
* Function: N = NAND(A,B); Y = NOT((A+B).N) = A xnor B.  Max stack 2.  Each input: 2 nMOS + 2 pMOS gates.
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).  Transistors: 10.
.subckt xnor2 A B Y VPWR VGND
* stage 1: N = NAND(A,B)
* MN1: NAND series pull-down, gate A (next to VGND)
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2: NAND series pull-down, gate B (next to N)
XMN2 N B n1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1: NAND pull-up, gate A
XMP1 N A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MP2: NAND pull-up, gate B
XMP2 N B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* stage 2: Y = OAI21(A+B, N)
* YN1: output pull-down branch, gate A (parallel with YN2, to node y1)
XYN1 y1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN2: output pull-down branch, gate B (parallel with YN1, to node y1)
XYN2 y1 B VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN3: output pull-down series device, gate N (next to Y)
XYN3 Y N y1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YP1: output pull-up through A and B in series, gate A (next to VPWR)
XYP1 y2 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP2: output pull-up through A and B in series, gate B (next to Y)
XYP2 Y B y2 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP3: output pull-up when the inputs are not both 1, gate N
XYP3 Y N VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends xnor2
