// Reset test of the logic
`timescale 1ps / 1fs
module reset_tb;
  localparam real REF_PS  = 1.0e12 / 66.40625e6;
  localparam real CK_PS   = 4.0e12 / 1.0625e9;

  logic        rst_n = 1'b1, refclk = 1'b0, ck133;
  logic [7:0]  dq, eq;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        os_s, wck, ready, fault;
  logic [5:0]  os_m;
  logic [4:0]  band, shift;
  logic [6:0]  integ;
  logic [15:0] rx_data, rx_edge;
  logic [3:0]  fault_code, state;

  thurlo_logic dut (.*);

  // scene: +slice runs the stand-in slice with an offset beyond the os range, else bytes
  bit   slice = 1'b0;
  real  end_ps = 40.0e6;
  initial if ($test$plusargs("slice")) begin
    slice = 1'b1;
    end_ps = 80.0e6;
  end

  // clocks
  logic       ck_own = 1'b0, ck_si;
  logic [7:0] dq_own = '0, eq_own = '0, dq_si, eq_si;
  initial forever #(REF_PS / 2.0) refclk = ~refclk;
  initial forever #(CK_PS / 2.0) ck_own = ~ck_own;
  assign ck133 = slice ? ck_si : ck_own;
  assign dq = slice ? dq_si : dq_own;
  assign eq = slice ? eq_si : eq_own;

  // stand-in slice
  standin si (.band(band), .integ(integ), .os_s(os_s), .os_m(os_m), .shift(shift),
              .ck133(ck_si), .dq(dq_si), .eq(eq_si));
  initial begin
    si.offset = 90.0;
    si.noise = 1.0;
  end

  // data and edge bytes, PRBS7 with every fourth edge byte inverted, on the falling edge
  logic [6:0] lfsr = 7'h7F;
  int unsigned n_byte = 0;
  always @(negedge ck_own) begin
    logic [7:0] b;
    for (int i = 0; i < 8; i++) begin
      b[i] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], b[i]};
    end
    dq_own <= b;
    eq_own <= (n_byte % 4 == 3) ? ~b : {b[6:0], b[7]};
    n_byte++;
  end

  int seed = 7;

  // host: reads every address in turn, and with bytes a random write to CTRL every 64 words
  initial begin
    wait (rst_n === 1'b0);
    wait (rst_n === 1'b1);
    repeat (40) @(negedge wck);
    forever begin
      @(negedge wck);
      reg_addr <= reg_addr + 6'd1;
      if (reg_addr == 6'h3F && !slice) begin
        reg_wr <= 1'b1;
        reg_wdata <= {$random(seed)} % 65536;
      end else if (reg_wr) begin
        reg_wr <= 1'b0;
        reg_wdata <= '0;
      end
    end
  end

  // resets: at power-on, and again while running (bytes only)
  real t_first = -1.0;
  initial begin
    #5000;
    rst_n = 1'b0;
    t_first = $realtime;
    #2.0e6;
    rst_n = 1'b1;
    if (!slice) begin
      #20.0e6;
      rst_n = 1'b0;
      #1.3e6;
      rst_n = 1'b1;
    end
  end

  // outputs unknown at a sampled edge
  localparam int N_OUT = 13;
  string names [N_OUT] = '{"reg_rdata", "os_s", "os_m", "band", "integ", "shift", "wck",
                           "rx_data", "rx_edge", "ready", "fault", "fault_code", "state"};
  bit    seen [N_OUT];
  int    edges = 0, wck_edges = 0;

  function automatic bit unknown(int i);
    case (i)
      0:  return $isunknown(reg_rdata);
      1:  return $isunknown(os_s);
      2:  return $isunknown(os_m);
      3:  return $isunknown(band);
      4:  return $isunknown(integ);
      5:  return $isunknown(shift);
      6:  return $isunknown(wck);
      7:  return $isunknown(rx_data);
      8:  return $isunknown(rx_edge);
      9:  return $isunknown(ready);
      10: return $isunknown(fault);
      11: return $isunknown(fault_code);
      12: return $isunknown(state);
      default: return 1'b0;
    endcase
  endfunction

  task automatic sample(string clk);
    if (t_first < 0.0) return;
    edges++;
    for (int i = 0; i < N_OUT; i++)
      if (!seen[i] && unknown(i)) begin
        seen[i] = 1'b1;
        $display("unknown %s at %0.3f ns (%s rising, rst_n %b)", names[i], $realtime / 1000.0,
                 clk, rst_n);
      end
  endtask

  always @(posedge ck133) sample("ck133");
  always @(posedge refclk) sample("refclk");
  always @(posedge wck) begin
    sample("wck");
    if (rst_n === 1'b1 && t_first >= 0.0) wck_edges++;
  end

  // result
  initial begin
    static int n = 0;
    #1;
    #(end_ps - 1.0);
    for (int i = 0; i < N_OUT; i++) n += seen[i];
    $display("reset_sampled_edges = %0d", edges);
    $display("reset_wck_edges_released = %0d", wck_edges);
    $display("reset_state_at_end = %0d", state);
    $display("reset_fault_code_at_end = %0d", fault_code);
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end
endmodule
