# umc PDN: met1 followpins on every row boundary (width = rail.met1_width of the rule table,
# passed as UMC_RAIL_W), tied together by met4 straps, which are also the block's power pins.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid grid -layer met1 -width $::env(UMC_RAIL_W) -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $::env(UMC_STRAP_PITCH) -offset $::env(UMC_STRAP_OFFSET)
add_pdn_connect -grid grid -layers {met1 met4}
