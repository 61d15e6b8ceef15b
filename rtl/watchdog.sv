// Word-clock watchdog (the design review, R9): if the word clock stops, the time-outs of the word
// domain, all counted in words, never fire and the registers cannot be read. This block, on
// refclk beside the fwd, holds the word domain in reset while the word clock is stopped; the codes
// then sit at their start values (band 0, integ 64, os 0, shift 8), the set from which the
// oscillator starts, and bring-up restarts once the word clock runs again.
//
//   word side:   a 3-bit counter on wck; its top bit toggles every 8 word clocks.
//   refclk side: that bit through two flip-flops; a change clears the quiet counter. After
//                QUIET reference cycles with no change, hold rises; it falls again after RUN
//                changes are seen (the word clock runs again), and the word domain's reset
//                synchroniser then releases it on wck.
// The slowest word clock that any band can give (band 0 at slow, ~41 MHz) changes that bit every
// ~13 reference cycles, well inside QUIET = 64; the fastest (~105 MHz at the highest band at fast)
// every ~5, above the two-sample limit.
module watchdog #(
  parameter int QUIET = 64,       // reference cycles without a change: the word clock has stopped
  parameter int RUN   = 4         // changes seen again before the hold is released
) (
  input  logic refclk,
  input  logic rst_r_n,           // refclk domain reset
  input  logic wck,
  input  logic rst_n,             // power-on reset (never the hold itself)
  output logic hold,              // refclk domain: hold the word domain in reset
  output logic held               // refclk domain: hold has been high since the power-on reset
);
  logic [2:0] div;
  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) div <= '0;
    else        div <= div + 3'd1;
  end

  logic s1, s2, s3;
  logic [6:0] quiet;
  logic [2:0] seen;
  always_ff @(posedge refclk or negedge rst_r_n) begin
    if (!rst_r_n) begin
      s1 <= 1'b0; s2 <= 1'b0; s3 <= 1'b0;
      quiet <= '0;
      seen  <= '0;
      hold  <= 1'b0;
      held  <= 1'b0;
    end else begin
      if (hold) held <= 1'b1;
      s1 <= div[2];
      s2 <= s1;
      s3 <= s2;
      if (s2 != s3) begin
        quiet <= '0;
        if (hold) begin
          if (seen == 3'(RUN - 1)) begin
            hold <= 1'b0;
            seen <= '0;
          end else begin
            seen <= seen + 3'd1;
          end
        end
      end else if (quiet == 7'(QUIET - 1)) begin
        hold  <= 1'b1;           // stopped, or stopped again before RUN changes were seen
        seen  <= '0;
        quiet <= '0;
      end else begin
        quiet <= quiet + 7'd1;
      end
    end
  end
endmodule
