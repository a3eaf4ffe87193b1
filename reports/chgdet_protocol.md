# chgdet: the D-versus-Q change detector that gates a CPSFF's clock (protocol)

Schematic `schematics/chgdet.cdl` (18 transistors, 3 on CLK), model `models/chgdet.v`, bench
`sim/run_chgdet.py`. Tests: `tests/run_xor_circuit.py` (schematic) and `tests/run_cells.py chgdet`
(layout: DRC, LVS, and the same benches on the Magic-extracted netlist with parasitic C). Corners:
tt = 1.80 V 25 C, ss = 1.60 V 100 C. CLK period 4 ns, 50 ps ramps, 2 fF on Q. The flop in every bench
is the CPSFF schematic `schematics/cpsff.cdl`, clocked by GCLK.

## Function and connection

```
.subckt chgdet D QB CLK GCLK VPWR VGND
        D    : the bit's data input (the same net as the flop's D)
        QB   : the flop's QB output
        CLK  : the (ungated) clock
        GCLK : to the flop's CLK pin
```

`EN = (D != Q)` is sampled at the rising edge of CLK and held while CLK is high. `GCLK = CLK and EN`.
In a cycle where D equals Q at the rising edge, GCLK stays low for the whole cycle, whatever D or Q do
afterwards. In a cycle where they differ, GCLK is a copy of CLK delayed by two gates, and the flop
captures D. A held bit therefore sees no clock activity beyond the detector's own three clocked gates.

**What it needs from the flop: QB only.** `D != Q` is computed as `D xnor QB`. QB comes from the
CPSFF's output inverter, a driven node. Q is held only by a weak L = 1.0 keeper and is also the gate of
the self-limiting reset device M8, so the detector must not load Q or couple into it. D and QB each
drive four gates (NAND2 and OAI21 inputs): 3.74 um of gate width on QB, and 3.74 um on D, against
1.96 um on the bare flop's D pin (a gated bit's D-pin load is about 2.9 times the bare flop's).

**The flop's CLK pin is driven by GCLK, and its local CLKDB chain with it.** The CPSFF's capture
window is the overlap of its CLK and CLKDB. Because CLKDB is derived from GCLK inside the flop, a
gated edge produces the same full window as an ungated one. The ungated CLK only reaches the detector.

## Circuit (why it cannot glitch)

1. **Clocked comparator (node X).** `N = NAND(D, QB)`, then `X = not((D + QB) . N) = D xnor QB` as
   an OAI21 whose whole pull-up is in series with a pMOS on CLK (P1C), placed next to X. While CLK
   is low, X is a static XNOR. While CLK is high the pull-up is cut, so **X cannot rise during the
   high phase**. It can only fall (when D or QB move towards equality), and a falling X is harmless
   (point 2). D and QB see gates only.
2. **Clock AND (node Y).** Y is precharged by a pMOS on CLK while CLK is low. At the rising CLK edge,
   Y discharges through nMOS (X, next to Y) in series with nMOS (CLK) only if X = 1. `GCLK = not Y`.
   * Held cycle (X = 0 at the edge): X cannot rise while CLK is high, so the discharge path stays off.
     Y is held high by the weak keeper pMOS (gate GCLK = 0). D or Q moving in the high phase cannot
     reach Y.
   * Pulsing cycle (X = 1 at the edge): Y falls and GCLK rises, and the flop captures. Q then equals D,
     so X falls, which switches the discharge path off. Y stays low through the weak keeper nMOS
     (gate GCLK = 1). Its source is on the node between the X and CLK nMOS, so the keeper works only
     while CLK is high and never fights the precharge. GCLK falls only when CLK falls.
   * When CLK falls, X's pull-up reopens, but the CLK nMOS of the clock AND is already off. An X that
     rises now cannot discharge Y, whose precharge is on.
3. **Stack order.** P1C sits next to X, so the OAI pull-up nodes (x1, x2), which may be charged while
   CLK is high, stay behind an off device and cannot charge-share onto X. The X nMOS sits next to Y,
   so the node above the CLK nMOS cannot charge-share onto Y. In the D/QB series stacks, D (the input
   that moves before an edge) is the device nearer the output.

This is a single-phase (TSPC-like) clock gate. It needs no CLK inverter and puts 3 devices on CLK:
P1C 0.84, P2C 0.42, N2C 0.84 um. The kit's latch-based `sky130_fd_sc_hd__dlclkp_1` puts 4 devices on CLK.

**Why this form (layout fix).** The first version computed `EQL = D xor QB` as NOR2 + AOI21, then
`X = not EQL` in a separate p-latch. Its layout was DRC/LVS clean, but extracted it broke the declared
window at ss: a D fall with Q = 1 went through three stages (two of them series-pMOS rises, through
nets of 2-4 fF of wire), and D moves 275-325 ps before the edge gave no pulse or a runt
(GCLK max 0.515 V) where the flop had to capture. Here that transition is one stage (X rises through
P1C, OP2, OP1); every other transition is at most NAND + OAI. The placement model now has three
floorplan blocks (NAND | clocked OAI | clock AND, keepers and inverter) with X, N and Y weighed like
clock nets (`crates/cells/src/lib.rs`).

## Timing (relative to the 50 % point of the rising CLK edge)

Measured with `run_chgdet.py sweep` (25 ps steps over the whole period, see Evidence).

| quantity | schematic tt | schematic ss | extracted tt | extracted ss |
|---|---|---|---|---|
| CLK -> GCLK rise (enabled cycle) | 73-75 ps | 102-106 ps | 102-105 ps | 142-181 ps |
| CLK fall -> GCLK fall | 181-191 ps | 269-286 ps | 278-299 ps | 429-463 ps |
| D moves that break the strict rule | -75 .. +225 ps | -100 .. +325 ps | -150 .. +250 ps | -200 .. +400 ps |
| **declared setup / hold of D (detector + CPSFF)** | **250 / 500 ps** | **250 / 500 ps** | **250 / 500 ps** | **250 / 500 ps** |

Extracted at ss the strict rule held for every D move 225 ps or more before the edge and 425 ps or more
after it: at the sweep's 25 ps resolution, 25-50 ps of setup margin and 75-100 ps of hold margin to the
declared window.

* **Setup** comes from the detector: D -> X must settle before CLK rises, because after that X's
  pull-up is cut. **Hold** comes from the flop. GCLK rises 100-180 ps after CLK, and the CPSFF keeps
  sampling D for its CLK/CLKDB overlap after that, so D must stay put until the overlap closes. D hold
  relative to the ungated CLK is therefore the flop's hold plus the CLK -> GCLK delay.
* **Q must settle before the next setup window.** Q changes after GCLK rises, and the detector reads
  the new QB during the low phase. So the requirement is CLK -> GCLK + CLK -> Q + 250 ps < period.
  At 4 ns it holds in every pulsing cycle of the sweeps. For a shorter period, measure it again.
* **High phase** must cover the flop's capture window: GCLK delay plus the CPSFF overlap. **Low
  phase** must let Y precharge (GCLK falls up to 463 ps after CLK falls, extracted at ss) and X settle.
  Only 2 ns / 2 ns phases have been simulated; the minimum phase widths are not characterised.
* **Inside the setup/hold window** (allowed by no protocol, as for any flop), either outcome may occur,
  and a runt is possible. In the extracted 25 ps sweep at ss, one of the 62 window edges gave a runt:
  D fell 50 ps before the edge with Q = 0 (the enable turning off), GCLK reached 0.448 V and the
  flop kept Q = 0. Every other window edge, and all 62 at tt, gave either no pulse or a full one.

## Evidence

* **Sweep** (`run_chgdet.py sweep`, tt and ss). For every phase of the 4 ns period in 25 ps steps
  (160 phases), D toggles at that phase in a cycle whose edge saw D == Q, then again in the next
  (pulsing) cycle, then is held for a cycle (1,920 ns per corner, flop in the loop). Outside the declared
  window there are 422 edges per corner. A held cycle must keep GCLK below 0.1 VDD and Q unchanged; a
  pulsing cycle must take GCLK above 0.9 VDD for at least 80 % of the CLK high time, and the flop must
  capture.
  * Extracted (`tests/run_cells.py chgdet`): tt 268 pulsing and 154 held edges, ss 262 and 160, no
    failure. The highest GCLK in a held cycle was 20 mV at tt and 26 mV at ss.
  * Schematic (`sim/run_chgdet.py sweep --tsu 250 --th 500` on `schematics/chgdet.cdl`, the run of
    `tests/run_xor_circuit.py`): tt 269 and 153, ss 265 and 157, no failure; highest GCLK
    in a held cycle 22 mV at tt and at ss. All 62 window edges per corner were clean.
* **Random** (`run_chgdet.py random`, 48 cycles, D also moving in the high and the low phase) against
  the Verilog models `models/chgdet.v` + `models/cpsff.v`: Q and the GCLK pulse of every cycle match
  at tt and ss, on the schematic and on the extracted netlist. The schematic also passes with a
  Magic-style port order (VPB/VNB added, ports reordered).
* **Planted fault** (`tests/run_xor_circuit.py`): a detector without the enable latch (P1C's gate tied
  to VGND, so `GCLK = CLK and (D != Q)` is combinational) must fail both the sweep and the random run.

## Cost and benefit (information, extracted detector)

CLK-pin capacitance is the charge drawn from the CLK source over a rising edge divided by VDD. The
extracted detector's is 4.8-5.2 fF (tt and ss; 2.2-2.4 fF in the schematic, the rest is the CLK spine
and wiring). The previous (failing) cell measured 4.0-4.3 fF: the new circuit (P1C and N2C 0.84 um, against
0.42 and 0.55, to buy the setup and hold margin) with its layout costs about 0.9 fF more.

Energy per cycle is supply energy plus the CLK source's integral of v times i, over 8 cycles, with the
CPSFF schematic as the flop. "Clocked directly" is the same bench with GCLK wired to CLK. A capacitive
clock load integrates to zero over a cycle, so add C(CLK) x VDD^2 for the clock driver in both cases
(about 16 fJ for the detector at tt).

| 4 ns, extracted detector | tt: CPSFF clocked directly | tt: CPSFF + chgdet | ss: directly | ss: + chgdet |
|---|---|---|---|---|
| held bit, D quiet | 36.1 fJ | 0.52 fJ | 28.4 fJ | 0.48 fJ |
| capture every cycle (D toggles 1 ns before each edge) | 87.8 fJ | 221.9 fJ | 68.0 fJ | 175.3 fJ |

So a quiet held bit saves about 36 fJ per cycle at tt, and a capture costs about 134 fJ more. With this
stimulus, and before counting the clock driver, the detector pays off when fewer than about 21 % of
the cycles change the bit.

## Notes for the slice (issue 7)

* This protocol, and every simulation above, uses the CPSFF with its own CLKDB chain driven by
  GCLK. If the slice shares one CLKDB generator and gates only the flop's CLK, the capture window
  becomes GCLK and the shared CLKDB; it is shorter by the CLK -> GCLK delay (up to 181 ps extracted at
  ss). That configuration has to be simulated on its own.
* D hold relative to the slice clock includes the detector delay (declared 500 ps).
* The detector has no sleep input. In the sleep/SVL variants the detector needs the same virtual
  ground, or its N/X/Y nodes must be shown to stay valid.
