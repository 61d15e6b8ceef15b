// Sequential divider, q = n / d
module divider (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        load,       // take n, the word before start or earlier
  input  logic [15:0] n,
  input  logic [11:0] d,          // not held here: keep it steady from start to done
  input  logic        start,
  output logic        done,       // one word; q valid from then until the next load
  output logic [15:0] q
);
  logic [11:0] rem;
  logic [15:0] num;
  logic [4:0]  step;
  logic        run, bit_q;
  logic [12:0] trial;

  assign trial = {rem, num[15]} - {1'b0, d};
  assign bit_q = !trial[12] || d == 12'd0;      // d = 0 gives all ones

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
        // one quotient bit a word, shifted in where the dividend's top bit leaves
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
