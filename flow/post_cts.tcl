# The stock repair after CTS is skipped (SKIP_CTS_REPAIR_TIMING), so the clock is
# made propagated here before setup and hold are repaired. SDC_FILE is unset by this step.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
