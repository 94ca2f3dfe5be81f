# Magic full DRC of one top cell. Fields: @GDS@ @TOP@ @REPORT@
gds read @GDS@
load @TOP@
select top cell
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
if {$total eq ""} { set total 0 }
set f [open @REPORT@ w]
puts $f "DRC_TOTAL $total"
foreach {msg boxes} [drc listall why] {
    puts $f "RULE [llength $boxes] $msg"
    foreach b $boxes { puts $f "  BOX $b" }
}
close $f
puts "DRC_TOTAL $total"
quit -noprompt
