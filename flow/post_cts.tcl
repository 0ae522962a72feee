# The tree's buffers and nets are named after the clock port's bit, in_vec[0], with bare
# brackets that the timer can't find again in the extracted SPEF, so they become underscores.
# Synthesis names hold their brackets escaped and are left alone.
proc bare_brackets {name} {
  return [expr {[string first "\[" $name] >= 0 && [string first "\\" $name] < 0}]
}
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[bare_brackets $name]} {
    $inst rename [string map {"\[" _ "\]" _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[bare_brackets $name] && [llength [$net getBTerms]] == 0} {
    $net rename [string map {"\[" _ "\]" _} $name]
  }
}

# repair with the tree's latency: the SDC propagates the clock once the tree is built
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
