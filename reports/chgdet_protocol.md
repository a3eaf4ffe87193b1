# chgdet: the D-versus-Q change detector that gates a CPSFF's clock (protocol)

Schematic `schematics/chgdet.cdl` (20 transistors, 3 on CLK), model `models/chgdet.v`, bench
`sim/run_chgdet.py`, test `tests/run_xor_circuit.py`. All numbers below are pre-layout (schematic, no
parasitics): tt = 1.80 V 25 C, ss = 1.60 V 100 C, CLK period 4 ns, 50 ps ramps, 2 fF on Q.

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
afterwards. In a cycle where they differ, GCLK is a copy of CLK delayed by one gate pair, and the flop
captures D. A held bit therefore sees no clock activity beyond the detector's own three clocked gates.

**What it needs from the flop: QB only.** `D != Q` is computed as `D xor QB == 1` (EQL = D xor QB is
1 when D equals Q). QB comes from the CPSFF's output inverter, a driven node. Q is held only by a weak
L = 1.0 keeper and is also the gate of the self-limiting reset device M8, so the detector must not load Q
or couple into it. The detector puts about 3.2 um of gate width on QB (NOR2 and AOI21 inputs) and the
same on D. A gated bit's D-pin load is therefore about 2.6 times that of the bare flop (1.96 um).

**The flop's CLK pin is driven by GCLK, and its local CLKDB chain with it.** The CPSFF's capture
window is the overlap of its CLK and CLKDB. Because CLKDB is derived from GCLK inside the flop, a
gated edge produces the same full window as an ungated one. The ungated CLK only reaches the detector.

## Circuit (why it cannot glitch)

1. **Comparator** EQL = D xor QB: static CMOS NOR2 + AOI21. It sees gates only, and its output is
   restored.
2. **Enable latch, stage 1 (node X)**: `X = not EQL` while CLK is low. The pull-up is two pMOS in
   series (EQL, then CLK next to X), and the pull-down is one nMOS on EQL. While CLK is high, the
   pull-up is cut, so **X cannot rise during the high phase**. It can only fall (when EQL rises), and
   a falling X is harmless (point 3).
3. **Clock AND, stage 2 (node Y)**: Y is precharged by a pMOS on CLK while CLK is low. At the rising
   CLK edge, Y discharges through nMOS (X, next to Y) in series with nMOS (CLK) only if X = 1.
   `GCLK = not Y`.
   * Held cycle (X = 0 at the edge): X cannot rise while CLK is high, so the discharge path stays off.
     Y is held high by the weak keeper pMOS (gate GCLK = 0). D or Q moving in the high phase cannot
     reach Y.
   * Pulsing cycle (X = 1 at the edge): Y falls and GCLK rises, and the flop captures. Q then equals D,
     so EQL rises and X falls, which switches the discharge path off. Y stays low through the weak
     keeper nMOS (gate GCLK = 1). Its source is on the node between the X and CLK nMOS, so the keeper
     works only while CLK is high and never fights the precharge. GCLK falls only when CLK falls.
   * When CLK falls, stage 1 reopens, but the CLK nMOS of stage 2 is already off. An X that rises
     now cannot discharge Y, whose precharge is on.
4. **Stack order.** The CLK pMOS sits next to X, and the X nMOS sits next to Y. A node that charges
   while CLK is high therefore stays behind an off device and cannot charge-share onto X or Y. In
   simulation this argument is not needed for correctness. The swapped stage-1 order (the EQL pMOS
   next to X) also passes the 25 ps sweep at tt and ss, with no runt. It is 14 ps faster to GCLK but
   has 0.1 fF more CLK-pin load. The order kept is the one with the argument and the lower clock load.
   The swapped order is therefore not a planted fault.

This is a single-phase (TSPC-like) clock gate. It needs no CLK inverter and puts 3 devices on CLK: P1C
0.42, P2C 0.42, N2C 0.55 um. The kit's latch-based `sky130_fd_sc_hd__dlclkp_1` puts 4 devices on CLK.

## Timing (relative to the 50 % point of the rising CLK edge)

| quantity | tt | ss |
|---|---|---|
| CLK -> GCLK rise (enabled cycle) | 100-101 ps | 136-149 ps |
| CLK fall -> GCLK fall | 167-168 ps | 245-263 ps |
| measured: D moves that break the strict rule (25 ps sweep) | -125 .. +275 ps | -150 .. +425 ps |
| **declared setup / hold of D (detector + CPSFF)** | **250 / 500 ps** | **250 / 500 ps** |

* **Setup** comes from the detector: D -> EQL -> X must settle before CLK rises, because after that the
  stage-1 pull-up is cut. **Hold** comes from the flop. GCLK rises about 100-150 ps after CLK, and the
  CPSFF keeps sampling D for its CLK/CLKDB overlap after that, so D must stay put until the overlap
  closes. D hold relative to the ungated CLK is therefore the flop's hold plus the CLK -> GCLK delay.
* **Q must settle before the next setup window.** Q changes after GCLK rises (CLK -> Q of the CPSFF
  plus the GCLK delay). The detector reads the new QB during the low phase. So the requirement is
  CLK -> GCLK + CLK -> Q + 250 ps < period. In every pulsing cycle of the sweep, Q was within 10 % of a rail
  1.27 ns (tt) and 1.80 ns (ss) after the edge. These figures include the charge-sharing dips that
  D moves in the high phase cause. At 4 ns the margin is wide; for a shorter period, measure it again.
* **High phase** must cover the flop's capture window: GCLK delay plus the CPSFF overlap. The
  measured hold of +425 ps at ss reflects it. **Low phase** must let Y precharge (GCLK falls 263 ps
  after CLK at ss) and X settle. Only the 2 ns / 2 ns phases have been simulated; the minimum phase
  widths are not characterised.
* **Inside the setup/hold window** (allowed by no protocol, as for any flop), either outcome may
  occur. In the 25 ps sweeps at tt and ss every such edge still gave a clean GCLK: no pulse, or a full
  one, with no runt. This is an observation, not a guarantee: a D move at exactly the sampling instant
  can leave X intermediate, and then a runt GCLK is possible, as in any latch.
* **Clock slope.** The sweep also passes with 200 ps and 400 ps CLK ramps, at tt and ss, outside the
  same declared window. (This was checked by hand with `--clk-tr`. It is not in the test.) With a
  400 ps ramp at ss the measured hold reaches +500 ps, the edge of the declared window.

## Evidence (tests/run_xor_circuit.py, sim/run_chgdet.py)

* **Sweep** (`run_chgdet.py sweep`, tt and ss). For every phase of the 4 ns period in 25 ps steps
  (160 phases), D toggles at that phase in a cycle whose edge saw D == Q, then again in the next
  (pulsing) cycle, then is held for a cycle (1,920 ns per corner, flop in the loop). Outside the declared
  window there are 422 edges per corner: 268 pulsing and 154 held at tt, 262 and 160 at ss. Result:
  GCLK never exceeds 17 mV (< 0.1 VDD) in a held cycle. It pulses full swing for at least 80 % of the
  CLK high time in every D != Q cycle, and the flop captures. There were 62 edges per corner inside the
  window, all with a clean GCLK.
* **Random** (`run_chgdet.py random`, 48 cycles, D also moving in the high and the low phase) against
  the Verilog models `models/chgdet.v` + `models/cpsff.v`: Q and the GCLK pulse of every cycle match
  at tt and ss. The same holds with a Magic-style port order (VPB/VNB added, ports reordered).
* **Planted fault**: a detector without the enable latch (stage-1 CLK pMOS gate tied on, i.e.
  `GCLK = CLK and (D != Q)` combinational). The sweep fails: GCLK rises to full swing in held cycles when D
  moves during the high phase, and the flop captures mid-cycle. The random run fails against the
  Verilog model at ss.

## Cost and benefit (information, schematic level)

CLK-pin capacitance is the charge drawn from the CLK source over a rising edge divided by VDD. The
detector's is 1.51-1.55 fF (tt). For comparison, the bare CPSFF measures 1.51 fF with
`sim/run_func.py` on `schematics/cpsff.cdl`. A gated bit therefore presents about the same load to the
clock spine as an ungated one. The saving is everything behind the flop's CLK pin in held cycles.

Energy per cycle is measured as supply energy plus the CLK source's integral of v times i. A
capacitive clock load integrates to zero over a cycle, so add C(CLK) x VDD^2 (about 5 fJ at tt) for
the clock driver in both cases.

| tt, 4 ns | CPSFF clocked directly | CPSFF + chgdet |
|---|---|---|
| held bit, D quiet | 35.6 fJ | 0.16 fJ |
| held cycle, D moving 2-3 times per cycle (random stimulus) | 50.6 fJ | 25.7 fJ |
| capture cycle, same stimulus | 94.1 fJ | 178.2 fJ |

At ss (1.6 V) the figures are 28.1 / 0.16, 39.8 / 20.9 and 72.6 / 133.5 fJ. With this stimulus the
detector pays off when fewer than about 23 % of the cycles change the bit. For a quiet held bit it
removes about 35 fJ per cycle.

In a capture cycle the detector itself takes about 55 fJ (tt). Of that, about 22 fJ is the GCLK rise
(the flop's CLK pin and the crowbar of the GCLK inverter), about 13 fJ is the comparator and X after
QB flips, and about 20 fJ is the Y precharge and the GCLK fall. A wider P2C would speed the precharge
but add CLK load.

## Notes for the slice (issue 7)

* This protocol, and every simulation above, uses the CPSFF with its own CLKDB chain driven by
  GCLK. If the slice shares one CLKDB generator (on the clkb spine) and gates only M5's CLK, the
  capture window becomes GCLK and CLKDB_shared. That window is shorter by the CLK -> GCLK delay (about
  100 ps at tt, 150 ps at ss). reports/cpsff.md gives a 176 ps minimum overlap at ss, so the shared
  chain's overlap must exceed roughly 176 + 150 ps plus margin. Alternatively, derive the shared
  CLKDB from a delayed CLK. This has to be re-simulated for that configuration.
* D hold relative to the slice clock includes the detector delay (declared 500 ps).
* The detector has no sleep input. In the sleep/SVL variants the detector needs the same virtual
  ground, or its EQL/X/Y nodes must be shown to stay valid.
