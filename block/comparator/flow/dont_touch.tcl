# Gated and sleep nets kept whole

# Mark the nets that cvg cells drive and the nets on their sleep pins. Mark nets, not
# cells, because global_connect skips dont-touch instances.
set marked 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match cvg_* [[$inst getMaster] getName]]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$iterm getSigType] ne "SIGNAL"} {
      continue
    }
    if {[$iterm isOutputSignal] || [[$iterm getMTerm] getName] in {S S_B}} {
      $net setDoNotTouch 1
      incr marked
    }
  }
}
puts "dont_touch: $marked pins on gated or sleep nets"
