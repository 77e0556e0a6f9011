# DESIGN AT ONE CORNER
foreach library $env(LIBERTY) {
  read_liberty $library
}
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# CONSTRAINTS
check_setup -verbose > $env(REPORT_DIR)/check_setup.rpt
if { [file size $env(REPORT_DIR)/check_setup.rpt] != 0 } {
  error "check_setup is not clean, see $env(REPORT_DIR)/check_setup.rpt"
}

# PARASITICS
# A driver with no load (a tie cell's spare output, a clock tree's dummy load) has no wire to annotate.
set block [ord::get_db_block]
report_parasitic_annotation -report_unannotated > $env(REPORT_DIR)/annotation.rpt
set unannotated 0
set file [open $env(REPORT_DIR)/annotation.rpt]
foreach line [split [read $file] "\n"] {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    continue
  }
  set split [string last / $name]
  if { $split < 0 } {
    set term [$block findBTerm $name]
  } else {
    set instance [$block findInst [string range $name 0 [expr { $split - 1 }]]]
    if { $instance == "NULL" } {
      error "unannotated driver $name not found in the layout"
    }
    set term [$instance findITerm [string range $name [expr { $split + 1 }] end]]
  }
  if { $term == "NULL" } {
    error "unannotated driver $name not found in the layout"
  }
  set net [$term getNet]
  if { $net != "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    puts "unannotated driver with loads: $name"
    incr unannotated
  }
}
close $file
if { $unannotated > 0 } {
  error "$unannotated driven nets have no parasitics"
}

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] == "NULL" } {
    puts "unrouted net: [$net getName]"
    incr unrouted
  }
}

# SLACK
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > $env(REPORT_DIR)/setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 > $env(REPORT_DIR)/hold.rpt
set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained setup or hold path"
}
puts "result setup [format %.4f $setup]"
puts "result hold [format %.4f $hold]"
puts "result unrouted $unrouted"
