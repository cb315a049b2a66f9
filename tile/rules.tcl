# Template values come from `usher rules`, so that the flow holds no layout number of its own.
proc rules_value {name} {
  set usher [expr {[info exists ::env(USHER)] ? $::env(USHER) : "target/release/usher"}]
  set rules [expr {[info exists ::env(RULES)] ? $::env(RULES) : "tech/rules.toml"}]
  return [exec $usher rules --rules $rules --get $name]
}

# An empty report means no violation; anything else must be a list of violations.
proc router_violations {report} {
  if {![file exists $report]} {
    error "the router wrote no violation report $report"
  }
  set channel [open $report]
  set text [read $channel]
  close $channel
  set count 0
  foreach line [split $text "\n"] {
    if {[regexp {^violation type: } $line]} {
      incr count
    } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs|bbox)\M} $line]} {
      error "$report: unparsed line \"$line\""
    }
  }
  return $count
}

# Masters of a block's instances that no Liberty read so far describes.
proc masters_without_liberty {block} {
  set missing {}
  foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[llength [get_lib_cells -quiet */$master]] == 0 && [lsearch -exact $missing $master] < 0} {
      lappend missing $master
    }
  }
  return [lsort $missing]
}
