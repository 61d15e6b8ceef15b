// Gearbox: the only logic on CK133 (the architecture, Logic).
//
// The demux-to-logic contract (the architecture, "The demux-to-logic contract"; the design
// review, R1): a 1 means PADP > PADN; DQ0 is the earliest bit of a CK133 period; EQ[k] is the
// edge sample between DQ[k] and DQ[k+1] (EQ7 between DQ7 and the next period's DQ0); DQ/EQ change
// on the falling edge of CK133 and are captured here on its rising edge.
//
// Each rising edge of CK133 shifts the captured byte into histories of data and edge bits
// (the captured byte and the three before it), earliest bit at the low end. wck = CK133 / 2 is a toggle flip-flop; the word registers load on
// the CK133 edge where wck falls, so they are stable half a word period before wck rises.
// A word is the 16 bits hist[16 - slip +: 16]: slip 0 is the two latest bytes, each step of slip
// takes the word one bit earlier (bit slip 0..15). rx_edge[k] lies between rx_data[k] and
// rx_data[k+1], for every slip.
//
// slip comes from the word domain; wck is made here from CK133, so the two domains are
// synchronous and slip needs no synchroniser.
module gearbox (
  input  logic        ck133,
  input  logic        rst_n,      // asynchronous, active low
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic [3:0]  slip,       // 0..15
  output logic        wck,
  output logic [15:0] rx_data,
  output logic [15:0] rx_edge
);
  logic [23:0] dh, eh;            // the last three bytes, earliest bit at bit 0
  logic [31:0] dw, ew;            // with the byte being captured
  logic        rst_c_n;           // reset released on CK133

  assign dw = {dq, dh};
  assign ew = {eq, eh};

  rst_sync u_rst (.clk(ck133), .arst_n(rst_n), .rst_n(rst_c_n));

  always_ff @(posedge ck133 or negedge rst_c_n) begin
    if (!rst_c_n) begin
      dh      <= '0;
      eh      <= '0;
      wck     <= 1'b0;
      rx_data <= '0;
      rx_edge <= '0;
    end else begin
      dh  <= dw[31:8];
      eh  <= ew[31:8];
      wck <= ~wck;
      // load on the edge where wck falls: the byte captured now completes the word
      if (wck) begin
        rx_data <= data_word(dw, slip);
        rx_edge <= data_word(ew, slip);
      end
    end
  end

  function automatic logic [15:0] data_word(input logic [31:0] h, input logic [3:0] s);
    logic [4:0] lo;
    lo = 5'd16 - {1'b0, s};
    return h[lo +: 16];
  endfunction
endmodule
