* xor2: X = A xor B, hand-written.  Style: static CMOS, NOR2 + AOI21 (10 transistors, no input inverters),
* the same topology as sky130_fd_sc_hd__xor2_1 so the kit comparison is like for like.
* Why static CMOS and not a transmission-gate XOR: the inputs of this family come from flop outputs
* (CPSFF Q is held only by a weak L=1.0 keeper) and from the pins of a pitch-matched slice; a TG or
* pass-transistor XOR would conduct input charge to its output and load the driving node with diffusion.
* Here every input drives gates only, the output is restored by its own stage, and full swing is native.
* Function: M = NOR(A,B); X = NOT(A.B + M) = A xor B.  Max stack 2.  Each input: 2 nMOS + 2 pMOS gates.
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).  Transistors: 10.
.subckt xor2 A B X VPWR VGND
* stage 1: M = NOR(A,B)
* MN1: NOR pull-down, gate A
XMN1 M A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MN2: NOR pull-down, gate B
XMN2 M B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MP1: NOR series pull-up, gate A (next to VPWR)
XMP1 m1 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MP2: NOR series pull-up, gate B (next to M)
XMP2 M B m1 VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 2: X = AOI21(A.B, M)
* XN1: output pull-down through A and B in series, gate A (next to VGND)
XXN1 x1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XN2: output pull-down through A and B in series, gate B (next to X)
XXN2 X B x1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XN3: output pull-down when both inputs are 0, gate M
XXN3 X M VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* XP1: output pull-up branch, gate A (parallel with XP2, to node x2)
XXP1 x2 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XP2: output pull-up branch, gate B (parallel with XP1, to node x2)
XXP2 x2 B VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* XP3: output pull-up series device, gate M (next to X)
XXP3 X M x2 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends xor2
