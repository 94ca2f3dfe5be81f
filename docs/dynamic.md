# Dynamic cells: PDL and SSS (after Kim, Jung, Baek, Kang, "PDL with SSS logic")

Files: `schematics/umc_pdl_{nor8,and8,eq8}.spice`, `schematics/umc_sss_nand8.spice`,
`verilog/` (same names), `cells/dynamic.py` (stick specs), `flow/margins.py` (margin driver),
`tests/test_margins.py`. Stated figures: `# ---- dynamic` block of `rules/umc.rules` (`dyn.*`).
Devices: `pfet_01v8` and `nfet_01v8_lvt`, L = 0.15; nfet W 0.42 / 0.63, pfet W 0.63 / 0.84
(0.63 is the narrowest pfet the stick template can contact, so no 0.42 pfet is used).

## Clocking model
`umc_clkinv_pair` gives CLK = A, CLKB = !A. **Precharge: CLK = 0, CLKB = 1. Evaluate: CLK = 1,
CLKB = 0.** 'LH'-type nodes (nfet-evaluated) precharge high through a pfet on CLK; 'HL'-type
nodes (pfet-evaluated) predischarge low through an nfet on CLKB. The paper's cascade rule holds:
a cell's input must be at the value its gate expects during precharge (the 'X' of 'XY'), i.e.
it is driven by a gate whose precharged output is that value. All four cells output **H** during
precharge. Evaluation networks are parallel devices only (no stacked evaluation device, no foot).
The Verilog models give Y = 1 whenever CLK = 0 or CLKB = 1 (either clock in precharge), and in
evaluate Y falls when the function is 0 and stays low until the next precharge.

| cell | type | inputs in precharge | Y in precharge | Y in evaluate |
|---|---|---|---|---|
| umc_pdl_nor8 | LH | A low ('L') | 1 | !(A0+..+A7) |
| umc_pdl_and8 | HH (HL NAND + inverter) | A high ('H') | 1 | A0..A7 |
| umc_pdl_eq8 | XH | A, B static (stable while CLK=1, free while CLK=0) | 1 | A == B |
| umc_sss_nand8 | SSS | A low | 1 (static NAND) | !(A0..A7), falls only |

## Circuits
**umc_pdl_nor8.** X precharged by XPC (pfet 0.84, gate CLK); 8 parallel nfets 0.42 (A0..A7) to
VGND; keeper XPK (pfet 0.63, gate XB). XB = !X: XP1 pfet 0.84 / XN8 nfet 0.63, plus XNR (nfet
0.63, gate CLKB) resetting XB low during precharge (the keeper is fully on from the first
moment of evaluate, and XB does not wait for X to finish precharging). Y = !XB: XP2 0.84 / XN9 0.63.
CLK: precharge of X; CLKB: reset of XB/Y.

**umc_pdl_and8.** Z predischarged by XNC (nfet 0.63, gate CLKB); 8 parallel pfets 0.84 (A0..A7)
from VPWR; keeper: 3-high nfet stack 0.42 (gate Y) -- a single lvt nfet outruns one 0.63/0.84 pfet
at ff, the stack makes it weaker than one evaluation pfet at every corner. Y = !Z skewed for the
evaluate edge: XN1+XN2 nfet 2 x 0.63, XP8 pfet 0.63; XPY (pfet 0.84, gate CLK) precharges Y high.
CLKB: predischarge of Z; CLK: precharge of Y.

**umc_pdl_eq8.** Per bit a clocked XNOR E_i = !(CLK . (A_i ^ B_i)): NAND2 n_i = !(A_i B_i)
(pfets 0.63, nfets 0.42) and OAI211 E_i = !((A_i+B_i) . n_i . CLK) (pfets 0.63, nfets 0.42).
CLK = 0 forces every E_i high (evaluation pfets off), so A, B may change during precharge and
the wide AND never sees a glitch from them; then the wide AND of umc_pdl_and8 on E0..E7.
Uses CLK (compare enable, Y precharge) and CLKB (Z predischarge).

**umc_sss_nand8** (section 4, my reading of Fig. 5). Logic part: a static NAND8 skewed by
*not* up-sizing: 8 parallel pfets 0.63 and an 8-high nfet stack 0.42 (a plain CMOS NAND8 would
make the stack ~8x wider). Positive feedback: F = !Y through XFP1+XFP2 (pfet 2 x 0.84, strong)
and XNS (nfet 0.42, the *small transistor that keeps F from floating*); XM1 (nfet 0.63, gate F)
pulls Y down once Y starts to fall -- F's inverter is skewed high so the feedback engages early.
XNP (nfet 0.63, gate CLKB) is the *one precharge transistor*: in precharge it holds F low so
XM1 is off and the inputs (low in precharge) return Y high. In evaluate inputs may only rise; Y
falls once (it then latches low through XM1 until CLKB = 1). Y and F are full-swing (no
reduced-swing node); the swing margin is still tested. The cell has one clock pin, CLKB.

## Margins (flow/margins.py; `python3 -m flow.margins [--sweep] [--netlist CELL=PATH] [--gds G]`)
Period dyn.period = 2.0 ns, 50 % duty, edges 0.05 ns, load 5 fF; corners tt (1.80 V, 25 C),
ss (1.60 V, 100 C), ff (1.95 V, -40 C); one ngspice session per corner with every test instance.
Clocked inputs move dyn.in_delay = 0.05 ns after the edge of the clock of the gate that drives
them (NOR8/SSS inputs follow CLKB, AND8 inputs follow CLK, EQ8 data change mid-precharge).
- **hold**: evaluate held dyn.hold_time = 1000 ns with every evaluation device off and its
  inputs at the worst legal level (0 at 0.10 VDD, 1 at 0.90 VDD); Y >= 0.90 VDD throughout-end,
  never < 0.50 VDD, and the dynamic node (schematic) >= 0.90 VDD (X) / <= 0.10 VDD (Z, F).
- **noise**: a pulse of dyn.<cell>.noise = 0.30 V, flat 0.20 ns, on every noise input at once
  (all 8 A inputs; SSS: its one low input A0 with the rest high) in a hold cycle that follows a
  discharging cycle: Y never < 0.50 VDD, ends >= 0.90 VDD.
- **overlap**: dyn.<cell>.overlap = 0.10 ns (SSS: 0.05 ns, its 8-high stack is slow at ss) both-low (CLKB high pulse narrowed) and both-high
  (widened) at every edge: every evaluate ends with the right Y, no hold cycle dips < 0.50 VDD.
- **swing**: (min VOH - max VOL) >= 0.98 VDD.
`--sweep` adds sweeps (dyn.sweep_n points) of noise height and overlap and reports the limit.

Damaged copies that the tests show failing (tests/test_margins.py): NOR8 keeper removed and
AND8 keeper cut off (hold), NOR8 keeper W/L / 6 (noise), stated overlap + 0.3 phase (overlap),
SSS feedback device stuck on (swing).

## Measured
See the report of the lead's run; schematic results of this session are in the hand-back report.
