// Gearbox
module gearbox (
  input  logic        ck133,
  input  logic        rst_n,      // asynchronous, active low
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic [3:0]  slip,       // 0..15, from the word domain
  output logic        wck,
  output logic [15:0] rx_data,
  output logic [15:0] rx_edge
);
  logic [23:1] dh, eh;            // the last three bytes, earliest bit at bit 0 (never taken)
  logic [31:1] dw, ew;            // with the byte being captured
  logic [15:0] stage_d, stage_e;  // the word, staged on CK133
  logic [3:0]  slip_c;            // slip on CK133
  logic        rst_c_n;           // reset released on CK133

  assign dw = {dq, dh};
  assign ew = {eq, eh};

  rst_sync u_rst (.clk(ck133), .arst_n(rst_n), .rst_n(rst_c_n));

  // Capture DQ/EQ on CK133 rising: the demux changes them on its falling edge. Pass slip through a
  // CK133 register, so that the word domain's clock tree delay is not taken from the path into
  // the stage; wck is made here from CK133, so slip needs no synchroniser.
  always_ff @(posedge ck133 or negedge rst_c_n) begin
    if (!rst_c_n) begin
      dh      <= '0;
      eh      <= '0;
      wck     <= 1'b0;
      slip_c  <= '0;
      stage_d <= '0;
      stage_e <= '0;
    end else begin
      dh     <= dw[31:9];
      eh     <= ew[31:9];
      wck    <= ~wck;
      slip_c <= slip;
      // Stage the word on the edge where wck falls, when the byte captured now completes it.
      // The stage then holds for a whole word, so every word-domain path from rx_data has a whole
      // word, at one word of latency.
      if (wck) begin
        stage_d <= data_word(dw, slip_c);
        stage_e <= data_word(ew, slip_c);
      end
    end
  end

  // launch the staged word on the word clock
  always_ff @(posedge wck or negedge rst_c_n) begin
    if (!rst_c_n) begin
      rx_data <= '0;
      rx_edge <= '0;
    end else begin
      rx_data <= stage_d;
      rx_edge <= stage_e;
    end
  end

  // select the word h[16 - s +: 16], each step of slip one bit earlier, in four halvings
  function automatic logic [15:0] data_word(input logic [31:1] h, input logic [3:0] s);
    logic [30:0] a;
    logic [22:0] b;
    logic [18:0] c;
    logic [16:0] d;
    a = h;
    b = s[3] ? a[22:0] : a[30:8];
    c = s[2] ? b[18:0] : b[22:4];
    d = s[1] ? c[16:0] : c[18:2];
    return s[0] ? d[15:0] : d[16:1];
  endfunction
endmodule
