// Word-clock watchdog
module watchdog #(
  // The slowest word clock of any band (~41 MHz) changes div[2] every ~13 reference cycles, well
  // inside QUIET; the fastest (~105 MHz) every ~5, above the two-sample limit.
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
  // word side: a bit that toggles every 8 word clocks
  logic [2:0] div;
  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) div <= '0;
    else        div <= div + 3'd1;
  end

  // refclk side: hold while that bit stays quiet, release after RUN changes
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
