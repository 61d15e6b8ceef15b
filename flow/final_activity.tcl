# Switching activity for the final report's power (ORFS PRE_FINAL_REPORT_TCL). dq and eq carry
# random data, a new bit each ck133 period: 0.5 transitions a ck133 period, high half the time.
# The register port (reg_wr, reg_addr, reg_wdata) is idle and rst_n held high: no transitions
# (given as a density of 0 per second: an activity of 0 stops OpenSTA with a Tcl domain error).
# refclk, ck133 and wck toggle twice a period; registers and gates take the activity that
# OpenSTA propagates from these.
set_power_activity -input_ports [get_ports {dq[*] eq[*]}] -activity 0.5 -duty 0.5 -clock [get_clocks ck133]
set_power_activity -input_ports [get_ports {reg_wr reg_addr[*] reg_wdata[*]}] -density 0 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
