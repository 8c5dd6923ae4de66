# Worst setup and hold slack of the routed sequencer at each corner, on the flow's parasitics
set results $::env(MICWAKE_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(MICWAKE_SDC)
read_spef $results/6_final.spef

# This OpenSTA keeps corners as scenes and its report_worst_slack takes no corner, so the
# timer is asked for each scene directly.
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "$corner setup [sta::worst_slack_scene $scene max]"
  puts "$corner hold [sta::worst_slack_scene $scene min]"
}
