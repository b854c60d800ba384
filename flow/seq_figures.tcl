# Figures of the routed sequencer, read from the flow's 6_final.odb in a fresh openroad
# session (openroad -exit). Run by scripts/seq_flow.sh, one session for each use:
#   SEQ_STEP=timing  one corner alone: SEQ_LIB (its Liberty), SEQ_RCX (its extraction rules),
#                    SEQ_CORNER (its name); prints setup_slack_CORNER_ns and hold_slack_CORNER_ns.
#   SEQ_STEP=drc     the router's DRC and the antenna check on the final layout; writes
#                    SEQ_OUT/final_drc.rpt and prints drc_markers and antenna_nets.
# Any error exits non-zero, so a figure that cannot be read is never printed.

proc need {name} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } { error "seq_figures: $name is not set" }
  return $::env($name)
}
proc need_file {name} {
  set f [need $name]
  if { ![file exists $f] } { error "seq_figures: missing $f" }
  return $f
}

set step [need SEQ_STEP]
set out [need SEQ_OUT]

if { $step eq "timing" } {
  set corner [need SEQ_CORNER]
  read_liberty [need_file SEQ_LIB]
  read_db [need_file SEQ_ODB]
  read_sdc [need_file SEQ_SDC]
  set_propagated_clock [all_clocks]
  # Parasitics of the routed wires at this corner's RC, through a SPEF as the flow does.
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [need_file SEQ_RCX]
  set spef $out/seq_$corner.spef
  write_spef $spef
  read_spef $spef
  # The 5 % derate, early and late (the SDC sets the same).
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_parasitic_annotation -report_unannotated
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
  report_checks -unconstrained -path_delay min_max -group_path_count 1 -endpoint_path_count 1
  foreach {what dir} {setup max hold min} {
    set s [sta::time_sta_ui [sta::worst_slack_cmd $dir]]
    # No constrained path gives an infinite slack: that is a missing figure, not a pass.
    if { ![string is double -strict $s] || abs($s) > 1e6 } {
      error "seq_figures: no $what slack at $corner ($s)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $what $corner $s]
  }
} elseif { $step eq "drc" } {
  read_db [need_file SEQ_ODB]
  set rpt $out/final_drc.rpt
  file delete -force $rpt
  drt::check_drc -output_file $rpt
  if { ![file exists $rpt] } { error "seq_figures: check_drc wrote no report" }
  set fh [open $rpt]
  set markers [regexp -all -line {^\s*violation type:} [read $fh]]
  close $fh
  puts "drc_markers = $markers"
  puts "antenna_nets = [check_antennas -report_file $out/final_antennas.rpt]"
} else {
  error "seq_figures: unknown SEQ_STEP $step"
}
