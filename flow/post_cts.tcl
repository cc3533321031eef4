# After the tree: propagated clocks, the SDC again, then setup and hold repair
set ::clock_tree_built 1
read_sdc $::env(OCTAPHASE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
