# pdn.tcl -- the blocks' power grid (ORFS PDN_TCL): the ihp-sg13g2 platform's grid
# ($FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl) with its TopMetal1/TopMetal2 straps at half the
# pitch and offset, nothing else changed: the same ring, the same Metal1 followpins on every
# row and the same via stacks from the rails up to TopMetal1 under each strap.
#
# Why: the platform's straps (pitch 75.6 um, offset 13.6 um) need a core of at least
# 13.6 + 2 x 2.2 + 35.6 = 53.6 um in both directions (PDN-0185 below that), i.e. 2870 um^2;
# add8 and mul4 at CORE_UTILIZATION 65 % have cores of about 45 um. At pitch 37.8 um and
# offset 6.8 um the pair of straps needs 6.8 + 2 x 2.2 + 16.7 = 27.9 um. Ours and the twins
# use the same grid; it drops more via stacks onto the rails than the platform's, not fewer.
####################################
# global connections
####################################
# standard cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
#####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {37.8} -offset {6.8} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {37.8} -offset {6.8} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
