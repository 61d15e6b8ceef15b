// Logic port recorder
`timescale 1ps/1fs
module ports_tap (
  input logic        rst_n,
  input logic        refclk,
  input logic        ck133,
  input logic [7:0]  dq,
  input logic [7:0]  eq,
  input logic        reg_wr,
  input logic [5:0]  reg_addr,
  input logic [15:0] reg_wdata,
  input logic        ready,
  input logic [3:0]  state,
  input logic [4:0]  band,
  input logic [6:0]  integ
);
  int    fd = 0;
  string path;

  // open the port file named by +ports
  initial begin
    if ($value$plusargs("ports=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "ports_tap: cannot write %s", path);
      $fdisplay(fd, "# t_ps rst_n refclk ck133 dq eq reg_wr reg_addr reg_wdata");
    end
  end

  // write every input change
  always @(rst_n, refclk, ck133, dq, eq, reg_wr, reg_addr, reg_wdata)
    if (fd != 0)
      $fdisplay(fd, "i %0.3f %b %b %b %02h %02h %b %02h %04h", $realtime, rst_n, refclk, ck133, dq, eq,
                reg_wr, reg_addr, reg_wdata);

  // write the outputs the replay compares, mid-cycle
  always @(negedge ck133)
    if (fd != 0) $fdisplay(fd, "o %0.3f %b %01h %02h %02h", $realtime, ready, state, band, integ);

  final if (fd != 0) $fclose(fd);
endmodule

// bind the recorder to the logic
bind thurlo_logic ports_tap u_ports_tap (.*);
