* chgdet: D-versus-Q change detector that gates the clock of one CPSFF bit, hand-written.  20 transistors.
* GCLK = CLK and EN, EN = (D differs from Q) sampled at the CLK rising edge and held while CLK is high,
* so a held bit (D equal to Q) sees no clock activity.  Protocol: reports/chgdet_protocol.md.
* From the flop it needs QB only (D xor Q is taken as D xnor QB): QB is driven by the flop's output
* inverter, whereas Q is held by a weak L=1.0 keeper and is the self-limiting reset node; the detector
* must not load or couple into Q.
* Style:
*   comparator, EQL = D xor QB (= D equals Q): static CMOS NOR2 + AOI21 (xor2.cdl topology, NOR pMOS
*     and AOI nMOS widened to shorten the setup time); D and QB see
*     gates only.
*   enable latch and AND: single-phase (TSPC-like) clocked stages, no CLK inverter, 3 devices on CLK
*     (a static latch + NAND2 clock gate such as sky130_fd_sc_hd__dlclkp_1 puts 4 devices on CLK).
*     stage 1 (node X, a p-latch): X = not EQL while CLK is low; while CLK is high its pull-up is cut,
*       so X can only fall (to 0, harmless) and can never rise during the high phase.
*     stage 2 (node Y, precharged by CLK low): Y discharges at the CLK rise only if X is 1; once
*       discharged it stays low (keeper on GCLK) until CLK falls even when X falls after Q updates;
*       if not discharged it stays high (keeper) whatever D and Q do while CLK is high.
*     GCLK = not Y: a static inverter, full swing.
*   Stack order: the CLK pMOS sits next to X (the EQL pMOS node that charges while CLK is high stays
*   behind it), and the X nMOS sits next to Y (the CLK nMOS node is behind it), so no internal node
*   can charge-share onto X or Y during the high phase (and the CLK pin sees less Miller load).
* W/L in um; pMOS bulk VPWR, nMOS bulk VGND; one flavour each (nfet_01v8, pfet_01v8).
* Clocked (gate on CLK): XP1C, XP2C, XN2C = 3.
.subckt chgdet D QB CLK GCLK VPWR VGND
* comparator stage a: M = NOR(D,QB)
* MN1: NOR pull-down, gate D
XMN1 M D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MN2: NOR pull-down, gate QB
XMN2 M QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MP1: NOR series pull-up, gate D (next to VPWR)
XMP1 m1 D VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* MP2: NOR series pull-up, gate QB (next to M)
XMP2 M QB m1 VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* comparator stage b: EQL = AOI21(D.QB, M) = D xor QB, 1 when D equals Q
* EN1: EQL pull-down through D and QB in series, gate D (next to VGND)
XEN1 e1 D VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* EN2: EQL pull-down through D and QB in series, gate QB (next to EQL)
XEN2 EQL QB e1 VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* EN3: EQL pull-down when D and QB are both 0, gate M
XEN3 EQL M VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* EP1: EQL pull-up branch, gate D (parallel with EP2, to node e2)
XEP1 e2 D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* EP2: EQL pull-up branch, gate QB (parallel with EP1, to node e2)
XEP2 e2 QB VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* EP3: EQL pull-up series device, gate M (next to EQL)
XEP3 EQL M e2 VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* stage 1: enable p-latch, X = not EQL while CLK is low, X cannot rise while CLK is high
* P1E: X pull-up series device, gate EQL (next to VPWR)
XP1E x1 EQL VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* P1C: X pull-up series device, gate CLK (next to X): cuts the pull-up while CLK is high (minimum width: CLK-pin load)
XP1C X CLK x1 VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N1E: X pull-down, gate EQL (unclocked: X may only fall while CLK is high)
XN1E X EQL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* stage 2: clock AND, Y precharged while CLK is low, discharged at the CLK rise when X is 1
* P2C: Y precharge, gate CLK (minimum width: CLK-pin load; only GCLK's falling edge depends on it)
XP2C Y CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N2X: Y evaluate series device, gate X (next to Y)
XN2X Y X y1 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N2C: Y evaluate series device, gate CLK (next to VGND; narrow: CLK-pin load against GCLK delay)
XN2C y1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
* Y keeper: weak, gate GCLK; holds Y through the high phase (static with CLK parked high or low)
* KP: Y keeper pull-up, gate GCLK (holds Y high while GCLK is low: the held-cycle guard)
XKP Y GCLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* KN: Y keeper pull-down, gate GCLK, source on y1 so that N2C (CLK) cuts it off as soon as CLK falls
* (holds Y low only while CLK is high; does not fight the precharge: 40 percent faster GCLK fall, less crowbar)
XKN Y GCLK y1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* output: GCLK = not Y
* GN: GCLK inverter pull-down
XGN GCLK Y VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* GP: GCLK inverter pull-up (the rising GCLK edge starts the flop's capture window)
XGP GCLK Y VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
.ends chgdet
