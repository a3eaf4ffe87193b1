* mt_cpsff_hdr: header variant of mt_cpsff.  Every pFET source that went to VPWR (M1, M2, MIDP, MQP, MKP,
* MI1P..MI3P) moves to the virtual supply VPWRV, fed by the sleep header MH (pfet_01v8_hvt, gate SB).
* The layout template needs all pMOS of a cell in one flavour, so EVERY pMOS here is pfet_01v8_hvt (core and
* header); nMOS stay nfet_01v8.  Pin S keeps the mt_cpsff polarity (S 1 active, S 0 sleep) through a small
* inverter MSIN/MSIP on the real supplies.  The state is NOT retained in sleep.
* Header sizing, measured (W 1.645 um, off: Vds = VDD; on: Vgs = VDD, Vds = 0.1): pfet_01v8_hvt L 0.15 off
* 3.1 pA (tt) / 2.4 pA (ss 100 C), already at the junction floor of about 1.6 to 2 pA, against 338 pA / 1.85 nA
* for pfet_01v8; on 38 / 28 uA.  A longer L buys no leakage (L 0.25: 1.9 pA, on 26 uA), so L = 0.15 and
* W = 2 x 1.645 um (the pMOS row maximum, two fingers) for on-current.
* Re-sized for hvt pMOS (the cpsff sizes fail at ss, 1.60 V 100 C): with hvt, the output inverter MQ trips at
* Q of about 0.79 V at ss (0.88 V with pfet_01v8) whatever its ratio, so the self-limiting reset (M8, gate Q) left Q
* hanging near the trip point (metastable for about 1 ns, seen as a glitch).  Fixes, each simulated: M4 and M8
* doubled (2 x 1.9 um) to pull Q well below the trip point, keeper pull-up MKP weaker (L 2.0) so it fights less,
* M2 doubled (2 x 1.26 um) and MQP 2 x 1.26 um for the weaker hvt pull-ups.  Alternatives that still failed at ss:
* MQP 2 x 1.645, MQN L 0.3, MKN L 0.15 (set then fails), single M4/M8 with MKP L 2.0.
* LEAKAGE (sim/sleep.py): the all-hvt core's ACTIVE leakage is already near the junction floor (0.025 to 0.037 nA
* at tt and ss), so sleep (0.017 to 0.034 nA: pMOS junctions to the VPWR-biased n-well, the S inverter, the header)
* is below it at tt but NOT at ss.  See mt_cpsff_hdrs.cdl for a standard-Vt header that meets that requirement.
* Counting rule (CIRCUITS.md): gate on CLK or CLKDB.  Clocked: MI1N, MI1P, M5, M6 = 4.  Transistors: 28.
* W/L in um; pFET bulk VPWR, nFET bulk VGND.
.subckt mt_cpsff_hdr D CLK S Q QB VPWR VGND
* set stage: pseudo-nMOS node X
* M1: always-on weak load, keeps X charged so X never floats (hvt at L 0.35: the ss hvt model fails its
* BSIM4 parameter check at W 0.42 for L 0.45 to 0.6, so not the L 0.5 of cpsff)
XM1 X VGND VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35
* M2a: pulls Q up when X is discharged (captures D 1), finger a of 2 (hvt is weaker: 2 x 1.26 um)
XM2a Q X VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
* M2b: Q pull-up, finger b of 2
XM2b Q X VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
* M7: data device of the set path (D)
XM7 X D n1 VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* M3: conditional set device, gate QB: off once Q=1
XM3 n1 QB Z VGND sky130_fd_pr__nfet_01v8 W=0.7 L=0.15
* reset stage on Q
* M4a: reset device, gate DB (D inverted, the paper's Y): pulls Q down when D=0, finger a of 2
XM4a Q DB n2 VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M4b: reset device, finger b of 2
XM4b Q DB n2 VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M8a: conditional reset device, gate Q: conducts only while Q is high (self-limiting), finger a of 2
XM8a n2 Q Z VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* M8b: conditional reset device, finger b of 2
XM8b n2 Q Z VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* shared clocked pair (implicit pulse CLK=1 and CLKDB=1)
* M5: clocked pair, upper device, gate CLK (minimum width: CLK-pin load)
XM5 Z CLK n3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* M6: clocked pair, lower device, gate CLKDB (wide: sets the pair current without loading CLK)
XM6 n3 CLKDB VGND VGND sky130_fd_pr__nfet_01v8 W=1.9 L=0.15
* local D inverter
* MIDN: D inverter pull-down (DB)
XMIDN DB D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MIDP: D inverter pull-up (DB)
XMIDP DB D VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
* output latch
* MQN: output inverter Q->QB pull-down (weak: high trip point)
XMQN QB Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MQP: output inverter Q->QB pull-up (strong: QB rises early while Q is being discharged);
* MQPa: output inverter pull-up, finger a of 2 (2 x 1.26 um hvt)
XMQPa QB Q VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
* MQPb: output inverter pull-up, finger b of 2
XMQPb QB Q VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15
* MKN: weak keeper QB->Q pull-down
XMKN Q QB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
* MKP: weak keeper QB->Q pull-up
XMKP Q QB VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2.0
* local CLKDB generator: 3 inverting stages CLK->c1->c2->CLKDB
* MI1N: chain stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: chain stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* MI2N: chain stage 2 pull-down (long L widens the window)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI2P: chain stage 2 pull-up (long L widens the window)
XMI2P c2 c1 VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35
* MI3N: chain stage 3 pull-down, drives CLKDB (M6 gate)
XMI3N CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
* MI3P: chain stage 3 pull-up, drives CLKDB
XMI3P CLKDB c2 VPWRV VPWR sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.35
* sleep header MH: VPWR to the virtual supply VPWRV, gate SB (low while S is 1, active); two fingers
* MHa: sleep header finger a (pfet_01v8_hvt)
XMHa VPWRV SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.645 L=0.15
* MHb: sleep header finger b
XMHb VPWRV SB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.645 L=0.15
* sleep-pin inverter on the real supplies (S 1 active, as in mt_cpsff): SB = not S
* MSIN: sleep inverter pull-down (L 0.25 cuts its off-current while S is 0)
XMSIN SB S VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
* MSIP: sleep inverter pull-up
XMSIP SB S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends mt_cpsff_hdr
