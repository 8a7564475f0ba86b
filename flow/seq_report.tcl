# Sign-off figures of the routed tobline_seq at one flow corner, run by tools/seq_flow.py in
# a session of its own for each corner (one Liberty loaded: with both in one session the
# generated clock CLKD's latency mixes them). Reads the flow's final database and extracted
# parasitics and the project's constraints; prints "name = number" lines. Environment:
# SEQ_RESULTS (the flow's results folder), SEQ_SDC (flow/constraint.sdc), SEQ_LIB (the
# corner's Liberty), SEQ_CORNER (its name).
set corner $::env(SEQ_CORNER)
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
# DOUT's hold kept in (flow/constraint.sdc), judged below as a margin.
set ::seq_judge_dout_hold 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# Time the set and clear arcs of the flops too: the strobes fall and CLE rises through them.
set sta_preset_clear_arcs_enabled 1

proc is_dout { pe } {
  return [string match "DOUT*" [get_full_name [get_property $pe startpoint]]]
}

# A setup path end at a command latch's D (u_lat_*): the command passes the open latch, so
# STA borrows time there and reports a slack of 0 while the borrow is within the latch's
# open half (a negative slack past it); the time borrowed is charged to the paths from the
# latch to the strobe flops, which are judged as usual.
proc is_latch_d { pe } {
  return [string match "u_lat_*/D" [get_full_name [get_property $pe endpoint]]]
}

# Worst slack over every constrained path end; DOUT's hold paths apart (dout = 1 keeps only
# them, 0 leaves them out); a latch's D on setup only when it fails (is_latch_d).
proc worst_slack { delay dout } {
  set worst ""
  foreach pe [find_timing_paths -path_delay $delay -group_path_count 1000 \
                -endpoint_path_count 4 -sort_by_slack] {
    if { $delay == "min" && [is_dout $pe] != $dout } { continue }
    set s [get_property $pe slack]
    if { $delay == "max" && [is_latch_d $pe] && $s >= 0 } { continue }
    if { $worst == "" || $s < $worst } { set worst $s }
  }
  if { $worst == "" } {
    puts "Error: no constrained $delay path"
    exit 1
  }
  return $worst
}

# Latest or earliest arrival (ns) over the path ends given, from the last point of each path.
proc arrival { pes pick } {
  set val ""
  foreach pe $pes {
    set a [get_property [lindex [get_property $pe points] end] arrival]
    if { $val == "" || ($pick == "max" && $a > $val) || ($pick == "min" && $a < $val) } {
      set val $a
    }
  }
  if { $val == "" } {
    puts "Error: no timing path for an arrival"
    exit 1
  }
  return $val
}

set setup [worst_slack max 0]
set hold [worst_slack min 0]

# Decoder settle: RA, CA and DIN settle before the first strobe rises at the macro's pins.
set addr_late [arrival [find_timing_paths -path_delay max -to [get_ports {RA[*] CA[*] DIN[*]}] \
  -group_path_count 100 -endpoint_path_count 2 -unconstrained] max]
set strobe_early [arrival [find_timing_paths -path_delay min \
  -rise_to [get_ports {DRN WWLS RWLS RDE}] -group_path_count 100 -unconstrained] min]
set settle [expr {$strobe_early - $addr_late}]

# DOUT's hold at the Q flops: DOUT taken to move at the falling edge itself (input delay 0),
# plus RDE's earliest fall after that edge (the macro's sense then adds its own delay, not
# counted).
set rde_fall [expr {[arrival [find_timing_paths -path_delay min -fall_from [get_ports CLK] \
  -through [get_pins u_rde/RESET_B] \
  -fall_to [get_ports RDE] -unconstrained] min] - 10.0}]
set dout_hold [expr {[worst_slack min 1] + $rde_fall}]

puts [format "%s_setup_slack_ns = %.3f" $corner [expr {min($setup, $settle)}]]
puts [format "%s_hold_slack_ns = %.3f" $corner [expr {min($hold, $dout_hold)}]]
puts [format "%s_sta_setup_ns = %.3f" $corner $setup]
puts [format "%s_sta_hold_ns = %.3f" $corner $hold]
puts [format "%s_settle_margin_ns = %.3f" $corner $settle]
puts [format "%s_rde_fall_ns = %.3f" $corner $rde_fall]
puts [format "%s_dout_hold_margin_ns = %.3f" $corner $dout_hold]
