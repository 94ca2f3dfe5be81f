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
| umc_sss_nand8 | SSS | A low | 1 (F held low by CLKB) | !(A0..A7), falls only |

## Circuits
**umc_pdl_nor8.** X precharged by XPC (pfet 0.84, gate CLK); 8 parallel nfets 0.63 (A0..A7) to
VGND; keeper XPK (pfet 0.84, gate XB). XB = !X skewed for the evaluate edge: XP1A+XP1B pfet
2 x 0.84 / XN8 nfet 0.42, plus XNR (nfet 0.42, gate CLKB) resetting XB low during precharge (the
keeper is fully on from the first moment of evaluate, and XB does not wait for X to finish
precharging). Y = !XB, skewed the same way: XN9A+XN9B nfet 2 x 0.63 / XP2 pfet 0.63 (Y rises
in precharge, with time to spare). CLK: precharge of X; CLKB: reset of XB/Y.
Sizing: with CLK and CLKB both high 0.34 ns the evaluate window at ss is 0.25 ns from the input
edge to the end value, for three stages (X, XB, Y) and the 5 fF load. The first layout (nfets
0.42, keeper 0.63, one XP1, XN9 0.63 / XP2 0.84) took 0.32 ns on its extraction (X 77 ps, XB
116 ps, Y 120 ps) and ended at Y = 1.10 V. The noise limit (8 inputs at once, worst at ff) and
the evaluate delay (one input, worst at ss) pull the evaluation-nfet / keeper ratio opposite ways,
so the stages after X were skewed (2 x XP1, 2 x XN9, XP2 0.63), then nfets 0.63 with the keeper
at 0.84 keep the ff noise limit above the stated 0.70 V. Stage delays now (extracted, ss, one input):
X 60 ps, XB 71 ps, Y to 10 % 72 ps. Layout order unchanged (19 -> 21 sites). Tried and dropped:
XPC 0.63, a third XP1, XN8 as a 2-stack (no gain); keeper 0.63 with nfets 0.63 (0.366 ns both high
but noise 0.713 V at ff), nfets 0.42 (noise 0.752 V but 0.341 ns).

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

**umc_sss_nand8** (section 4, my reading of Fig. 5). Logic part on node Z: a static NAND8 skewed
by *not* up-sizing: 8 parallel pfets 0.63 and an 8-high nfet stack 0.63 (a plain CMOS NAND8 would
make the stack ~8x wider). Positive feedback: F = !Z through XFP1+XFP2 (pfet 2 x 0.84, strong)
and XNS (nfet 0.42, the *small transistor that keeps F from floating*); XM1 (nfet 0.63, gate F)
pulls Z down once Z starts to fall. XNP (nfet 0.63, gate CLKB) is the *one precharge
transistor*: in precharge it holds F low so XM1 is off and the inputs (low in precharge) return Z
high. In evaluate inputs may only rise; Z falls once (it then latches low through XM1 until
CLKB = 1). Output Y = !F: XNO nfet 0.63 / XPO pfet 0.84, so Y is high whenever CLKB = 1 and falls
with F. Y, Z and F are full-swing (no reduced-swing node); the swing margin is still tested. The
cell has one clock pin, CLKB.
Why the output inverter: with Y on the stack node itself (first layout, stack 0.42) the ss
evaluate did not finish in a whole phase: the 8-high stack discharged ~12 fF (5 fF load, 3.4 fF
of Y wiring, the F-inverter gates, the pfet drains) from a 0.2 V overshoot (the 8 input gates
couple into Y) at ~1.2 V/ns, and F only rises once Y is below ~0.9 V (pfet threshold at ss), so Y
was still 0.74 V at the end of evaluate. A stack of 0.63 alone reached only a both-high limit of
0.053 ns at ss (extracted); a weaker XNS (3-stack), a third XFP or 2 x XM1 did not raise it
(0.021-0.053 ns: each adds gate load on Y), and two parallel stacks do not route in one row. Z without
the load, F driving the output inverter (the same F the feedback uses, so only one stage is
added to the evaluate path), gives 0.137 ns (bisected, extracted, ss). The stack stays 0.63: at 0.42
a trial layout reached 0.039 ns.

## Margins (flow/margins.py; `python3 -m flow.margins [--sweep] [--netlist CELL=PATH] [--gds G]`)
Period dyn.period = 2.0 ns, 50 % duty, edges 0.05 ns, load 5 fF; corners tt (1.80 V, 25 C),
ss (1.60 V, 100 C), ff (1.95 V, -40 C). Test instances run in small ngspice decks, at most
`--jobs` (3) at once: instances with the same clock edges share a deck (function + stated noise of
every cell; one overlap value; the stated overlaps of one polarity), the 1000 ns held evaluate has
a deck of its own (it used to re-simulate every other instance for 1000 ns). `--only` picks margins.
Clocked inputs move dyn.in_delay = 0.05 ns after the edge of the clock of the gate that drives
them (NOR8/SSS inputs follow CLKB, AND8 inputs follow CLK, EQ8 data change mid-precharge).
- **hold**: evaluate held dyn.hold_time = 1000 ns with every evaluation device off and its
  inputs at the worst legal level (0 at 0.10 VDD, 1 at 0.90 VDD); Y >= 0.90 VDD throughout-end,
  never < 0.50 VDD, and the dynamic node (schematic) >= 0.90 VDD (X) / <= 0.10 VDD (Z, F).
- **noise**: a pulse of dyn.<cell>.noise (stated, see Measured), flat 0.20 ns, on every noise input at once
  (all 8 A inputs; SSS: its one low input A0 with the rest high) in a hold cycle that follows a
  discharging cycle: Y never < 0.50 VDD, ends >= 0.90 VDD.
- **overlap**: dyn.<cell>.overlap (stated, see Measured) both-low (CLKB high pulse narrowed) and both-high
  (widened) at every edge: every evaluate ends with the right Y, no hold cycle dips < 0.50 VDD.
- **swing**: (min VOH - max VOL) >= 0.98 VDD.
`--sweep` adds sweeps of noise height (dyn.sweep_n points, 0.6 VDD x j/n, j = 1..n) and overlap
(0.. half period x (n-1)/n) and reports the limit: the largest point that passes with every smaller
one. Where a sweep has a failing point, a second sweep of dyn.sweep_n points fills the interval
(limit, first failure), so the limit has 1/(n+1) of the coarse step (about 15 mV, 14 ps).
A limit written ">= x" means every swept point passed (x is the top of the sweep range).
`--table` prints the table below.

Damaged copies that the tests show failing (tests/test_margins.py): NOR8 keeper removed and
AND8 keeper cut off (hold, ss), NOR8 keeper W/L / 6 (noise at the stated figure, ff; this copy's
measured noise limit on the first schematic was 0.690 / 0.720 / 0.666 V at tt / ss / ff against
0.765 / 0.800 / 0.747 V; not re-measured on the re-sized one), stated overlap + 0.3 phase for all
four cells (overlap, ss), SSS feedback device stuck on (swing, tt: tests/test_margins.py
test_reduced_swing_fails ties the gate of the feedback device `XM1 Z F VGND`, on Z, to VPWR; the
copy's swing falls below dyn.swing_min).

## Measured
`python3 -m flow.margins --sweep --table` on the schematics, and on the Magic R+C extraction of
the pdl_and8, pdl_nor8 and sss_nand8 layouts (built as tests/test_dynamic_layout.py builds them;
`--gds`), 2026-12-16 (pdl_nor8 and sss_nand8 rows: after their issue-5 re-sizing, see Circuits).
Noise limit: pulse height (V) on the noise inputs; overlap limit (ns) per polarity.

**Stated figure** (rules/umc.rules) = the smallest limit over the three corners (overlap: over
both polarities; pdl_and8: over schematic and extracted layout) less the guard band `dyn.guard`
(0.05), rounded down to 0.01; `--sweep --table` prints this supported figure beside the stated one
(flow/margins.py `supported`). A higher stated figure is a tighter spec.

| cell | netlist | corner | VDD V | noise limit V | overlap both-low ns | overlap both-high ns | stated noise V | stated overlap ns |
|---|---|---|---|---|---|---|---|---|
| umc_pdl_nor8 | schematic | tt | 1.80 | 0.750 | 0.847 | 0.417 | 0.70 | 0.34 |
| umc_pdl_nor8 | schematic | ss | 1.60 | 0.773 | 0.778 | 0.389 | | |
| umc_pdl_nor8 | schematic | ff | 1.95 | **0.715** | >= 0.875 | 0.431 | | |
| umc_pdl_nor8 | extracted | tt | 1.80 | 0.750 | 0.764 | 0.389 | | |
| umc_pdl_nor8 | extracted | ss | 1.60 | 0.787 | 0.653 | **0.347** | | |
| umc_pdl_nor8 | extracted | ff | 1.95 | **0.715** | 0.819 | 0.403 | | |
| umc_pdl_and8 | schematic | tt | 1.80 | 0.870 | >= 0.875 | 0.431 | 0.73 | 0.34 |
| umc_pdl_and8 | schematic | ss | 1.60 | **0.773** | >= 0.875 | 0.417 | | |
| umc_pdl_and8 | schematic | ff | 1.95 | 0.942 | >= 0.875 | 0.431 | | |
| umc_pdl_and8 | extracted | tt | 1.80 | 0.915 | 0.472 | 0.389 | | |
| umc_pdl_and8 | extracted | ss | 1.60 | 0.813 | 0.458 | **0.361** | | |
| umc_pdl_and8 | extracted | ff | 1.95 | 0.975 | >= 0.875 | 0.389 | | |
| umc_pdl_eq8 | schematic | tt | 1.80 | 0.840 | >= 0.875 | 0.431 | 0.78 | 0.39 |
| umc_pdl_eq8 | schematic | ss | 1.60 | 0.880 | >= 0.875 | **0.417** | | |
| umc_pdl_eq8 | schematic | ff | 1.95 | **0.829** | >= 0.875 | 0.431 | | |
| umc_sss_nand8 | schematic | tt | 1.80 | 1.020 | >= 0.875 | 0.347 | 0.91 | 0.07 |
| umc_sss_nand8 | schematic | ss | 1.60 | >= 0.960 | 0.472 | 0.264 | | |
| umc_sss_nand8 | schematic | ff | 1.95 | **0.959** | >= 0.875 | 0.375 | | |
| umc_sss_nand8 | extracted | tt | 1.80 | >= 1.080 | 0.472 | 0.264 | | |
| umc_sss_nand8 | extracted | ss | 1.60 | >= 0.960 | 0.458 | **0.139** | | |
| umc_sss_nand8 | extracted | ff | 1.95 | 1.154 | 0.861 | 0.333 | | |

Bold: the worst corner (pdl_nor8, sss_nand8: the worst limit over schematic and extraction). The
SSS noise limit was open on the first schematic (every swept height up to 0.6 VDD passed), so
0.91 V was derived from a lower bound; the present circuit measures 0.959 V at ff (schematic),
which supports the same 0.91 V. The extracted pdl_and8 has a lower both-high overlap limit than its
schematic (0.361 vs 0.417 ns at ss): its stated overlap is the figure both meet.

**pdl_nor8 does not meet the guard band.** It passes every margin at its stated figures (0.70 V,
0.34 ns) at tt, ss and ff on the schematic and on the extraction, but its limits support only
0.67 V (noise 0.715 V at ff, both netlists) and 0.32 ns (both high 0.347 ns at ss, extracted):
the stated figures, set from the first schematic, are inside the measured limits but not 5 %
inside. The stated figures are not changed here (a figure is lowered only by a decision on the
rule table); the sizing trade-off is in Circuits. Before the re-sizing its extraction measured
noise 0.780 / 0.827 / 0.747 V and both high 0.361 / **0.306** / 0.389 ns (tt / ss / ff; failing
0.34 ns at ss, Y 1.10 V at the end of evaluate). The first sss_nand8 extraction failed the
function at ss (Y 0.74 V at the end of evaluate at zero overlap: no overlap limit).
Sweep wall time (8 cores shared with other jobs, load 20-60): schematics, 3 corners, 29 min;
extracted pdl_and8 21 min; before the deck split the schematic sweep did not finish in 25 min.
