# XOR family and change detector: why each circuit style

Cells: `orslice_xor2`, `orslice_xnor2`, `orslice_xor3`, `orslice_eq4`, `orslice_chgdet` (schematics in
`schematics/`, each with its own style notes). Three styles were considered for every stage:

| style | what it gives | what it costs here |
|---|---|---|
| static CMOS (complementary pull-up / pull-down) | restored, full-swing output; every input drives gates only; no static current | more devices per function (an XOR2 is 10) |
| transmission gate (nMOS + pMOS in parallel) | full swing through the gate; a 2:1 mux in 4 devices | not restoring; the data input conducts to the output, so the driver sees the load and its diffusion |
| pass transistor (one nMOS or pMOS) | fewest devices | a 1 passes only to VDD - Vtn (a 0 through a pMOS to Vtp): not full swing, and the next gate then draws static current; not restoring |

The rule used: **a pin of the cell never feeds a source/drain**. The inputs of this family come from flop
outputs (the CPSFF's Q is held only by a weak L = 1.0 keeper) and from the pins of a pitch-matched slice,
so they must see gates only. Inside a cell, a transmission gate is acceptable where its data inputs are
restored internal nodes. Pass transistors are not used: the issue requires full swing and none of these
cells states a reduced swing.

## Per cell

* **xor2, xnor2: static CMOS**, NOR2 + AOI21 (xor2) and NAND2 + OAI21 (xnor2), 10 transistors, no input
  inverters, stacks of 2. This is the kit's own topology (`sky130_fd_sc_hd__xor2_1`, `__xnor2_1`), so the
  kit comparison is like for like. A 6-device TG XOR or a 4-device pass XOR would conduct A/B charge to the
  output and load the flop's keeper node with diffusion.
* **xor3: static CMOS first stage, TG mux second stage** (18 transistors). P = A xor B is the static XOR2,
  so A and B see gates only. X = C ? not P : P is a transmission-gate 2:1 mux whose data inputs are P (an
  AOI21 output) and PB (an inverter output), both restored internal nodes. C drives gates only. The
  TG gives full swing, because nMOS and pMOS are in parallel, and puts the late cascade input C one TG
  away from X. A second static XOR2 would cost 20 transistors and two gate delays from C. The price is
  that X is driven through one TG, so its drive is that of the P/PB gate plus the TG resistance.
* **eq4: static CMOS throughout** (52 transistors). The per-bit XNOR is the xnor2 topology, so all 8
  pins see gates only. The reduction is NAND2, NAND2, NOR2 (stacks of 2). A NOR4 of XOR outputs needs a
  4-high pMOS stack, which is slow at ss. A wired/pseudo-nMOS AND draws static current, and a
  pass-transistor AND chain is neither full swing nor restoring.
* **chgdet: a clocked static CMOS comparator, then a single-phase precharged clock AND with keepers**
  (18 transistors). N = NAND(D, QB), and X = D xnor QB is an OAI21 whose pull-up is in series with one
  pMOS on CLK: a static XNOR while CLK is low that can only fall while CLK is high (the enable latch).
  D and QB see only gates. The clock AND is a TSPC-like precharged stage with keepers, and the output is
  a static inverter, so GCLK is full swing. A TG latch would need CLK and CLKB, i.e. an inverter on CLK
  and more clocked devices. The kit's latch-based `sky130_fd_sc_hd__dlclkp_1` puts 4 devices on CLK,
  this one 3. A first version with a separate NOR2 + AOI21 comparator and p-latch (20 transistors) broke
  its setup window after extraction; see `reports/chgdet_protocol.md`.

## Full-swing evidence (measured; the tests fail otherwise)

`sim/run_comb.py` samples every output 50 ps before the end of every input step, over all input
combinations (plus every single-input toggle for up to 4 inputs), with 2 fF on each output. It fails
unless every sample is above 0.9 VDD for a 1 and below 0.1 VDD for a 0. The "full-swing margin" is the
worst distance of any sample beyond that threshold. 180 mV at tt (1.80 V) and 160 mV at ss (1.60 V) means
the output settled on the rail.

| cell | schematic tt / ss (tests/run_xor_circuit.py; eq4 with --full) | extracted with C, tt / ss (tests/run_cells.py) |
|---|---|---|
| xor2 | 180 / 160 mV (4 combinations) | 180 / 160 mV |
| xnor2 | 180 / 160 mV | 180 / 159 mV |
| xor3 (TG output) | 180 / 160 mV (8 combinations) | 179 / 155 mV |
| eq4 | 180 / 160 mV (256 combinations) | 180 / 160 mV |

So even the TG output of xor3 settles within 1 mV (tt) and 5 mV (ss) of the rail after extraction.
chgdet: GCLK is checked by `sim/run_chgdet.py`. A pulse must exceed 0.9 VDD for at least 80 % of the
CLK high time, and a held cycle must stay below 0.1 VDD.
