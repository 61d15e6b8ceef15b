# Word clock root buffer

# A generated clock on a divider's own output stops the clock tree builder, so the clock wck goes
# on wck_root, a buffer after the gearbox's toggle flip-flop, and wck_data drives the flip-flop's
# data loads and the port.
set block [ord::get_db_block]
set divider [$block findInst {u_gearbox.wck$_DFF_PN0_}]
if {$divider eq "NULL"} { error "wck_root.tcl: the gearbox's toggle flip-flop u_gearbox.wck\$_DFF_PN0_ is not in the netlist" }
set q_iterm [$divider findITerm Q]
set wck_net [$q_iterm getNet]

# move the flip-flop onto a net of its own, so the port's net keeps its name and one driver
set q_net   [odb::dbNet_create $block wck_q]
set clk_net [odb::dbNet_create $block wck_clk]
$q_iterm disconnect
$q_iterm connect $q_net

# move the clock pins to wck_clk; other loads and the port stay on the port's net
set clocks 0
set others 0
foreach iterm [$wck_net getITerms] {
  if {[[$iterm getMTerm] getName] eq "CLK"} {
    $iterm disconnect
    $iterm connect $clk_net
    incr clocks
  } else {
    incr others
  }
}
incr others [llength [$wck_net getBTerms]]
if {$clocks == 0} { error "wck_root.tcl: no clock pin on the toggle flip-flop's output" }

# Add the two buffers, dont-touch with the flip-flop's net, because the resizer's rebuffering of
# the generated clock's source net stopped OpenROAD in timing-driven placement.
set root [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_8] wck_root]
[$root findITerm A] connect $q_net
[$root findITerm X] connect $clk_net
set data [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_4] wck_data]
[$data findITerm A] connect $q_net
[$data findITerm X] connect $wck_net
$q_net setDoNotTouch 1
$root setDoNotTouch 1
$data setDoNotTouch 1
puts "wck_root.tcl: wck_root drives $clocks clock pins, wck_data $others other loads"

# constrain the new clock root
source $::env(THURLO_SDC)
