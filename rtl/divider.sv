// Small sequential divider for the sequencer: q = n / d (unsigned, restoring, one quotient bit a
// word, 16 words). d = 0 gives q = all ones. load takes n and d (the word before start, or
// earlier); start begins; done is high for the one word after the last step, with q valid from
// then until the next load. d is not held here, so it must stay steady from start to done (the
// sequencer changes its divisor only in states that run no division). The quotient's bits shift
// into the low end of the dividend's register as its bits leave the top, so one register holds
// both. The remainder stays below d < 2^12.
module divider (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        load,
  input  logic [15:0] n,
  input  logic [11:0] d,
  input  logic        start,
  output logic        done,
  output logic [15:0] q
);
  logic [11:0] rem;
  logic [15:0] num;
  logic [4:0]  step;
  logic        run, bit_q;
  logic [12:0] trial;

  assign trial = {rem, num[15]} - {1'b0, d};
  assign bit_q = !trial[12] || d == 12'd0;

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      rem <= '0; num <= '0;
      step <= '0; run <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (load) num <= n;
      if (start) begin
        rem  <= '0;
        step <= '0;
        run  <= 1'b1;
      end else if (run) begin
        rem  <= bit_q ? trial[11:0] : {rem[10:0], num[15]};
        num  <= {num[14:0], bit_q};
        step <= step + 5'd1;
        if (step == 5'd15) begin
          run  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  assign q = num;
endmodule
