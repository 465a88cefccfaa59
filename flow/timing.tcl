# ==========================================================================
# timing.tcl   Routed divider's slack at one corner
# ==========================================================================
# openroad -exit -no_init flow/timing.tcl, with RESULTS (the flow's results
# folder), LIBERTY, SDC and OUT (the figures file) in the environment.

foreach name {RESULTS LIBERTY SDC OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
foreach file [list $::env(RESULTS)/6_final.odb $::env(RESULTS)/6_final.spef \
                   $::env(LIBERTY) $::env(SDC)] {
  if { ![file readable $file] } {
    error "cannot read $file"
  }
}

# One corner an OpenROAD run, so no clock latency mixes corners
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# --------------------------------------------------------------------------
# Cells as written in the RTL
# --------------------------------------------------------------------------

set written {
  ff_i     sky130_fd_sc_hd__dfrbp_1
  ff_q     sky130_fd_sc_hd__dfrbp_1
  dummy_i  sky130_fd_sc_hd__nand2b_1
  dummy_q  sky130_fd_sc_hd__nand2b_1
  drive_i  sky130_fd_sc_hd__clkbuf_2
  drive_ib sky130_fd_sc_hd__clkbuf_2
  drive_q  sky130_fd_sc_hd__clkbuf_2
  drive_qb sky130_fd_sc_hd__clkbuf_2
}
set block [ord::get_db_block]
foreach {name master} $written {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    error "cell $name is missing from the routed divider"
  }
  if { [[$inst getMaster] getName] ne $master } {
    error "cell $name is [[$inst getMaster] getName], not $master"
  }
}

# --------------------------------------------------------------------------
# Slack, derate from the SDC
# --------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# An unconstrained design reports an infinite slack
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path, slack $slack"
  }
}

set out [open $::env(OUT) w]
puts $out "setup_slack_ns $setup"
puts $out "hold_slack_ns $hold"
close $out
