# Each corner's worst slack by path group, and the signal nets with two or more pins and no
# routed wire, with the extracted parasitics and the final SDC, for flow/run.py.
set report $::env(REPORTS_DIR)/6_seq_flow.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {side delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "corner $corner $side"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set handle [open $report a]
puts $handle "unrouted nets $unrouted of $nets"
close $handle

# Worst paths into the selects and sdo at each corner, where the design has them. A bare name
# takes every bit of a bus, while a pattern such as name[*] stops the script with a stoi error
# where the port is no bus.
foreach corner $::env(CORNERS) {
  foreach {name delays} {wr_sel max rd_sel max sdo {max min}} {
    set found [get_ports -quiet $name]
    if {[llength $found] == 0} continue
    foreach delay $delays {
      report_checks -path_delay $delay -scenes $corner -to $found -group_path_count 1000 \
        -endpoint_path_count 1 -format json -digits 4 \
        > $::env(REPORTS_DIR)/6_seq_${name}_${corner}_${delay}.json
    }
  }
}
