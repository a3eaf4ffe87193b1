* mt_cpsff_hdr: header variant of mt_cpsff.  The CPSFF of schematics/cpsff.cdl (same devices and sizes but MQN 0.84 um, core pMOS
* pfet_01v8) with every pFET source that went to VPWR (M1, M2, MIDP, MQP, MKP, MI1P..MI3P) moved to the virtual
* supply VPWRV, fed by the sleep header MH, a pfet_01v8_hvt (high-Vt switch over a standard-Vt core: the MTCMOS
* form).  Pin S keeps the mt_cpsff polarity (S 1 active, S 0 sleep) through the inverter MSIN/MSIP on the real
* supplies.  The state is NOT retained in sleep.
* Header sizing, measured (W 1.645 um, off: Vds = VDD; on: Vgs = VDD, Vds = 0.1): pfet_01v8_hvt L 0.15 off
* 3.1 pA (tt) / 2.4 pA (ss 100 C), already at the junction floor of about 1.6 to 2 pA, against 338 pA / 1.85 nA
* for pfet_01v8; on 38 / 28 uA.  A longer L buys no leakage (L 0.25: 1.9 pA, on 26 uA), so L = 0.15 and
* W = 2 x 1.645 um (the pMOS row maximum, two fingers) for on-current.
* Why the core is NOT hvt.  An earlier form made every pMOS hvt (the template then drew one flavour per row) and
* failed sleep < active at ss.  Measured (ss, op of the schematic): that all-hvt core leaked only 0.025 to
* 0.039 nA awake; asleep the header passed 0.5 pA, yet VPWR still delivered 0.017 to 0.037 nA: about 7.5 pA
* through the S inverter (its nMOS off with SB high) and about 16 pA of junction/GIDL current from the
* VPWR-biased n-well into the pMOS diffusions once VPWRV drops (0.65 to 1.06 V).  No header can cut that floor,
* so an all-hvt core cannot have sleep below active.  With the standard core and the hvt header the figures are
* 0.017 to 0.032 nA asleep against 0.32 to 4.2 nA awake (sim/sleep.py, tt and ss).  The template draws hvtp
* as islands over the header fingers only (crates/cells: mixed flavours in a row).
* Counting rule (CIRCUITS.md): gate on CLK or CLKDB.  Clocked: MI1N, MI1P, M5, M6 = 4.  Transistors: 31 (with
* cpsff.cdl's output stage, its pull-ups on VPWRV).
* W/L in um; pFET bulk VPWR, nFET bulk VGND.
.subckt mt_cpsff_hdr D CLK S Q QB VPWR VGND
* set stage: pseudo-nMOS node X
* M1: always-on weak load, keeps X charged so X never floats
XM1 X VGND VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
* M2: pulls QL up when X is discharged (captures D=1)
XM2 QL X VPWRV VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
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
XM6 n3 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* output latch
* MQN: output inverter QL->QBL pull-down (weak: high trip point).  0.84 um, not cpsff's 0.42: after a wake-up from a long
* sleep the extracted header cell with 0.42 sat at QL 0.93 V / QBL 0.69 V (tt, the latch's balance point) until the first
* edge, which then captured 0 instead of D = 1; with 0.84 QL/QBL reach a rail before the first edge (2 ns after the wake)
* at tt and ss, CLK->QL within 1 % (a stronger keeper MKN cost +40 % (W 0.84) to +100 % (L 0.3) on the rise).
XMQN QBL QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* MQP: output inverter QL->QBL pull-up (strong: QBL rises early while QL is being discharged);
* 1.68 um drawn as two 0.84 um fingers (the template's pMOS row holds 1.645 um per finger)
XMQPa QBL QL VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MQPb: output inverter pull-up, finger b of 2
XMQPb QBL QL VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* MKN: weak keeper QBL->QL pull-down
XMKN QL QBL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QBL->QL pull-up
XMKP QL QBL VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the window)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the window)
XMI2P c2 c1 VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB (M6 gate)
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
* sleep header MH: VPWR to the virtual supply VPWRV, gate SB (low while S is 1, active); two fingers
* MHa: sleep header finger a (pfet_01v8_hvt, the only hvt devices of the cell)
XMHa VPWRV SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.645 L=0.15
* MHb: sleep header finger b
XMHb VPWRV SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.645 L=0.15
* sleep-pin inverter on the real supplies (S 1 active, as in mt_cpsff): SB = not S
* MSIN: sleep inverter pull-down (L 0.25 cuts its off-current while S is 0)
XMSIN SB S VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
* MSIP: sleep inverter pull-up (L 0.25 cuts its off-current while S is 1)
XMSIP SB S VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.25
* output stage: static inverters drive the pins from the latch node QL, so a pin's load never reaches the
* self-limiting node (schematics/cpsff.cdl says why and how it was sized); QL carries MOY's gate only
* MOYN: QL inverter pull-down, weak: a high trip point answers QL's slow fall early
XMOYN QLN QL VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOYP: QL inverter pull-up, strong
XMOYP QLN QL VPWRV VPWR sky130_fd_pr__pfet_01v8 W=1.6 L=0.15
* MOQN: Q driver pull-down, gate QLN (Q = QL)
XMOQN Q QLN VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* MOQP: Q driver pull-up, gate QLN
XMOQP Q QLN VPWRV VPWR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
* MOBN: QB driver pull-down, gate Q (QB = not Q)
XMOBN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MOBP: QB driver pull-up, gate Q
XMOBP QB Q VPWRV VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends mt_cpsff_hdr
