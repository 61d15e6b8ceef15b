// Frequency window detector
module fwd (
  input  logic        refclk,
  input  logic        rst_r_n,    // refclk domain reset (asynchronous assert, synchronous release)
  input  logic        hold,       // refclk domain: the watchdog holds the word domain in reset
  input  logic        wck,
  input  logic        rst_w_n,    // word domain reset
  input  logic        req,        // word domain: start a measurement (one word; ignored while busy)
  input  logic [1:0]  sel,        // word domain: 0 = 64, 1 = 256, 2 = 512 reference cycles
  output logic        busy,       // word domain: a measurement is running
  output logic        done,       // word domain: count is new (one word)
  output logic [10:0] count       // word domain: word clocks in the window (saturates at 2047),
                                  // from done until the next window starts
);
  // ---- word side: request ----
  // Take a request only while no measurement runs, so that no window is cut short and no late
  // mark of an older window starts a count.
  logic req_t;
  always_ff @(posedge wck or negedge rst_w_n) begin
    if (!rst_w_n) req_t <= 1'b0;
    else if (req && !busy) req_t <= ~req_t;
  end

  // ---- refclk side ----
  logic       rq1, rq2, rq3;       // req_t synchronised; rq3 the previous value
  logic       running, mark_t;
  logic [8:0] rcnt;                 // reference cycles into the window
  logic [8:0] last;                 // N - 1
  always_ff @(posedge refclk or negedge rst_r_n) begin
    if (!rst_r_n) begin
      rq1 <= 1'b0; rq2 <= 1'b0; rq3 <= 1'b0;
      running <= 1'b0;
      mark_t  <= 1'b0;
      rcnt    <= '0;
      last    <= 9'd63;
    end else if (hold) begin
      // clear with the watchdog's hold, so that both sides restart from the same state
      rq1 <= 1'b0; rq2 <= 1'b0; rq3 <= 1'b0;
      running <= 1'b0;
      mark_t  <= 1'b0;
      rcnt    <= '0;
    end else begin
      rq1 <= req_t;
      rq2 <= rq1;
      rq3 <= rq2;
      // Read sel without a synchroniser: it has been steady for two reference cycles by now.
      if (rq2 != rq3) begin
        running <= 1'b1;
        mark_t  <= ~mark_t;
        rcnt    <= '0;
        case (sel)
          2'd0:    last <= 9'd63;
          2'd1:    last <= 9'd255;
          default: last <= 9'd511;
        endcase
      end else if (running) begin
        if (rcnt == last) begin
          running <= 1'b0;
          mark_t  <= ~mark_t;
        end
        rcnt <= rcnt + 9'd1;
      end
    end
  end

  // ---- word side: count between the two marks ----
  // Both marks cross through the same synchroniser, so its latency cancels: a count c is exact to
  // +-1 for the window's phase and +-1 for the synchroniser, and f_vco = 531.25 MHz x c / N.
  logic       mk1, mk2, mk3;
  logic       counting;
  logic [10:0] wcnt;
  always_ff @(posedge wck or negedge rst_w_n) begin
    if (!rst_w_n) begin
      mk1 <= 1'b0; mk2 <= 1'b0; mk3 <= 1'b0;
      busy     <= 1'b0;
      counting <= 1'b0;
      done     <= 1'b0;
      wcnt     <= '0;
    end else begin
      mk1  <= mark_t;
      mk2  <= mk1;
      mk3  <= mk2;
      done <= 1'b0;
      if (req && !busy) begin
        busy     <= 1'b1;
        counting <= 1'b0;
      end else if (busy && mk2 != mk3) begin
        if (!counting) begin
          counting <= 1'b1;
          wcnt     <= '0;
        end else begin
          counting <= 1'b0;
          busy     <= 1'b0;
          done     <= 1'b1;
          if (wcnt != 11'h7ff) wcnt <= wcnt + 11'd1;
        end
      end else if (counting && wcnt != 11'h7ff) begin
        wcnt <= wcnt + 11'd1;
      end
    end
  end

  // Hold the count in wcnt itself. It keeps the window's count from done until the next window's
  // first mark, and every reader takes it on done.
  assign count = wcnt;
endmodule
