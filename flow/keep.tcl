# Keep the kit cells of the RTL and their nets from resizing and buffering. The
# nets that a kept cell reads are kept too, because the resizer stops with an
# error where it wants a buffer in front of a kept pin. The flops sit on CLK54 and
# on the resets, which the clock tree and the resizer must reach, so only the nets
# that they drive are kept, and the synchronised reset, which fans out to every
# register of the sequencer, is left free as well.
set block [ord::get_db_block]
set list [open $::env(FLOW_KIT_CELLS)]
while {[gets $list line] >= 0} {
  set name [string map {[ \\[ ] \\]} [lindex $line 0]]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "kit cell $name is missing from the netlist"
  }
  set flop [expr {[$inst findITerm CLK] ne "NULL"}]
  if {!$flop} {
    $inst setDoNotTouch 1
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] in {POWER GROUND} || [$net getName] eq "reset_sync_n"} {
      continue
    }
    if {!$flop || [$iterm isOutputSignal]} {
      $net setDoNotTouch 1
    }
  }
}
close $list
