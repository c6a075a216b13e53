# supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# grid
# The rows' Metal1 rails are tied by one VDD and one VSS strap on Metal4,
# which are also the block's supply pins. The logic draws nanoamps when idle,
# so no ring and no TopMetal straps are needed.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {1.2} -pitch {40} -offset {3.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
