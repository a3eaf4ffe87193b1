* slicegen: the register slice's shared CLKDB generator (issue 7), hand-written.  CLK -> c1 -> c2 -> CLKDB,
* three inverting stages as in the CPSFF's local chain (CIRCUITS.md), with two changes for the slice:
*   - the delay is longer: a gated bit's flop sees GCLK, which rises one detector delay after CLK, so the
*     window GCLK high and CLKDB high is the chain delay MINUS the detector delay; stage 2 has long L
*     (0.5 um: with 0.8 um the extracted slice's CLKDB fell 1401 ps after CLK at ss, after the bench moves
*     D at 1200 ps, and the flops recaptured; 0.5 um: 892 ps at ss, 606 ps at tt, tests/run_slice.py);
*   - the last stage drives the M6 gates of all 8 bits (8 x 1.9 um) and the clkb spine.
* The falling CLK edge opens no window as long as CLKDB rises after GCLK falls (chain delay on the
* falling edge longer than the detector's CLK-fall -> GCLK-fall delay): checked in tests/run_slice.py.
* Clocked (gate on CLK or CLKDB): MI1N, MI1P = 2 on the CLK pin (CLKDB drives only the bits' M6).
* W/L in um; pFET bulk VPWR, nFET bulk VGND.  Transistors: 8.
.subckt slicegen CLK CLKDB VPWR VGND
* MI1N: stage 1 pull-down, gate CLK (minimum size: CLK-pin load)
XMI1N c1 CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* MI1P: stage 1 pull-up, gate CLK (minimum size: CLK-pin load)
XMI1P c1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* MI2N: stage 2 pull-down (long L sets the window)
XMI2N c2 c1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
* MI2P: stage 2 pull-up (long L sets the window)
XMI2P c2 c1 VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
* MI3Na: stage 3 pull-down, finger a of 2, drives CLKDB of 8 bits
XMI3Na CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* MI3Nb: stage 3 pull-down, finger b of 2
XMI3Nb CLKDB c2 VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* MI3Pa: stage 3 pull-up, finger a of 2
XMI3Pa CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
* MI3Pb: stage 3 pull-up, finger b of 2
XMI3Pb CLKDB c2 VPWR VPWR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
.ends slicegen
