* chgdet: D-versus-Q change detector that gates the clock of one CPSFF bit, hand-written.  18 transistors.
* GCLK = CLK and EN, EN = (D differs from Q) sampled at the CLK rising edge and held while CLK is high,
* so a held bit (D equal to Q) sees no clock activity.  Protocol: reports/chgdet_protocol.md.
* From the flop it needs QB only (D differs from Q is taken as D xnor QB): QB is driven by the flop's output
* inverter, whereas Q is held by a weak L=1.0 keeper and is the self-limiting reset node; the detector
* must not load or couple into Q.
* Style:
*   comparator and enable latch in one clocked static stage (node X): N = NAND(D,QB), then
*     X = OAI21 = not((D + QB) . N) = D xnor QB (1 when D differs from Q), with a CLK pMOS in series
*     with the whole OAI pull-up, next to X.  D and QB see gates only.  While CLK is low X is a static
*     XNOR; while CLK is high its pull-up is cut, so X can only fall (harmless) and never rises.
*     (The first version computed EQL = D xor QB as NOR2 + AOI21 and then X = not EQL in a separate
*     p-latch: a D fall with Q = 1 went through three stages, two of them series-pMOS rises, and after
*     extraction it needed over 300 ps of setup at ss against the declared 250.  Here that transition
*     is one stage: X rises through P1C, OP2, OP1; the other transitions are at most NAND + OAI.)
*   clock AND: single-phase (TSPC-like) precharged stage, no CLK inverter, 3 devices on CLK in all
*     (a static latch + NAND2 clock gate such as sky130_fd_sc_hd__dlclkp_1 puts 4 devices on CLK).
*     stage 2 (node Y, precharged by CLK low): Y discharges at the CLK rise only if X is 1; once
*       discharged it stays low (keeper on GCLK) until CLK falls even when X falls after Q updates;
*       if not discharged it stays high (keeper) whatever D and Q do while CLK is high.
*     GCLK = not Y: a static inverter, full swing.
*   Stack order: the CLK pMOS P1C sits next to X (the OAI pull-up nodes x1, x2 that may charge while
*   CLK is high stay behind it), and the X nMOS sits next to Y (the CLK nMOS node is behind it), so no
*   internal node can charge-share onto X or Y during the high phase.  In both series stacks on D and
*   QB, D (the input that moves before an edge) is the device nearer the output.
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).
* Clocked (gate on CLK): XP1C, XP2C, XN2C = 3.
.subckt chgdet D QB CLK GCLK VPWR VGND
* NAND stage: N = NAND(D,QB)
* MN1: NAND series pull-down, gate QB (next to VGND)
XMN1 n1 QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MN2: NAND series pull-down, gate D (next to N)
XMN2 N D n1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MP1: NAND pull-up, gate D
XMP1 N D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MP2: NAND pull-up, gate QB
XMP2 N QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* clocked OAI21 stage: X = not((D + QB) . N) while CLK is low; pull-up cut while CLK is high
* ON1: OAI pull-down branch, gate D (parallel with ON2, to node o1)
XON1 o1 D VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* ON2: OAI pull-down branch, gate QB (parallel with ON1, to node o1)
XON2 o1 QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* N1E: OAI series pull-down, gate N (next to X; unclocked: X may only fall while CLK is high)
XN1E X N o1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* OP1: OAI series pull-up, gate QB (next to VPWR)
XOP1 x2 QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* OP2: OAI series pull-up, gate D (next to x1)
XOP2 x1 D x2 VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* OP3: OAI pull-up, gate N (parallel with OP1-OP2, to node x1)
XOP3 x1 N VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* P1C: X pull-up series device, gate CLK (next to X): cuts the whole OAI pull-up while CLK is high
XP1C X CLK x1 VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 2: clock AND, Y precharged while CLK is low, discharged at the CLK rise when X is 1
* P2C: Y precharge, gate CLK (minimum width: CLK-pin load; only GCLK's falling edge depends on it)
XP2C Y CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N2X: Y evaluate series device, gate X (next to Y)
XN2X Y X y1 VGND sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
* N2C: Y evaluate series device, gate CLK (next to VGND)
XN2C y1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* Y keeper: weak, gate GCLK; holds Y through the high phase (static with CLK parked high or low)
* KP: Y keeper pull-up, gate GCLK (holds Y high while GCLK is low: the held-cycle guard)
XKP Y GCLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* KN: Y keeper pull-down, gate GCLK, source on y1 so that N2C (CLK) cuts it off as soon as CLK falls
* (holds Y low only while CLK is high; does not fight the precharge)
XKN Y GCLK y1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* output: GCLK = not Y
* GN: GCLK inverter pull-down
XGN GCLK Y VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* GP: GCLK inverter pull-up (the rising GCLK edge starts the flop's capture window)
XGP GCLK Y VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
.ends chgdet
