# Constraints of the logic (rtl/thurlo_logic.sv) for its OpenROAD flow (flow/config.mk).
# Units: ns, pF. Read twice by the flow: before the clock tree (ideal clocks) and after it, with
# ::clock_tree_built set (flow/post_cts.tcl), when the register interface's budgets count from
# the word clock's mean arrival at its registers ('signoff help timing').
source /opt/signoff/sdc.tcl

# ---- clocks ----------------------------------------------------------------------------------
# ck133: CK133 from the demux at the highest frequency the band search can select (band 31,
# integ 127, fast corner): cover_hi_mhz = 842.274 MHz for the half-rate clock (bench vco, fast,
# CI run of commit 029fb37); CK133 = 842.274 / 4 = 210.57 MHz.
create_clock -name ck133 -period 4.749 [get_ports ck133]

# wck = ck133 / 2, the gearbox's toggle flip-flop (rtl/gearbox.sv). The clock is put on the
# output of wck_root, the gate after that flip-flop that drives every word-domain clock pin
# (flow/wck_root.tcl adds it to the synthesised netlist; a generated clock on the flip-flop's own
# output stops the clock tree builder: 'signoff help closing'). Read once before wck_root exists
# (the synthesised netlist as read), the clock goes on the flip-flop's output instead.
set wck_source [get_pins -quiet wck_root/X]
if {![llength $wck_source]} { set wck_source [get_pins {u_gearbox.wck$_DFF_PN0_/Q}] }
create_generated_clock -name wck -source [get_ports ck133] -divide_by 2 $wck_source

# refclk: the bench reference, 66.40625 MHz x (1 + 1e-4) at most (the architecture, Logic:
# fwd; the specification, section 2): 1 / 66.41289 MHz = 15.057 ns.
create_clock -name refclk -period 15.057 [get_ports refclk]

# refclk is asynchronous to ck133 and wck: the fwd's window marks and request and the watchdog
# cross by two-flop synchronisers (rtl/fwd.sv, rtl/watchdog.sv), the window length (sel) held
# steady for >= 2 reference cycles before it is taken (rtl/fwd.sv).
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks {ck133 wck}]

# Setup uncertainty 0.15 ns: the recovered clock's dither, up to 0.148 UIpp = 139 ps (the design
# notes, Lane), which CK133 and the word clock inherit. Hold uncertainty 0.05 ns: the flow's own
# margin for same-edge checks.
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5 % early and late on cells and nets ('signoff help timing', sdc).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports: drive and load -------------------------------------------------------------------
# No Liberty view of the demux or of the host exists: sg13g2_buf_4 stands in for every driver
# ('signoff help timing', port defaults), 0.02 pF for every load (the demux's outputs are sized
# for 20 fF of wiring to the logic: the design review, L10).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
# Liberty's fanout limit, 8, on every net, clocks too ('signoff help closing', ihp-sg13g2)
set_max_fanout 8 [current_design]

# ---- dq, eq: the demux-to-logic contract -----------------------------------------------------
# DQ/EQ change on CK133 falling and are captured on its rising edge (the architecture, "The
# demux-to-logic contract"). The demux gives, at its shortest period (841.1 MHz CKI, CK133
# 210.3 MHz), setup >= 2.236 ns and hold >= 2.414 ns to CK133 rising at its pins over every
# corner (bench demux, CI run of 029fb37: setup_ps_short 2236.24 at slow -40 C, hold_ps_short
# 2413.89 at fast 105 C). So the data arrive 4.749 - 2.236 = 2.513 ns after a rising edge at the
# latest and stay until 2.414 ns after the next.
set_input_delay -clock ck133 -max 2.513 [get_ports {dq[*] eq[*]}]
set_input_delay -clock ck133 -min 2.414 [get_ports {dq[*] eq[*]}]

# ---- the word-clock interface: the logic's own budget ----------------------------------------
# The register port, the codes to the slice (os_s, os_m, band, integ, shift), the words
# (rx_data, rx_edge) and the status (ready, fault, fault_code, state) are timed on wck, against
# its mean arrival at the word-domain registers. Budget: 30 % of the word period (0.3 x 9.498 =
# 2.849 ns) to each side outside the logic, 40 % (3.799 ns) left for the register read, whose
# data follow reg_addr through the read multiplexer in the same word (rtl/regs.sv). An input
# arrives at most 2.849 ns after a wck rising edge and holds until that edge (0 ns); an output
# is valid at most 2.849 ns before the next rising edge and changes no earlier than the rising
# edge that launches it (0 ns).
set outside [at_mean_arrival wck]
set wck_in  [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set wck_out [get_ports {reg_rdata[*] os_s os_m[*] band[*] integ[*] shift[*] rx_data[*]
                        rx_edge[*] ready fault fault_code[*] state[*]}]
set_input_delay  {*}$outside -max 2.849 $wck_in
set_input_delay  {*}$outside -min 0.0   $wck_in
set_output_delay {*}$outside -max 2.849 $wck_out
set_output_delay {*}$outside -min 0.0   $wck_out
# The word clock itself leaves by the port wck, taken from the toggle flip-flop ahead of the
# clock tree: its edges lie within half a word period (4.749 ns) of the registers' mean arrival,
# either side (-max: at most 4.749 ns after it; -min: at most 4.749 ns before it).
set_output_delay {*}$outside -max 4.749 [get_ports wck]
set_output_delay {*}$outside -min 4.749 [get_ports wck]

# ---- exceptions ------------------------------------------------------------------------------
# rst_n is the asynchronous power-on reset: it asserts at any time and releases through the
# reset synchronisers of rtl/rst_sync.sv, one on each clock. Its arrival (0 ns on ck133) only
# names a clock for it; no path from it is timed.
set_input_delay -clock ck133 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The gearbox's word registers (rx_data, rx_edge) load only on the ck133 edge where wck falls
# (rtl/gearbox.sv: 'if (wck)'), never on the edge where wck rises: after a wck rising edge their
# next launch is one ck133 period later, so their hold to wck is checked against that launch.
set_multicycle_path 1 -hold -start -from [get_cells {u_gearbox.rx_data* u_gearbox.rx_edge*}] \
  -to [get_clocks wck]
