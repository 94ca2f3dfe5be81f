# OpenSTA's power of the instance u1 (umc_xor2_1) of xor2_top.v in one input state, for
# tests/test_sta_power.py.  The test prepends `set` lines for: lib netlist period activity
# a_duty b_duty slew load (library units: ns, pF).
#   A toggles: `activity` transitions per clock period, high a fraction `a_duty` of the time;
#   B is held: activity 0, duty `b_duty` (0: B=0, 1: B=1).  set_case_analysis is not used: in
#   OpenSTA 3.1.0 it left B at the default input activity for power (0.1 per period, duty 0.5).
read_liberty $lib
read_verilog $netlist
link_design sta_power_xor2
create_clock -name clk -period $period
set_input_transition $slew [get_ports {a b}]
set_load $load [get_ports y]
set_power_activity -input_ports a -activity $activity -duty $a_duty
set_power_activity -input_ports b -activity 0 -duty $b_duty
# the activities OpenSTA uses (density in transitions per second, duty, origin)
foreach p {A B Y} {
  puts "activity $p [get_property [get_pins u1/$p] activity]"
}
report_power -instances u1 -digits 6
