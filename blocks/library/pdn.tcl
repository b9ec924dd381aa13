# GLOBAL CONNECTIONS

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# GRID

# The platform grid puts rings on the top metals and needs a core of 100 um
# or more. This core is nine rows high, so the grid is Metal1 followpins with
# TopMetal1 straps, and the straps are the supply pins.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {19.2} -spacing {7.4} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
