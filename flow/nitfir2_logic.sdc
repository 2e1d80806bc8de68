# Timing constraints of nitfir2_logic

set period 18.52
create_clock -name CLK54 -period $period [get_ports CLK54]
set_input_transition 0.2 [all_inputs]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# RST_N, TE and SEL get a fifth of the period after the rising edge of CLK54.
# RST_N is synchronised inside, and this budget lets the recovery and removal of
# both synchroniser flops be timed.
set inputs [get_ports {RST_N TE SEL[*]}]
set_input_delay -max [expr {0.2 * $period}] -clock CLK54 $inputs
set_input_delay -min 0 -clock CLK54 $inputs

# Switch lines of each half, with the edge that turns each one on. A true line
# turns on as it rises and a complement line as it falls.
set p1_lines {}
set p2_lines {}
foreach {path sample transfer} {A p1_lines p2_lines B p2_lines p1_lines} {
  for {set j 0} {$j < 4} {incr j} {
    lappend $sample "SE_$path\[$j\] rise" "SD_$path\[$j\] rise" "SDB_$path\[$j\] fall"
  }
  lappend $sample "RE_$path rise" "RD_$path rise" "RDB_$path fall"
  for {set i 0} {$i < 16} {incr i} {
    lappend $transfer "TR_$path\[$i\] rise"
  }
  lappend $transfer "XD_$path rise" "XDB_$path fall" "MX_$path rise" "MXB_$path fall"
}
lappend p1_lines "CK1 rise" "CK1B fall"
lappend p2_lines "CK2 rise" "CK2B fall"

# Loads of the switch gates, about 1.34 fF/um for NMOS and 1.07 fF/um for PMOS
# with a few fF of wire, the same as in the logic phases bench
set loads {
  SE_* 0.022  SD_* 0.065  SDB_* 0.100  XD_* 0.130  XDB_* 0.200
  RE_* 0.045  RD_* 0.050  RDB_* 0.077  MX_* 0.370  MXB_* 0.580
  CK1 0.015  CK1B 0.015  CK2 0.015  CK2B 0.015  CMR 0.100  CMRB 0.150  DACCLK 0.050
}
foreach {pattern load} $loads {
  set_load $load [get_ports $pattern]
}

# transfer switches of 1, 3, 8 and 1 um on the nodes of each bank
for {set i 0} {$i < 16} {incr i} {
  set load [lindex {0.005 0.007 0.014 0.005} [expr {$i % 4}]]
  set_load $load [get_ports "TR_A\[$i\] TR_B\[$i\]"]
}

# DACCLK and the CMFB reset lines must settle before the next rising edge of
# CLK54. The switch lines get no output delay, because their gaps are timed by
# data checks below, and OpenSTA drops a data check at a port with an output delay.
set_output_delay 0 -clock CLK54 [get_ports {DACCLK CMR CMRB}]

# Each phase gate's B input, a later tap of the delay line, starts the phase,
# and its A input ends it. A rising A or a falling B arrives while the other
# input holds the gate, so neither edge passes.
foreach gate {u_p1_early_sample u_p1_early_transfer u_p1_delayed u_p2_early_sample u_p2_early_transfer u_p2_delayed} {
  set_false_path -rise_through [get_pins $gate/A]
  set_false_path -fall_through [get_pins $gate/B]
}

# In reset, path A's sampling lines and both multiplexers follow the P2 phases
# through their B1 terms, as path B's sampling lines do, and every other line
# rests. The gaps matter while the paths run, when those terms stay high, so no
# edge passes the B1 inputs.
set_false_path -through [get_pins {u_path_a.bank*.held.u_s?/B1 u_path_?.u_mx/B1}]

# The selects change on the falling edge, in the middle of the half in which
# their phase is off, so they make no edge on a switch line. Only the edges from
# the delay line, on the rising edge, meet at the gaps.
set lines {}
foreach line [concat $p1_lines $p2_lines] {
  lappend lines [lindex $line 0]
}
set_false_path -fall_from [get_clocks CLK54] -through [get_ports $lines]

# Gaps between halves. Every line of the half that ends must be off 0.25 ns
# before any line of the next half comes on. A data check's setup is timed on
# the same edge, with the late arrival of the line going off against the early
# arrival of the line coming on.
set gap 0.25
foreach {ending next} [list $p1_lines $p2_lines $p2_lines $p1_lines] {
  foreach off $ending {
    lassign $off off_line off_on
    set off_edge [expr {$off_on eq "rise" ? "fall" : "rise"}]
    foreach on $next {
      lassign $on on_line on_edge
      set_data_check -${on_edge}_from [get_ports $on_line] -${off_edge}_to [get_ports $off_line] -setup $gap
    }
  }
}

# Path B samples on the CLK54 edge that ends P2, so its top plates must open
# within 2 ns of that edge, before the DAC moves.
set_max_delay 2 -rise_from [get_clocks CLK54] -fall_to [get_ports {SE_B[*]}]
