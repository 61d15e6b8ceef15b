// Gearbox: the only logic on CK133 (the architecture, Logic).
//
// The demux-to-logic contract (the architecture, "The demux-to-logic contract"; the design
// review, R1): a 1 means PADP > PADN; DQ0 is the earliest bit of a CK133 period; EQ[k] is the
// edge sample between DQ[k] and DQ[k+1] (EQ7 between DQ7 and the next period's DQ0); DQ/EQ change
// on the falling edge of CK133 and are captured here on its rising edge.
//
// Each rising edge of CK133 shifts the captured byte into histories of data and edge bits
// (the captured byte and the three before it), earliest bit at the low end. wck = CK133 / 2 is a
// toggle flip-flop. A word is the 16 bits hist[16 - slip +: 16]: slip 0 is the two latest bytes,
// each step of slip takes the word one bit earlier (bit slip 0..15). rx_edge[k] lies between
// rx_data[k] and rx_data[k+1], for every slip.
//
// The word is staged on the CK133 edge where wck falls and launched into rx_data/rx_edge by wck's
// own rising edge one CK133 period later, so every word-domain path from them has a whole word
// (the design review, M3). The stage holds for a whole word, and nothing on CK133 changes it on
// the edges where wck rises, so the wck-clocked registers never race the history. This costs one
// word of latency against a load straight into rx_data.
// slip comes from the word domain; a CK133 register takes it first, so that the word domain's
// clock tree delay is not taken from the path into the stage. wck is made here from CK133, so the
// two domains are synchronous and slip needs no synchroniser.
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
      // stage on the edge where wck falls: the byte captured now completes the word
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

  // h[16 - s +: 16] as four halvings of the shift: the word is (h[31:1] >> (15 - s))[15:0]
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
