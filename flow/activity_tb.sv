// Gate-level port replay
`timescale 1ps/1fs
module activity_tb;
  // ports
  reg         rst_n = 1'b1, refclk = 1'b0, ck133 = 1'b0;
  reg  [7:0]  dq = 8'd0, eq = 8'd0;
  reg         reg_wr = 1'b0;
  reg  [5:0]  reg_addr = 6'd0;
  reg  [15:0] reg_wdata = 16'd0;
  wire [15:0] reg_rdata, rx_data, rx_edge;
  wire        os_s, wck, ready, fault;
  wire [5:0]  os_m;
  wire [4:0]  band, shift;
  wire [6:0]  integ;
  wire [3:0]  fault_code, state;

  thurlo_logic dut (
    .rst_n(rst_n), .refclk(refclk), .ck133(ck133), .dq(dq), .eq(eq), .reg_wr(reg_wr),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .os_s(os_s), .os_m(os_m),
    .band(band), .integ(integ), .shift(shift), .wck(wck), .rx_data(rx_data), .rx_edge(rx_edge),
    .ready(ready), .fault(fault), .fault_code(fault_code), .state(state));

  // replay state
  integer     fd, n, lines = 0, compared = 0, mismatches = 0, dumping = 0;
  real        t, settle_ps = 2.0e6, t_ready = -1.0, t_dump = -1.0;
  reg  [8*8:1] kind;
  reg         r_rst, r_ref, r_ck, r_wr, o_ready;
  reg  [7:0]  r_dq, r_eq, o_band, o_integ;
  reg  [5:0]  r_addr;
  reg  [15:0] r_wdata;
  reg  [3:0]  o_state;
  reg  [1023:0] path, vcd;

  initial begin
    // read the options and open the port file
    if (!$value$plusargs("ports=%s", path)) $fatal(1, "activity_tb: no +ports");
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity_tb: no +vcd");
    if ($value$plusargs("settle_ps=%f", t)) settle_ps = t;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "activity_tb: cannot read %0s", path);

    // skip the header
    n = $fgets(path, fd);

    // apply inputs, compare outputs
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f", kind, t);
      if (n == 2) begin
        if (t > $realtime) #(t - $realtime);
        if (kind == "i") begin
          n = $fscanf(fd, "%b %b %b %h %h %b %h %h", r_rst, r_ref, r_ck, r_dq, r_eq, r_wr, r_addr, r_wdata);
          if (n != 8) $fatal(1, "activity_tb: bad input line after t = %0.3f", t);
          rst_n = r_rst; refclk = r_ref; ck133 = r_ck; dq = r_dq; eq = r_eq;
          reg_wr = r_wr; reg_addr = r_addr; reg_wdata = r_wdata;
        end else if (kind == "o") begin
          n = $fscanf(fd, "%b %h %h %h", o_ready, o_state, o_band, o_integ);
          if (n != 4) $fatal(1, "activity_tb: bad output line after t = %0.3f", t);
          compared = compared + 1;
          if (ready !== o_ready || state !== o_state || band !== o_band[4:0] || integ !== o_integ[6:0]) begin
            mismatches = mismatches + 1;
            if (mismatches <= 5)
              $display("mismatch at %0.3f ps: ready %b/%b state %h/%h band %h/%h integ %h/%h (netlist/RTL)",
                       t, ready, o_ready, state, o_state, band, o_band, integ, o_integ);
          end
          if (o_ready === 1'b1 && t_ready < 0.0) begin
            t_ready = t;
            t_dump = t + settle_ps;
          end
        end else begin
          $fatal(1, "activity_tb: unknown line kind %0s at t = %0.3f", kind, t);
        end
        lines = lines + 1;

        // dump from settle_ps after the RTL's ready
        if (!dumping && t_dump >= 0.0 && $realtime >= t_dump) begin
          $dumpfile(vcd);
          $dumpvars(0, dut);
          dumping = 1;
          $display("dump_from_ps = %0.3f", $realtime);
        end
      end else if (!$feof(fd)) begin
        $fatal(1, "activity_tb: unparsed line after t = %0.3f", t);
      end
    end
    // report
    $display("dump_to_ps = %0.3f", $realtime);
    $display("lines = %0d", lines);
    $display("compared = %0d", compared);
    $display("mismatches = %0d", mismatches);
    $display("ready_ps = %0.3f", t_ready);
    if (!dumping) $fatal(1, "activity_tb: the RTL never held ready for the settle time");
    $finish;
  end
endmodule
