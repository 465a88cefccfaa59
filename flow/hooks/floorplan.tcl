# ==========================================================================
# floorplan.tcl   Supplies and dont_touch for the divider's cells
# ==========================================================================

# The grid's global connection skips dont_touch cells, so their supply pins
# are joined here first
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Dead-logic removal would take the dummy loads, whose outputs are unread,
# and repair could resize one driver and not its partner
set kept [get_cells *]
if { [llength $kept] < 8 } {
  error "only [llength $kept] cells to keep, the RTL has eight"
}
set_dont_touch $kept
puts "dont_touch on [llength $kept] cells"

# No buffer may land on one flip-flop output and not on the others
set outputs [get_nets {q_i q_n_i q_q q_n_q LOI LOIB LOQ LOQB}]
if { [llength $outputs] != 8 } {
  error "found [llength $outputs] of the eight flip-flop and LO nets"
}
set_dont_touch $outputs
