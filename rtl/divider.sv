// Small sequential divider for the sequencer: q = n / d (unsigned, restoring, one quotient bit a
// word, 16 words). d = 0 gives q = all ones. start loads the operands; done is high for the one
// word after the last step, with q valid from then until the next start.
module divider (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] n,
  input  logic [15:0] d,
  output logic        done,
  output logic [15:0] q
);
  logic [15:0] rem, num, den;
  logic [4:0]  step;
  logic        run;
  logic [16:0] trial;

  assign trial = {rem[15:0], num[15]} - {1'b0, den};

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      rem <= '0; num <= '0; den <= '0; q <= '0;
      step <= '0; run <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= '0;
        num  <= n;
        den  <= d;
        q    <= '0;
        step <= '0;
        run  <= 1'b1;
      end else if (run) begin
        if (!trial[16]) begin
          rem <= trial[15:0];
          q   <= {q[14:0], 1'b1};
        end else begin
          rem <= {rem[14:0], num[15]};
          q   <= {q[14:0], 1'b0};
        end
        num  <= {num[14:0], 1'b0};
        step <= step + 5'd1;
        if (step == 5'd15) begin
          run  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end
endmodule
