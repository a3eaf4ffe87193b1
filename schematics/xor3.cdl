* xor3: X = A xor B xor C (three-input parity), hand-written.  18 transistors.
* Style, chosen per stage:
*   stage 1, P = A xor B: static CMOS NOR2 + AOI21 (as xor2.cdl).  A and B are cell pins, so they see
*     gates only (no input charge reaches the output, safe on a weakly kept flop output).
*   stage 2, X = C ? not P : P: a transmission-gate 2:1 mux fed by P and its inverse PB.  The TG data
*     inputs are INTERNAL restored nodes (the AOI21 output and an inverter), never pins, so the usual TG
*     objections (no restoration, input-to-output conduction, diffusion load on the driver) stay inside
*     the cell; C again drives gates only.  The TG mux gives full swing (nMOS and pMOS in parallel) and
*     puts C one TG away from X: the fast input of a parity tree (C is the late/cascade input).
*     A second static XOR2 stage would cost 20 transistors and two gate delays from C.
*   X is driven through one TG from a static gate: full swing, reduced drive (measured at 2 fF).
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).
.subckt xor3 A B C X VPWR VGND
* stage 1: M = NOR(A,B)
* MN1: NOR pull-down, gate A
XMN1 M A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MN2: NOR pull-down, gate B
XMN2 M B VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MP1: NOR series pull-up, gate A (next to VPWR)
XMP1 m1 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MP2: NOR series pull-up, gate B (next to M)
XMP2 M B m1 VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 1: P = AOI21(A.B, M) = A xor B
* PN1: P pull-down through A and B in series, gate A (next to VGND)
XPN1 p1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* PN2: P pull-down through A and B in series, gate B (next to P)
XPN2 P B p1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* PN3: P pull-down when both A and B are 0, gate M
XPN3 P M VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* PP1: P pull-up branch, gate A (parallel with PP2, to node p2)
XPP1 p2 A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* PP2: P pull-up branch, gate B (parallel with PP1, to node p2)
XPP2 p2 B VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* PP3: P pull-up series device, gate M (next to P)
XPP3 P M p2 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* inverters: PB = not P (mux data), CB = not C (mux select complement)
* IPN: P inverter pull-down
XIPN PB P VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* IPP: P inverter pull-up
XIPP PB P VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* ICN: C inverter pull-down
XICN CB C VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* ICP: C inverter pull-up
XICP CB C VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 2: transmission-gate mux onto X
* T0N: TG0 nMOS, passes P to X while C is 0 (gate CB)
XT0N X CB P VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* T0P: TG0 pMOS, passes P to X while C is 0 (gate C)
XT0P X C P VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* T1N: TG1 nMOS, passes PB to X while C is 1 (gate C)
XT1N X C PB VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* T1P: TG1 pMOS, passes PB to X while C is 1 (gate CB)
XT1P X CB PB VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends xor3
