// =============================================================================
// rx_offset.sv : offset cal and background loop on comparator 3
// =============================================================================

module rx_offset (
  input  logic        word_clock,
  input  logic        word_rst_n,
  input  logic        start,
  input  logic        calibrate,
  input  logic        enable,
  input  logic        slow,
  input  logic        load,
  input  logic [5:0]  load_offset,
  input  logic        lf_changed,
  input  logic [15:0] comparator,
  input  logic [15:0] decisions,
  input  logic        previous,
  output logic [5:0]  offset,
  output logic        done,
  output logic        fail,
  output logic        settled
);

  // ---------------------------------------------------------------------------
  // Rates
  // ---------------------------------------------------------------------------

  // The first step waits for the CTLE inputs to settle on their zero.
  localparam int EntryWords   = 128;
  localparam int SettleWords  = 32;
  localparam int VoteWords    = 128;
  localparam int LastStep     = 6;
  localparam int CountWidth   = $clog2(16 * VoteWords + 1);

  // background loop, about 8 level-0 samples a word
  localparam int Interval     = 64;
  localparam int IntervalSlow = 1024;
  localparam int DeadZone     = 48;
  localparam int DeadZoneSlow = 192;
  localparam int Updates      = 16;
  localparam int SumWidth     = 16;

  logic [7:0]                 word;
  logic [7:0]                 settle_words;
  logic [2:0]                 step;
  logic                       counting;
  logic                       step_end;
  logic [4:0]                 zeros;
  logic [15:0]                level_zero;
  logic [4:0]                 votes_up;
  logic [4:0]                 votes_down;
  logic signed [SumWidth-1:0] sum;
  logic signed [SumWidth-1:0] sum_next;
  logic signed [SumWidth-1:0] dead_zone;
  logic [9:0]                 interval_word;
  logic                       interval_end;
  logic                       slow_before;
  logic                       enable_before;
  logic                       step_up;
  logic                       step_down;
  logic                       stepped;
  logic                       updated;
  logic                       search_load;
  logic                       search_fail;

  // ---------------------------------------------------------------------------
  // Offset cal: the same search as the trim, on comparator 3 of both slices
  // ---------------------------------------------------------------------------

  assign settle_words = step == '0 ? 8'(EntryWords) : 8'(SettleWords);
  assign counting     = calibrate && !done && word >= settle_words;
  assign step_end     = calibrate && !done && word == settle_words + 8'(VoteWords - 1);

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      word <= '0;
      step <= '0;
      done <= 1'b0;
    end else if (start) begin
      word <= '0;
      step <= '0;
      done <= 1'b0;
    end else if (load) begin
      word <= '0;
    end else if (step_end) begin
      word <= '0;
      if (step == 3'(LastStep)) done <= 1'b1;
      else                      step <= step + 1'b1;
    end else if (calibrate && !done) begin
      word <= word + 1'b1;
    end

  // A higher code raises the ADC input, so a zero from comparator 3 votes for
  // a higher code.
  always_comb begin
    zeros = '0;
    for (int n = 0; n < 16; n++)
      zeros = zeros + {4'b0000, !comparator[n]};
  end

  // ---------------------------------------------------------------------------
  // Background loop on the samples decided as level 0
  // ---------------------------------------------------------------------------

  always_comb begin
    level_zero[0] = decisions[0] == previous;
    for (int n = 1; n < 16; n++)
      level_zero[n] = decisions[n] == decisions[n-1];
  end

  always_comb begin
    votes_up   = '0;
    votes_down = '0;
    for (int n = 0; n < 16; n++) begin
      votes_up   = votes_up   + {4'b0000, level_zero[n] && !comparator[n]};
      votes_down = votes_down + {4'b0000, level_zero[n] &&  comparator[n]};
    end
  end

  assign sum_next     = sum + SumWidth'(votes_up) - SumWidth'(votes_down);
  assign dead_zone    = slow ? SumWidth'(DeadZoneSlow) : SumWidth'(DeadZone);
  assign interval_end = enable && interval_word == (slow ? 10'(IntervalSlow - 1) : 10'(Interval - 1));
  assign step_up      = interval_end && sum_next >  dead_zone && offset != 6'd63;
  assign step_down    = interval_end && sum_next < -dead_zone && offset != 6'd0;
  assign stepped      = step_up || step_down;

  // A change of rate or a resumption after a pause restarts the interval, so
  // no sum spans two rates or a loss of signal.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      sum           <= '0;
      interval_word <= '0;
      slow_before   <= 1'b0;
      enable_before <= 1'b0;
      updated       <= 1'b0;
    end else begin
      slow_before   <= slow;
      enable_before <= enable;
      updated       <= interval_end;
      if (start || load || slow != slow_before || enable && !enable_before || interval_end) begin
        sum           <= '0;
        interval_word <= '0;
      end else if (enable) begin
        sum           <= sum_next;
        interval_word <= interval_word + 1'b1;
      end
    end

  assign search_load = load || stepped;

  rx_search #(
    .CountWidth (CountWidth),
    .VoteWidth  (5),
    .Half       (8 * VoteWords)
  ) search (
    .word_clock   (word_clock),
    .word_rst_n   (word_rst_n),
    .start        (start),
    .load         (search_load),
    .load_code    (load ? load_offset : step_up ? offset + 1'b1 : offset - 1'b1),
    .count_enable (counting),
    .votes        (zeros),
    .step_end     (step_end),
    .step         (step),
    .code         (offset),
    .fail         (search_fail)
  );

  assign fail = done && search_fail;

  // ---------------------------------------------------------------------------
  // Settling, counted afresh after every lf_gain step
  // ---------------------------------------------------------------------------

  rx_settle #(
    .Width   (6),
    .Updates (Updates)
  ) settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load || calibrate || lf_changed),
    .update     (updated),
    .code       (offset),
    .settled    (settled)
  );

endmodule
