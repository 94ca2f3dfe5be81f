# umc_block: no registers; ck (the detectors' precharge/evaluate clock) is a data input here.
# A virtual clock times every input -> output path, ck -> eq/za included.
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
