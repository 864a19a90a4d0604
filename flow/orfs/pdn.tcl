# ============================================================================
# pdn.tcl  Platform power grid around the kept clock gate
# ============================================================================

# A do-not-touch instance is skipped by global_connect, so the clock gate is
# released while the platform grid connects the supplies, then held again.
set gate [get_cells clock_gate]
unset_dont_touch $gate
source $::env(PLATFORM_DIR)/pdn.tcl
set_dont_touch $gate
