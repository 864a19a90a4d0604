# ============================================================================
# synth.tcl  Map the wake-up sequencer to the kit's standard cells
# ============================================================================

# Run from the project root as `TMPDIR=/tmp yosys -c flow/synth.tcl`. abc
# hangs with a long TMPDIR or with TERM unset.

yosys -import

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set output   build/lavis_sequencer.json

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

# The kit cells go in as black boxes first, so the clock gate instantiated
# in the RTL survives as the one cell on the clock.
read_liberty -lib $liberty
read_slang rtl/lavis_sequencer.sv --top lavis_sequencer

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------

# No FSM recoding, so the state flops keep the encoding that the clock
# enable and the outputs decode.
synth -top lavis_sequencer -flatten -nofsm

set exclusions {}
foreach cell $dont_use { lappend exclusions -dont_use $cell }

dfflibmap -liberty $liberty {*}$exclusions
abc -liberty $liberty {*}$exclusions
opt_clean -purge

# ----------------------------------------------------------------------------
# Constants and checks
# ----------------------------------------------------------------------------

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -noinit
stat -liberty $liberty

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir build
write_json $output
