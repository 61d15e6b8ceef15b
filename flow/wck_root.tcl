# The word clock's gate (ORFS POST_SYNTH_TCL). A generated clock on a divider's own output stops
# the clock tree builder, so it goes on a gate after the register ('signoff help closing', every
# kit). rtl/gearbox.sv drives wck straight from its toggle flip-flop, so the flow puts the gate
# in here:
#   wck_root  (sg13g2_buf_8): the flip-flop's output to every flip-flop clock pin (CLK) it drove;
#             the SDC puts the generated clock wck on wck_root/X;
#   wck_data  (sg13g2_buf_4): the flip-flop's output to everything else it drove (the gearbox's
#             own data uses of wck and the output port wck).
# The flip-flop's output net and both buffers are dont-touch: with the generated clock's source
# path through that net, the resizer's rebuffering of it stopped OpenROAD (an assertion in
# sta::RequiredCmp::requiredsSave from rsz::Rebuffer::fullyRebuffer in timing-driven placement).
# The SDC is then read again.
set block [ord::get_db_block]
set divider [$block findInst {u_gearbox.wck$_DFF_PN0_}]
if {$divider eq "NULL"} { error "wck_root.tcl: the gearbox's toggle flip-flop u_gearbox.wck\$_DFF_PN0_ is not in the netlist" }
set q_iterm [$divider findITerm Q]
set q_net [$q_iterm getNet]
set clk_net  [odb::dbNet_create $block wck_clk]
set data_net [odb::dbNet_create $block wck_q_data]
set clocks 0
set others 0
foreach iterm [$q_net getITerms] {
  if {[$iterm getInst] eq $divider} continue
  $iterm disconnect
  if {[[$iterm getMTerm] getName] eq "CLK"} {
    $iterm connect $clk_net
    incr clocks
  } else {
    $iterm connect $data_net
    incr others
  }
}
foreach bterm [$q_net getBTerms] {
  $bterm disconnect
  $bterm connect $data_net
  incr others
}
if {$clocks == 0} { error "wck_root.tcl: no clock pin on the toggle flip-flop's output" }
set root [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_8] wck_root]
[$root findITerm A] connect $q_net
[$root findITerm X] connect $clk_net
set data [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_4] wck_data]
[$data findITerm A] connect $q_net
[$data findITerm X] connect $data_net
$q_net setDoNotTouch 1
$root setDoNotTouch 1
$data setDoNotTouch 1
puts "wck_root.tcl: wck_root drives $clocks clock pins, wck_data $others other loads"
source $::env(THURLO_SDC)
