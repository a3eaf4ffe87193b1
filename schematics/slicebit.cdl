* slicebit: one bit of the register slice (issue 7), hand-written from the cell schematics: the change
* detector of schematics/chgdet.cdl gates the clock of the chain-less CPSFF core cpsff_sh
* (schematics/pulsegen.cdl), whose CLKDB comes from the slice's shared generator (schematics/slicegen.cdl).
* The flop's capture window is GCLK high and CLKDB high: GCLK rises one detector delay after CLK, and the
* shared CLKDB falls one generator delay after CLK, so the generator delay is chosen longer than the
* detector delay plus the flop's minimum window (reports/slice8.md).
* Clocked per bit (gate on CLK, GCLK or CLKDB): detector P1C, P2C, N2C (CLK), flop M5 (GCLK), M6 (CLKDB) = 5;
* on the slice's CLK spine only the detector's 3.  Transistors: 35.
.include chgdet.cdl
.include pulsegen.cdl
.subckt slicebit D Q QB CLK CLKDB VPWR VGND
* cd: change detector, GCLK = CLK and (D differs from Q at the CLK rise)
Xcd D QB CLK GCLK VPWR VGND chgdet
* ff: chain-less CPSFF core, M5 on GCLK, M6 on the shared CLKDB
Xff D GCLK CLKDB Q QB VPWR VGND cpsff_sh
.ends slicebit
