# Dynamic cells in Liberty: the timing model of umc_pdl_and8

Files: `char/dynamic.py` (benches), `char/dynamic_lib.py` (`dynamic_group`, the cell's Liberty
group), `char/run.py` (`--cells umc_pdl_and8 --merge`), `verilog/umc_pdl_and8.v` (specify block),
`tests/test_views_dynamic.py`; the independent bench: `verify/dynamic.py`, `verify/clocked.py`,
`tests/test_verify_dynamic.py`. Circuit and clocking: docs/dynamic.md. Rule values: the
`char.dyn_*` and `char.leak_*` rows of `rules/umc.rules`.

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
  the two paths to Y, the same as the circuit. An input must not be low during precharge: in
  precharge Z is held low by XNC alone (one 0.63 nfet), and every low input turns on a 0.84
  evaluation pfet against it. The independent bench (verify/dynamic.py) found Y already between
  0.10 and 0.59 VDD before the evaluate edge at tt with four or more inputs held low through
  precharge (and with some of three), so an earlier note here that this was legal was wrong.
  Even a short time low is too long: with the low inputs at 0 V 0.3 ns before the evaluate
  ramps start, Y had fallen to 0.10-0.34 VDD before the edge with four or more low (tt, middle
  point; ss: already with some of three), and with 0.05 ns, with five or more (the small-slew
  point, tt and ff). The data inputs' precharged level is high, as the datasheet states.

## The clock-arc stimulus (both benches)

One definition, coded separately in char/dynamic.py (`_arc_bench`) and verify/clocked.py
(`ClockItem`):

- CLK and CLKB: complementary linear ramps of the point's slew whose 50 % points coincide;
  one evaluate edge, then one precharge edge after Y has settled.
- The data vector: the inputs that are low at the evaluate edge. Every data input is high
  through precharge; the vector's low inputs fall together with a linear ramp of the grid's
  smallest slew (char.slew_min) that **ends as the clock pair's evaluate ramps start**: the
  earliest a legal input may be low (no input is low in precharge), so the nearest legal case
  of an input "already low at the edge". They rise again with the same slew, their 50 % at
  the precharge edge's 50 %.
- Measured: Y's delay from the clock's 50 % to Y's 50 % (negative where Y crosses before the
  clock does: a slow clock with many low inputs), Y's 20-80 transition, the supply energy of
  each edge (evaluate: from the start of the evaluate ramps to the start of the precharge
  ramps; precharge: from there to the end of the window).
- With this stimulus every one of the 255 vectors gives a clean Y fall at the evaluate edge at
  every corner (Y still >= 0.98 VDD when the ramps start, at the middle point and at the
  slow-clock point (n-2, m-2) of the tables, all 255 simulated at tt/ss/ff); verify checks it
  at every run (`side_vectors` "Y falls at the evaluate edge").

A clock-arc group has no `when`, so each entry is the worst (largest) over the vectors that make
the edge. Which vector is worst depends on the entry (tt/ss/ff, verify over all 255): one low
input gives the slowest evaluate edge (`cell_fall`; the first pin, A0, the slowest); every
input low the slowest precharge edge (`cell_rise`: eight pfets still conduct while XNC
discharges Z) and, at most points, the largest evaluate energy; with a slow clock a few low
inputs (four or five) give the slowest Y fall (`fall_transition`: Y starts to fall while the
clock is still ramping) and seven or eight low the largest evaluate energy. Where the low
inputs sit in the bank moves a figure by about 1 % (one input low: up to 4 %). So:

- char simulates the vectors of `clock_vectors()`: A0 alone, A7 alone, and A0..A(k-1) low for
  every k from 2 to 8 (nine vectors), at every grid point, and writes the worst per entry;
- verify simulates all 255 vectors at the *full point* (the middle point of the clock tables)
  and at the other points the 21 *a-priori* vectors (each input low alone; the first k and the
  last k inputs low for every k) plus the full point's worst vector per table kind and
  direction. Its `side_vectors` check tests that choice where it can fail: at the full point
  the worst of all 255 must be within verify.side_agree of the worst of the a-priori vectors
  (the vectors the other points would simulate had the full point not chosen any). A run of
  all 255 at the slow-clock point (n-2, m-2) too (tt/ss/ff) found the a-priori vectors within
  0.4 % of the worst there (`fall_transition`: four low inputs, their position ~1 %).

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
  and every data pin gets the worse of the two (the independent bench searches all eight and
  compares the worst).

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
  1/2 C VDD^2 (the kit's convention), worst over the clock-arc vectors.
- On pin Y, `related_pin Ak`: `fall_power` only. Each data pin has its own A->Y tables (delay,
  transition, energy), simulated on its own DUT: the delays agree within ~1 %, but the energy,
  a small difference of large numbers at large loads, does not (ff, slow input, large load:
  A0's 1.8 fJ above the other pins', 15 % of the entry), so no pin carries another's value.
- Leakage: three states with `when`: precharge with inputs high, evaluate held with inputs high
  (Y = 1, Z held by the keeper), evaluate with A0 low (Y = 0). `cell_leakage_power` is their mean.
  Each state is reached as the circuit reaches it: supplies and precharge from t = 0 with every
  input high, then the evaluate edge, then (third state) A0 falls. The value is the *settled*
  VPWR+VPB power: in the evaluate states nodes that no conducting device holds (the keeper
  stack's among them) settle by leakage alone, over microseconds (the A0-low state read
  1.76 nW at tt after 20 ns, 0.61 nW settled). char holds each state char.leak_hold and compares the power of the
  hold's last tenth with the tenth before; until they agree within char.leak_agree the hold is
  doubled, at most char.leak_doublings times, else the run stops with an error (no unsettled
  figure is written). verify does the same with its own rows (verify.leak_hold,
  verify.leak_agree, verify.reruns).
  An input low during precharge (not a legal state) draws the predischarge fight current of XNC
  against one input pfet and is not a leakage state.

## Pin capacitance

Input charge of one edge / VDD: CLK and CLKB from the quiet bench at the middle clock slew
(rise/fall_capacitance = the pin's rising/falling edge); every data pin from its own A->Y DUT (A
falls in evaluate, rises with the next precharge edge, pin and clock at the middle slew, their
50 % points together) at the smallest load: the pins differ (A0 about 10 % below A7 at tt: the
bank's wiring), so no pin carries another's value.

## Function

`function : "(A0&A1&A2&A3&A4&A5&A6&A7)"` on Y: the value Y holds at the end of an evaluate
phase for the data vector applied legally (inputs high in precharge, falling only in
evaluate), i.e. the logic value the cell delivers to whatever captures Y in that phase. In
precharge Y is 1 whatever the inputs; the function does not say so, because it describes the
evaluated result and the timing is in the edge arcs (the clocks are not in the function, so
STA does not treat the clock as data). char derives it from the Verilog model walked one clock
cycle per data vector (flow.vref.expected_clocked: 1 in precharge for every vector, the AND in
evaluate) and verify checks it against Y at the end of evaluate of every simulated clock-arc
cycle. A synthesis tool must not map logic onto this cell as a static AND8 (its inputs must be
'H' signals from a precharged stage): block/run.py passes `-dont_use umc_pdl_*` to abc.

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
