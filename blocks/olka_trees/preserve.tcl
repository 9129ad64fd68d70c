# Our cells and the foot nets stay as instantiated: no resizing, buffering or removal.
# This runs before the floorplan's dead-logic pass, which would drop the foot (it has
# no output). Supplies are joined first, because global_connect skips dont_touch cells.
set olka_cells [get_cells -filter "ref_name =~ olka_*"]
if {[llength $olka_cells] == 0} {
    error "no OLKA cell in the block"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $olka_cells
set_dont_touch [get_nets {foot_p foot_q}]
puts "preserve: [llength $olka_cells] OLKA instances and the foot nets are dont_touch"
