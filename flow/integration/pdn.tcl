# -----------------------------------------------------------------------------
# pdn.tcl  Platform power grid with a grid over the macro
# -----------------------------------------------------------------------------
# ============================================================================
# Global connections
# ============================================================================
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}

# The macro's vdd is the core supply in this run.
add_global_connection -net {VDD} -inst_pattern {^u_rom$} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -inst_pattern {^u_rom$} -pin_pattern {^vss$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ============================================================================
# Standard-cell grid
# ============================================================================
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring    -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
                -core_offsets {4.5} -connect_to_pads
add_pdn_stripe  -grid {grid} -layer {Metal1}    -width {0.44}  -pitch {7.56} -offset {0} \
                -followpins -extend_to_core_ring
add_pdn_stripe  -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
                -extend_to_core_ring
add_pdn_stripe  -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
                -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# ============================================================================
# Macro grid
# ============================================================================
# The macro's vdd and vss are vertical Metal4 straps, parallel to TopMetal1.
# Horizontal Metal5 stripes cross both and carry the vias between them.
define_pdn_grid -name {macro} -voltage_domains {CORE} -macro -instances {u_rom} \
                -halo {1.0 1.0}
add_pdn_stripe  -grid {macro} -layer {Metal5} -width {1.600} -pitch {8.0} -offset {2.0}
add_pdn_connect -grid {macro} -layers {Metal4 Metal5}
add_pdn_connect -grid {macro} -layers {Metal5 TopMetal1}
