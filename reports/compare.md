# Comparison: umc static cells vs sky130_fd_sc_hd (post-extraction)

Measured by `python3 -m flow.compare`. Delay: worst arc (max over inputs, sensitizing side-input values, input rise and fall), 50 %-50 %. Energy: VPWR+VPB supply energy over one input rise+fall cycle, max over arcs, at the 5 fF load (includes the load's CV^2).

## Corner tt

| cell | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle |
|---|---:|---:|---:|---:|
| umc_xor2_1 | 11.189 | 196.7 | 437.1 | 48.9 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | 207.1 | 461.5 | 44.4 |
| umc_xnor2_1 | 12.787 | 156.3 | 384.0 | 50.0 |
| sky130_fd_sc_hd__xnor2_1 | 8.758 | 191.3 | 432.1 | 42.0 |
| umc_xor3_1 | 20.779 | 355.7 | 581.7 | 88.5 |
| sky130_fd_sc_hd__xor3_1 | 23.773 | 436.1 | 559.3 | 108.8 |
| umc_nand8_1 | 25.574 | 232.3 | 310.7 | 63.9 |
| sky130_fd_sc_hd__nand4_1 | 6.256 | 138.3 | 293.6 | 38.1 |
| umc_and8_1 | 22.378 | 236.3 | 463.7 | 52.6 |

Ratios ours/hd (area, delay @5fF, delay @20fF, energy):

- umc_xor2_1 / sky130_fd_sc_hd__xor2_1: area 1.28, delay 0.95, 0.95, energy 1.10
- umc_xnor2_1 / sky130_fd_sc_hd__xnor2_1: area 1.46, delay 0.82, 0.89, energy 1.19
- umc_xor3_1 / sky130_fd_sc_hd__xor3_1: area 0.87, delay 0.82, 1.04, energy 0.81
- umc_nand8_1 / sky130_fd_sc_hd__nand4_1 (reference only: no 8-input hd cell): area 4.09, delay 1.68, 1.06, energy 1.68
- umc_and8_1 / sky130_fd_sc_hd__nand4_1 (reference only: no 8-input hd cell): area 3.58, delay 1.71, 1.58, energy 1.38

## Corner ss

| cell | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle |
|---|---:|---:|---:|---:|
| umc_xor2_1 | 11.189 | 261.9 | 569.2 | 39.7 |
| sky130_fd_sc_hd__xor2_1 | 8.758 | 291.7 | 655.1 | 35.9 |
| umc_xnor2_1 | 12.787 | 202.7 | 498.4 | 40.2 |
| sky130_fd_sc_hd__xnor2_1 | 8.758 | 270.2 | 616.3 | 33.8 |
| umc_xor3_1 | 20.779 | 496.0 | 790.3 | 71.5 |
| sky130_fd_sc_hd__xor3_1 | 23.773 | 714.2 | 857.5 | 89.0 |
| umc_nand8_1 | 25.574 | 364.8 | 450.2 | 51.3 |
| sky130_fd_sc_hd__nand4_1 | 6.256 | 234.9 | 502.1 | 30.5 |
| umc_and8_1 | 22.378 | 355.6 | 653.0 | 42.2 |

Ratios ours/hd (area, delay @5fF, delay @20fF, energy):

- umc_xor2_1 / sky130_fd_sc_hd__xor2_1: area 1.28, delay 0.90, 0.87, energy 1.11
- umc_xnor2_1 / sky130_fd_sc_hd__xnor2_1: area 1.46, delay 0.75, 0.81, energy 1.19
- umc_xor3_1 / sky130_fd_sc_hd__xor3_1: area 0.87, delay 0.69, 0.92, energy 0.80
- umc_nand8_1 / sky130_fd_sc_hd__nand4_1 (reference only: no 8-input hd cell): area 4.09, delay 1.55, 0.90, energy 1.68
- umc_and8_1 / sky130_fd_sc_hd__nand4_1 (reference only: no 8-input hd cell): area 3.58, delay 1.51, 1.30, energy 1.38

## PDL/SSS vs static twins

Dynamic cell: worst of (input -> Y fall in evaluate, precharge clock edge -> Y rise); energy of one clock cycle with Y discharging, supply plus clock pin charge x VDD (flow/compare_dynamic.py). Static twin: worst input arc; energy of one input rise + fall cycle (above). A dynamic cell pays its precharge every cycle whatever its inputs do.

Corner tt:

| dynamic | twin | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle (clock) | ratios dyn/twin: area, delay @5fF, energy, energy x delay |
|---|---|---:|---:|---:|---:|---|
| umc_pdl_and8 | umc_and8_1 | 28.771 / 22.378 | 206.9 / 236.3 | 267.4 / 463.7 | 94.4 (9.1) / 52.6 | 1.29, 0.88, 1.80, 1.57 |

Corner ss:

| dynamic | twin | area um2 | delay ps @5fF | delay ps @20fF | energy fJ/cycle (clock) | ratios dyn/twin: area, delay @5fF, energy, energy x delay |
|---|---|---:|---:|---:|---:|---|
| umc_pdl_and8 | umc_and8_1 | 28.771 / 22.378 | 250.0 / 355.6 | 318.3 / 653.0 | 70.3 (7.1) / 42.2 | 1.29, 0.70, 1.67, 1.17 |

Not measured (no layout in the GDS folder yet): umc_pdl_nor8, umc_sss_nand8.

## Claims to compare against later (not pass marks)

- paper: SSS nand8 36 % faster than CMOS
- paper: PDL 1.8-3.7x less energy x delay than domino (no domino cell is built here: the table above sets PDL beside static CMOS, not domino)

## Bench settings

- simulator: ngspice-45; models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (section = corner) trimmed to the devices of each netlist (flow/models.py: same digits, a tenth of the load time), `.option scale=1e-6`
- corners: tt 1.80 V 25 C, ss 1.60 V 100 C
- input slew 50 ps 20-80 % (linear 0-100 % ramp 83.3 ps); input rises at 0.2 ns, falls 2.0 ns later; loads 5 fF, 20 fF
- extraction: Magic R+C (flow.sim.pex: flatten, coupling C, extresist), the same for both; hd cells read at run time from the kit GDS, area from the kit LEF; ours from build/gds, area from the prBoundary (235/4)
