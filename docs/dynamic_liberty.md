# Dynamic cells in Liberty: the timing model of umc_pdl_and8

Files: `char/dynamic.py` (benches), `char/liberty.py` (`dynamic_group`), `char/run.py`
(`--cells umc_pdl_and8 --merge`), `verilog/umc_pdl_and8.v` (specify block),
`tests/test_views_dynamic.py`. Circuit and clocking: docs/dynamic.md. Rule values: the
`char.dyn_*` rows of `rules/umc.rules`.

## What the cell does, as seen by STA

Precharge (CLK = 0, CLKB = 1): Y = 1. Evaluate (CLK = 1, CLKB = 0): Y falls as soon as one data
input A0..A7 is low and then stays low until the next precharge. Data inputs are high in
precharge (driven by a gate that precharges high) and only fall in evaluate. So Y changes at
three kinds of moments, and each is an arc:

| Y edge | cause | Liberty timing group on pin Y |
|---|---|---|
| fall | evaluate edge with some input already low | `related_pin CLK`, `timing_type rising_edge`, `cell_fall`/`fall_transition` only; `related_pin CLKB`, `falling_edge`, the same |
| fall | an input falls during evaluate | `related_pin Ak`, `combinational`, `positive_unate`, `cell_fall`/`fall_transition` only |
| rise | precharge edge | `related_pin CLK`, `falling_edge`, `cell_rise`/`rise_transition` only; `related_pin CLKB`, `rising_edge`, the same |

Why these types:
- **Edge arcs, not combinational clock arcs.** A `combinational` CLK->Y arc would make OpenSTA
  propagate the clock through the cell and treat Y (and all it drives) as a clock net. With
  `rising_edge`/`falling_edge`, Y is a data signal launched by the clock, as a register output
  is: the clock stops at CLK/CLKB (OpenSTA reports the cell as an edge-triggered endpoint for
  its data-input checks and as a startpoint for Y).
- **Only the edge the circuit makes.** The evaluate edge can only pull Y down, the precharge
  edge only up, a data input only down (a rising input never raises Y): every group carries
  the one table that exists, so STA never propagates an edge the cell cannot produce.
- **Both clocks.** Y falls once the *later* of CLK rise (XPY off) and CLKB fall (Z released) has
  happened; STA takes the later of the two arcs, which is that. Y rises at the *earlier* of CLK
  fall and CLKB rise; the later arc is pessimistic. The benches drive CLK and CLKB with
  complementary ramps whose 50 % points coincide (umc_clkinv_pair; skew up to
  dyn.pdl_and8.overlap is covered by the margin tests), so the two arcs of a kind have the
  same table, each measured from its own pin.
- **Data falling through.** An input falling in evaluate discharges Y after the A->Y delay; one
  that was already low at the evaluate edge gives the clock arc's delay. STA takes the later of
  the two paths to Y, the same as the circuit. An input must not fall during precharge: the
  independent bench (verify/dynamic.py) found Y already between 0.10 and 0.59 VDD before the
  evaluate edge at tt with four or more inputs held low through precharge (and with some of
  three), so an earlier note here that this was legal was wrong. The data inputs' precharged
  level is high, as the datasheet states.

## Constraints of a data input

A *rising* data input is the dangerous one: if A is still low when evaluation starts, Z begins
to charge and Y to fall, and a dynamic node cannot be restored. Around the evaluate edge there
is a window in which a rising input gives neither result cleanly:

- offset o = (A 50 %) - (CLK 50 %), the input low from the start of precharge, the other
  inputs high, load the middle of the grid's loads;
- o is a **pass-1** when Y never dips below (1 - char.dyn_droop) VDD during evaluate and ends
  >= sim.high_min VDD: the input counted as 1;
- o is a **clean-0** when Y ends <= sim.low_max VDD and its 50 % fall is no later than
  (1 + char.dyn_pushout) x the delay of the same bench with the input never rising: the input
  counted as 0;
- **setup** = -(latest pass-1 offset of the run of passes from early offsets), **hold** =
  earliest offset from which every later offset is clean-0. Liberty: `setup_rising` and
  `hold_rising` to CLK (and `setup_falling`/`hold_falling` to CLKB, same values),
  `rise_constraint` only, table over (clock slew, data slew) at the first, middle and last
  slew of the grid (char.dyn_cons_n); template `umc_constraint`.
- Search: a wide first sweep of 3 x char.dyn_offsets offsets over -(clock ramp + data ramp) - 0.5
  ns .. +(clock ramp + data ramp) + 1 ns, then rounds of char.dyn_offsets offsets inside each
  pass/fail interval until it is narrower than char.dyn_resolution; setup and hold take the
  passing end of the final interval (conservative by at most the resolution).
- The search runs with the late input on A0 and on A7 (the two ends of the evaluation bank)
  and every data pin gets the worse of the two. The clock-arc benches use the same two pins as
  the low input (the tt probe of all eight differed by <= 6 %, A0 the slowest).

Setup can be negative: a late input that rises shortly after the edge is still counted as 1,
because Z needs part of the clock-to-Y delay to pull Y down by char.dyn_droop; setup + hold (the
width of the undefined window) is positive at every point (tested).

A *falling* data input has no constraint: before the edge it gives Y = 0 through the clock arc,
after it through the A->Y arc, and STA takes the later.

Not modelled: a data input that falls so late in evaluate that Y has not finished falling when
precharge starts (the result is lost in that cycle). The capture of Y downstream (its setup
check) sees the late A->Y arrival; a cell capturing in the same evaluate phase must check it.

## Power

- `internal_power` on pin CLK (template `umc_energy_slew`, over the clock slew): supply energy
  of one clock-pair edge with Y not switching (all inputs high). CLKB has none: the pair's
  energy is given once, on CLK.
- On pin Y, `related_pin CLK`: `fall_power` (evaluate) and `rise_power` (precharge) over (slew,
  load) = supply energy of the edge minus the quiet energy of the same clock edge minus
  1/2 C VDD^2 (the kit's convention), worst over the low input.
- On pin Y, `related_pin Ak`: `fall_power` only.
- Leakage: three states with `when`: precharge with inputs high, evaluate held with inputs high
  (Y = 1, Z held by the keeper), evaluate with A0 low (Y = 0). `cell_leakage_power` is their mean.
  An input low during precharge (not a legal state) draws the predischarge fight current of XNC
  against one input pfet and is not a leakage state.

## Pin capacitance

Input charge of one edge / VDD: CLK and CLKB from the quiet bench at the middle clock slew
(rise/fall_capacitance = the pin's rising/falling edge); A pins from the data bench (A falls
in evaluate, rises in the next precharge) at the middle slew and the smallest load.

## OpenSTA

tests/test_views_dynamic.py builds `ck -> umc_clkinv_pair -> CLK/CLKB` of a pdl_and8 whose A0
comes from input `a` through umc_buf_2, and Y -> umc_inv_1 -> `y`, with a propagated clock:
OpenSTA reports A0's setup and hold against u/CLK (clock through uc/CLK), the path
a -> ub -> u/A0 -> u/Y (fall) -> ui -> y, and Y launched by u/CLK. The library setup time in the
report is the table's value; a copy with the setup table raised by 1 ns moves it by 1 ns.

## Measured

The figures of lib/ (setup/hold tables, clock and data arcs, clock energy, leakage states) are
printed in docs/datasheets/umc_pdl_and8.md, generated from lib/ by `python3 -m char.datasheet`;
every one of them is compared with the independent bench (`verify/dynamic.py`,
tests/test_verify_lib.py), and what disagrees is a row of reports/unmet.md. None is typed here.
