* eq4: 4-bit equality comparator, EQ = (A3..A0 == B3..B0), hand-written.  52 transistors.
* Style: static CMOS throughout.
*   per bit i: Ei = Ai xnor Bi, a NAND2 + OAI21 XNOR (as xnor2.cdl, 10 transistors): the A/B pins see
*     gates only (they will come from register outputs held by weak keepers), outputs are restored.
*   reduction: EQ = E0.E1.E2.E3 as NAND2(E0,E1), NAND2(E2,E3), NOR2 (12 transistors, stacks of 2).
*     A NOR4 of XOR outputs (48 transistors) needs a 4-high pMOS stack, slow at ss; a pass-transistor
*     or wired (pseudo-nMOS) AND would not be full swing or would draw static current.
* Depth from any input: NAND2, OAI21, NAND2, NOR2 (4 gates).
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).
.subckt eq4 A0 A1 A2 A3 B0 B1 B2 B3 EQ VPWR VGND
* ---- bit 0: E0 = A0 xnor B0 ----
* MN1_0: bit-0 NAND series pull-down, gate A0
XMN1_0 n1_0 A0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2_0: bit-0 NAND series pull-down, gate B0
XMN2_0 N0 B0 n1_0 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1_0: bit-0 NAND pull-up, gate A0
XMP1_0 N0 A0 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MP2_0: bit-0 NAND pull-up, gate B0
XMP2_0 N0 B0 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* YN1_0: bit-0 OAI21 pull-down branch, gate A0
XYN1_0 y1_0 A0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN2_0: bit-0 OAI21 pull-down branch, gate B0
XYN2_0 y1_0 B0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN3_0: bit-0 OAI21 series pull-down, gate N0
XYN3_0 E0 N0 y1_0 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YP1_0: bit-0 OAI21 series pull-up, gate A0
XYP1_0 y2_0 A0 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP2_0: bit-0 OAI21 series pull-up, gate B0
XYP2_0 E0 B0 y2_0 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP3_0: bit-0 OAI21 pull-up, gate N0
XYP3_0 E0 N0 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* ---- bit 1: E1 = A1 xnor B1 ----
* MN1_1: bit-1 NAND series pull-down, gate A1
XMN1_1 n1_1 A1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2_1: bit-1 NAND series pull-down, gate B1
XMN2_1 N1 B1 n1_1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1_1: bit-1 NAND pull-up, gate A1
XMP1_1 N1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MP2_1: bit-1 NAND pull-up, gate B1
XMP2_1 N1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* YN1_1: bit-1 OAI21 pull-down branch, gate A1
XYN1_1 y1_1 A1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN2_1: bit-1 OAI21 pull-down branch, gate B1
XYN2_1 y1_1 B1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN3_1: bit-1 OAI21 series pull-down, gate N1
XYN3_1 E1 N1 y1_1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YP1_1: bit-1 OAI21 series pull-up, gate A1
XYP1_1 y2_1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP2_1: bit-1 OAI21 series pull-up, gate B1
XYP2_1 E1 B1 y2_1 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP3_1: bit-1 OAI21 pull-up, gate N1
XYP3_1 E1 N1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* ---- bit 2: E2 = A2 xnor B2 ----
* MN1_2: bit-2 NAND series pull-down, gate A2
XMN1_2 n1_2 A2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2_2: bit-2 NAND series pull-down, gate B2
XMN2_2 N2 B2 n1_2 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1_2: bit-2 NAND pull-up, gate A2
XMP1_2 N2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MP2_2: bit-2 NAND pull-up, gate B2
XMP2_2 N2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* YN1_2: bit-2 OAI21 pull-down branch, gate A2
XYN1_2 y1_2 A2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN2_2: bit-2 OAI21 pull-down branch, gate B2
XYN2_2 y1_2 B2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN3_2: bit-2 OAI21 series pull-down, gate N2
XYN3_2 E2 N2 y1_2 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YP1_2: bit-2 OAI21 series pull-up, gate A2
XYP1_2 y2_2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP2_2: bit-2 OAI21 series pull-up, gate B2
XYP2_2 E2 B2 y2_2 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP3_2: bit-2 OAI21 pull-up, gate N2
XYP3_2 E2 N2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* ---- bit 3: E3 = A3 xnor B3 ----
* MN1_3: bit-3 NAND series pull-down, gate A3
XMN1_3 n1_3 A3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2_3: bit-3 NAND series pull-down, gate B3
XMN2_3 N3 B3 n1_3 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1_3: bit-3 NAND pull-up, gate A3
XMP1_3 N3 A3 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MP2_3: bit-3 NAND pull-up, gate B3
XMP2_3 N3 B3 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* YN1_3: bit-3 OAI21 pull-down branch, gate A3
XYN1_3 y1_3 A3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN2_3: bit-3 OAI21 pull-down branch, gate B3
XYN2_3 y1_3 B3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YN3_3: bit-3 OAI21 series pull-down, gate N3
XYN3_3 E3 N3 y1_3 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* YP1_3: bit-3 OAI21 series pull-up, gate A3
XYP1_3 y2_3 A3 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP2_3: bit-3 OAI21 series pull-up, gate B3
XYP2_3 E3 B3 y2_3 VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* YP3_3: bit-3 OAI21 pull-up, gate N3
XYP3_3 E3 N3 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* ---- reduction: EQ = NOR(NAND(E0,E1), NAND(E2,E3)) ----
* RAN1: NAND(E0,E1) series pull-down, gate E0
XRAN1 ra1 E0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* RAN2: NAND(E0,E1) series pull-down, gate E1
XRAN2 F01 E1 ra1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* RAP1: NAND(E0,E1) pull-up, gate E0
XRAP1 F01 E0 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* RAP2: NAND(E0,E1) pull-up, gate E1
XRAP2 F01 E1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* RBN1: NAND(E2,E3) series pull-down, gate E2
XRBN1 rb1 E2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* RBN2: NAND(E2,E3) series pull-down, gate E3
XRBN2 F23 E3 rb1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* RBP1: NAND(E2,E3) pull-up, gate E2
XRBP1 F23 E2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* RBP2: NAND(E2,E3) pull-up, gate E3
XRBP2 F23 E3 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* ON1: output NOR pull-down, gate F01
XON1 EQ F01 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* ON2: output NOR pull-down, gate F23
XON2 EQ F23 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* OP1: output NOR series pull-up, gate F01 (next to VPWR)
XOP1 o1 F01 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* OP2: output NOR series pull-up, gate F23 (next to EQ)
XOP2 EQ F23 o1 VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
.ends eq4
