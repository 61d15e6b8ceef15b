# Clock fanout split

# The tree builder can leave a clock buffer driving more than Liberty's 8 loads. Give each such net
# one more level of buffers of the driver's own kind, each taking at most 8 loads and placed at
# their centre, so that every load gains the same buffer and the skew stays as built.
set block [ord::get_db_block]
set split 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "CLOCK" && ![string match "clknet_*" [$net getName]]} continue
  set driver ""
  set loads {}
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} { set driver $iterm } elseif {[$iterm isInputSignal]} { lappend loads $iterm }
  }
  if {$driver eq "" || [llength $loads] <= 8 || [llength [$net getBTerms]] > 0} continue
  set master [[$driver getInst] getMaster]
  if {![string match "sg13g2_buf_*" [$master getName]]} continue

  # sort the loads by x so each group is compact
  set loads [lsort -command {apply {{a b} {
    expr {[lindex [[$a getInst] getLocation] 0] - [lindex [[$b getInst] getLocation] 0]}
  }}} $loads]

  # buffer each group at its centre
  set groups [expr {([llength $loads] + 7) / 8}]
  set size [expr {([llength $loads] + $groups - 1) / $groups}]
  for {set g 0} {$g < $groups} {incr g} {
    set members [lrange $loads [expr {$g * $size}] [expr {($g + 1) * $size - 1}]]
    set name "[$net getName]_split$g"
    set new_net [odb::dbNet_create $block $name]
    $new_net setSigType CLOCK
    set buffer [odb::dbInst_create $block $master "${name}_buf"]
    [$buffer findITerm A] connect $net
    [$buffer findITerm X] connect $new_net
    set sx 0
    set sy 0
    foreach iterm $members {
      $iterm disconnect
      $iterm connect $new_net
      lassign [[$iterm getInst] getLocation] x y
      incr sx $x
      incr sy $y
    }
    set n [llength $members]
    $buffer setLocation [expr {$sx / $n}] [expr {$sy / $n}]
    $buffer setPlacementStatus PLACED
  }
  puts "clock_fanout.tcl: [$net getName] split [llength $loads] loads over $groups buffers"
  incr split
}
puts "clock_fanout.tcl: $split nets split"

# connect the new buffers' supplies
global_connect
