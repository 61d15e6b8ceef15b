# Thurlo logic constraints
source /opt/signoff/sdc.tcl

# ---- corner figures (ns, pF) -------------------------------------------------------------------
# CK133 is the highest half-rate clock the band search can select at the corner over supply and
# temperature, divided by 4, and DQ/EQ change between dq_fall_min and dq_fall_max after CK133 falls
# over the demux bench's runs at the corner (design notes, Logic's flow). Without THURLO_CORNER
# (the flow's own session) the slow corner's figures apply; typ reports power only, at the locked
# lane's clock.
set corner slow
set flow_session 1
if {[info exists ::env(THURLO_CORNER)]} {
  set corner $::env(THURLO_CORNER)
  set flow_session 0
}

# pick the corner's figures
switch -- $corner {
  slow    { set ck133_mhz [expr {593.0 / 4}];  set dq_fall_max 0.148; set dq_fall_min 0.049 }
  fast    { set ck133_mhz [expr {853.1 / 4}];  set dq_fall_max 0.078; set dq_fall_min 0.031 }
  typ     { set ck133_mhz [expr {531.25 / 4}]; set dq_fall_max 0.148; set dq_fall_min 0.049 }
  default { error "thurlo_logic.sdc: unknown THURLO_CORNER $corner (slow, fast, typ)" }
}

# periods
set ck133_period [expr {1000.0 / $ck133_mhz}]
set word_period  [expr {2.0 * $ck133_period}]

# ---- clocks ------------------------------------------------------------------------------------
create_clock -name ck133 -period $ck133_period [get_ports ck133]

# wck = ck133 / 2 from the gearbox's toggle flip-flop. The clock goes on wck_root, the buffer after
# that flip-flop (flow/wck_root.tcl), because a generated clock on a divider's own output stops the
# clock tree builder. Before wck_root exists (the synthesised netlist) it goes on the flip-flop.
set wck_source [get_pins -quiet wck_root/X]
if {![llength $wck_source]} { set wck_source [get_pins {u_gearbox.wck$_DFF_PN0_/Q}] }
create_generated_clock -name wck -source [get_ports ck133] -divide_by 2 $wck_source

# refclk, 100 ppm fast
create_clock -name refclk -period [expr {1000.0 / (66.40625 * 1.0001)}] [get_ports refclk]

# refclk crosses to the word clock only through the two-flop synchronisers of rtl/fwd.sv and
# rtl/watchdog.sv, and the window length is held for two reference cycles before it is taken
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks {ck133 wck}]

# Setup uncertainty 0.15 ns covers the recovered clock's dither (0.148 UIpp at most, design notes,
# Lane), which CK133 and the word clock inherit
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports: drive and load ---------------------------------------------------------------------
# sg13g2_buf_4 stands in for the demux's and the host's drivers; the demux's outputs are sized for
# 20 fF of wiring to the logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Liberty's fanout limit is 8, clocks too. The flow's own session repairs to 7, because routing may
# add an antenna diode to a net afterwards.
set_max_fanout [expr {$flow_session ? 7 : 8}] [current_design]

# ---- dq, eq ------------------------------------------------------------------------------------
# The demux launches on CK133 falling and the gearbox captures on the next rising edge.
set_input_delay -clock ck133 -clock_fall -max $dq_fall_max [get_ports {dq[*] eq[*]}]
set_input_delay -clock ck133 -clock_fall -min $dq_fall_min [get_ports {dq[*] eq[*]}]

# ---- the word-clock interface ------------------------------------------------------------------
# Give 30 % of the word period each side outside the logic and leave 40 % for the register read,
# whose data follow reg_addr through the read multiplexer in the same word. The flow reads this
# file again once the tree is built, and the budgets then count from the word clock's mean arrival
# at its registers.
set outside [at_mean_arrival wck]
set port_budget [expr {0.3 * $word_period}]

# word-clock ports
set wck_in  [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set wck_out [get_ports {reg_rdata[*] os_s os_m[*] band[*] integ[*] shift[*] rx_data[*]
                        rx_edge[*] ready fault fault_code[*] state[*]}]
set_input_delay  {*}$outside -max $port_budget $wck_in
set_input_delay  {*}$outside -min 0.0 $wck_in
set_output_delay {*}$outside -max $port_budget $wck_out
set_output_delay {*}$outside -min 0.0 $wck_out

# The port wck leaves from the toggle flip-flop ahead of the tree, so its edges lie within half a
# word period of the registers' mean arrival, either side
set_output_delay {*}$outside -max [expr {$word_period / 2}] [get_ports wck]
set_output_delay {*}$outside -min [expr {$word_period / 2}] [get_ports wck]

# ---- exceptions --------------------------------------------------------------------------------
# rst_n is the asynchronous power-on reset, released through rtl/rst_sync.sv on each clock; its
# arrival only names a clock for it
set_input_delay -clock ck133 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The gearbox's stage (rtl/gearbox.sv) loads only on the CK133 edge where wck falls, so the wck
# rising edge that takes it sees the next load one CK133 period later: its hold to wck is checked
# against that load, not against the CK133 edge that coincides with the capture
set_multicycle_path 1 -hold -start -from [get_cells {u_gearbox.stage_d* u_gearbox.stage_e*}] \
  -to [get_clocks wck]
