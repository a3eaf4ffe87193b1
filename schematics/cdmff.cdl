* cdmff: conditional data mapping flip-flop (Teh et al., TVLSI 2006), hand-written from ../shared/CIRCUITS.md s2
* Rising-edge pulsed flop: implicit window CLK high and CLKDB high after the rising edge. X precharged by a
* clocked pFET. Stack order per CIRCUITS.md: the CLKDB device sits next to X and Q (isolates them outside the
* window); data and mapping devices at the bottom.
* Departure from the published CDMFF: X is NOT left floating while CLK is high. A weak always-on keeper PKL (W 0.42 /
* L 1.0, gate VGND, as CPSFF's M1) holds X high; the set stack overrides it when it discharges X in the window.
* Without a keeper (measured, extracted): at ff (1.95 V, -40 C) with CLK held high and Q = 0, X leaked down, P2
* turned on against the weak keeper MKN and the cell drew 48 uW rising to 53 uW (a crowbar; the schematic alone:
* 53.3 uW); and in cdmff_sh at ss, X shared its charge with the set stack's nodes when the window opened (a2 2.8 fF
* against X 4.9 fF), so P2 conducted weakly and Q sat at 33-40 mV for the whole CLK-high phase.  From 2026-12-16
* to 2026-12-17 the keeper was gated by Q (PKQ in series, on only while Q = 0); on the layout with the output stage
* (X 3.6 fF against a1 + a2 2.9 fF) X then fell to 0.9 V by charge sharing when the window opened with Q = 1 and
* D = 0, P2 fought the reset, QL stopped at 0.8 V as the window closed and a 0 was not captured at ss and fs (40
* random cycles); with the keeper always on the same extracted netlist passed at tt, ss, ff, sf and fs.  It draws
* no static current: X is pulled down only through the set stack, which is open outside the window (N4, gate
* CLKDB) and while CLK is low (N3); the clocked count is unchanged.
* Counting rule (CIRCUITS.md): a transistor is clocked when its gate is on CLK or on CLKDB; the inner chain
* nets c1, c2 are not clock nets.  Clocked here: MI1N, MI1P, P1, N3, N4, N7, N8 = 7.  Transistors: 30
* (6 in the output stage: static inverters drive Q and QB from the latch node QL, as in schematics/cpsff.cdl,
* whose header says why; CDMFF's QL had the same slow fall: 0.7-1.05 ns 20-80 % at tt).
* Sizing for low CLK-pin load: every CLK-gated device (MI1N, MI1P, P1, N3) is minimum size (0.42/0.15 um), and N7
* 0.84 um (see N7).
* The CLKDB-gated N4, N8 load only the local chain; at 1.0 um the ss overlap margin (sim/margin.py, ideal CLKDB on
* cdmff_sh) is 1.45 x with the X keeper (min 184 ps, own 266 ps; 1.48 x before it), close to cpsff's 1.55; without the
* keeper 1.5 um gave 1.67 x, 0.84 um 1.40 x.
* C(CLK) 2.67 fF tt (sim/run_func.py), against 1.5 fF for cpsff: 5 minimum devices on CLK instead of 3.
* W/L in um; pFET bulk VPWR, nFET bulk VGND.
.subckt cdmff D CLK Q QB VPWR VGND
* set stage (node X, precharged while CLK is low, kept while QL = 0)
* P1: precharges X while CLK is low (clocked, gate CLK, minimum width)
XP1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N4: set stack, clocked device next to X, gate CLKDB (isolates X outside the window)
XN4 X CLKDB a1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N3: set stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN3 a1 CLK a2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N1: set stack, data device, gate D
XN1 a2 D a3 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N2: set stack, mapping device, gate QBL (conducts only while QL is 0)
XN2 a3 QBL VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* X keeper (see the header).  Schematic sweep of the Q-gated forms before (sim/run_func.py --glitch seed 21,
* sim/margin.py; ss CLK->Q rise / min overlap; no keeper 166 ps / 178.7 ps): one Q-gated device of L 1.0 put 3.7 fF
* of gate on Q and gave 218 ps / 194.3 ps, L 0.5 212 / 187.5, L 0.2 241 / 184.6; the series pair with the long device
* on VPWR gave 202 / 183.6 (L 1.0), 204 / 183.6 (L 0.5), 209 / 182.6 (L 2.0).  Leakage at ff with CLK = 1, Q = 0
* (schematic): 53.3 uW without a keeper, 0.18 nW with the pair.
* PKL: keeper load, always on (gate VGND), long L = weak: the set stack overrides it when it discharges X
XPKL X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* P2: QL pull-up, gate X (captures D 1)
XP2 QL X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* reset stage on QL
* N8: reset stack, clocked device next to QL, gate CLKDB
XN8 QL CLKDB b1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N7: reset stack, clocked device, gate CLK.  0.84 um, not the minimum 0.42 (as CPSFF's M5): on the layout with the
* output stage the extracted cell did not capture a 0 with a 0.65 ns CLK slew (20-80 %) at tt (QL stopped at 0.90 V as
* the window closed) and left QL at 0.35-0.80 V at ss (2 fF on Q and QB); with 0.84 um QL reaches 0.00 V (tt) and
* 0.05-0.07 V (ss) at every slew of the tables, for about 0.6 fF more CLK load.  A wider window (MI2/MI3 L 0.5) also
* captured, but left QL at 0.34 V at ss with the 0.65 ns slew and lengthens the hold time.
XN7 b1 CLK b2 VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* N5: reset stack, data device, gate DB (D inverted)
XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* N6: reset stack, mapping device, gate QL (conducts only while QL is 1)
XN6 b3 QL VGND VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter QL->QBL pull-down (weak: high trip point)
XMQN QBL QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQPa: output inverter QL->QBL pull-up, finger a of 2 (strong: QBL rises early while QL is discharged)
XMQPa QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter QL->QBL pull-up, finger b of 2
XMQPb QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QBL->QL pull-down
XMKN QL QBL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QBL->QL pull-up
XMKP QL QBL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the window)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the window)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB (gates of N4, N8)
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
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
.ends cdmff

* cdmff_sh: the cdmff core above WITHOUT its delay chain, for a slice sharing schematics/pulsegen.cdl (CLKDB is a port).
* Same devices and sizes as cdmff minus MI1..MI3 (with the X keeper PKL), but N7 0.42 um: with the pulsegen's CLKDB
* it captures at every slew of its tables at tt and ss (sim/characterize.py).  Clocked (gate on CLK or CLKDB): P1, N3, N4,
* N7, N8 = 5.  Transistors: 24 (with the output stage).
.subckt cdmff_sh D CLK CLKDB Q QB VPWR VGND
* set stage (node X, precharged while CLK is low, kept while QL = 0)
* P1: precharges X while CLK is low (clocked, gate CLK, minimum width)
XP1 X CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N4: set stack, clocked device next to X, gate CLKDB (isolates X outside the window)
XN4 X CLKDB a1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N3: set stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN3 a1 CLK a2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N1: set stack, data device, gate D
XN1 a2 D a3 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N2: set stack, mapping device, gate QBL (conducts only while QL is 0)
XN2 a3 QBL VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* X keeper: as in cdmff above (why there)
* PKL: keeper load, always on (gate VGND), long L = weak: the set stack overrides it when it discharges X
XPKL X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* P2: QL pull-up, gate X (captures D 1)
XP2 QL X VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* reset stage on QL
* N8: reset stack, clocked device next to QL, gate CLKDB
XN8 QL CLKDB b1 VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* N7: reset stack, clocked device, gate CLK (minimum width: CLK-pin load)
XN7 b1 CLK b2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* N5: reset stack, data device, gate DB (D inverted)
XN5 b2 DB b3 VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* N6: reset stack, mapping device, gate QL (conducts only while QL is 1)
XN6 b3 QL VGND VGND sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter QL->QBL pull-down (weak: high trip point)
XMQN QBL QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQPa: output inverter QL->QBL pull-up, finger a of 2 (strong: QBL rises early while QL is discharged)
XMQPa QBL QL VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter QL->QBL pull-up, finger b of 2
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
.ends cdmff_sh
