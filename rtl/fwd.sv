// Frequency window detector (the architecture, Logic; the design review, R3).
//
// A measurement counts word clocks (wck) in a window of N reference clocks, N = 64, 256 or 512
// (sel = 0, 1, 2). In lock wck = refclk, so the count is N; a count c means
// f_vco = 531.25 MHz x c / N.
//
// Handshake across the two domains:
//   word side:   req (one word) toggles req_t and keeps sel steady until done.
//   refclk side: req_t through two flip-flops; on its change the window length is taken from sel
//                (steady for >= 2 reference cycles by then), the counter starts, and mark_t
//                toggles (window start); N reference cycles later mark_t toggles again (window
//                end) and the counter stops.
//   word side:   mark_t through two flip-flops; its first change starts the word count, its
//                second ends it: count = word clocks between the two changes.
// A request is taken only while no measurement runs (busy low), so no window is ever cut short and
// no late mark of an older window can start a new count. The watchdog's hold clears the refclk side
// while it resets the word side, so both restart from the same state.
// Both marks cross through the same synchroniser, so its latency cancels; the count is exact to
// +-1 for the window's phase against wck plus +-1 for the synchroniser (the architecture,
// Budgets, "fwd quantisation": 64 cycles +-3 %, 256 +-0.8 %, 512 +-0.4 %).
//
// The refclk side here and the watchdog are the only logic on refclk.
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
      rq1 <= 1'b0; rq2 <= 1'b0; rq3 <= 1'b0;
      running <= 1'b0;
      mark_t  <= 1'b0;
      rcnt    <= '0;
    end else begin
      rq1 <= req_t;
      rq2 <= rq1;
      rq3 <= rq2;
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
