// =============================================================================
// rx_adapt.sv : sign-sign loops on level, taps, lf_gain and AGC
// =============================================================================

module rx_adapt (
  input  logic              word_clock,
  input  logic              word_rst_n,
  input  logic              start,
  input  logic              enable,
  input  logic              slow,
  input  logic              hold,
  input  logic              load,
  input  logic [2:0]        load_pk_gain,
  input  logic [3:0]        load_lf_gain,
  input  logic [6:0]        load_level,
  input  logic signed [7:0] load_dfe_tap,
  input  logic signed [5:0] load_ffe_pre,
  input  logic signed [5:0] load_ffe_post,
  input  logic [3:0]        lf_start,
  input  logic [15:0][2:0]  codes,
  input  logic [15:0][10:0] equalised,
  input  logic [15:0]       decisions,
  input  logic [1:0]        history,
  output logic [2:0]        pk_gain,
  output logic [3:0]        lf_gain,
  output logic [6:0]        level,
  output logic signed [7:0] dfe_tap,
  output logic signed [5:0] ffe_pre,
  output logic signed [5:0] ffe_post,
  output logic              lf_changed,
  output logic              settled
);

  // ---------------------------------------------------------------------------
  // Rates
  // ---------------------------------------------------------------------------

  // level, dfe_tap and ffe_pre
  localparam int TapWords        = 8;
  localparam int TapWordsSlow    = 256;
  localparam int TapDeadZone     = 16;
  localparam int TapDeadZoneSlow = 128;
  localparam int TapUpdates      = 32;

  // lf_gain, ffe_post and the AGC. The interval in adaptation can't be
  // shorter than 256 words, which a VGA unit's gate needs to settle after a
  // step of lf_gain.
  localparam int GainWords       = 256;
  localparam int GainWordsSlow   = 4096;
  localparam int LfDeadZone      = 128;
  localparam int LfDeadZoneSlow  = 512;

  // The AGC steps up when more than one outer sample in eight (2 ** ShortShift)
  // falls inside +-120 mV over an interval.
  localparam int ShortShift      = 3;
  localparam int GainUpdates     = 4;

  localparam int ErrorWidth      = 12;
  localparam int TapSumWidth     = 14;
  localparam int LfSumWidth      = 18;
  localparam int PostSumWidth    = 28;
  localparam int CountWidth      = 17;

  logic [17:0]                     decided;
  logic [15:0]                     negative;
  logic [15:0]                     zero;
  logic signed [ErrorWidth-1:0]    error [16];
  logic signed [5:0]               vote_level;
  logic signed [5:0]               vote_tap;
  logic signed [5:0]               vote_pre;
  logic signed [5:0]               vote_tail;
  logic signed [15:0]              word_post;
  logic [4:0]                      word_outer;
  logic [4:0]                      word_short;

  logic [7:0]                      tap_word;
  logic [11:0]                     gain_word;
  logic                            slow_before;
  logic                            active;
  logic                            restart;
  logic                            tap_end;
  logic                            gain_end;
  logic signed [TapSumWidth-1:0]   sum_level;
  logic signed [TapSumWidth-1:0]   sum_tap;
  logic signed [TapSumWidth-1:0]   sum_pre;
  logic signed [LfSumWidth-1:0]    sum_tail;
  logic signed [PostSumWidth-1:0]  sum_post;
  logic [CountWidth-1:0]           outer;
  logic [CountWidth-1:0]           short;
  logic signed [TapSumWidth-1:0]   next_level;
  logic signed [TapSumWidth-1:0]   next_tap;
  logic signed [TapSumWidth-1:0]   next_pre;
  logic signed [LfSumWidth-1:0]    next_tail;
  logic signed [PostSumWidth-1:0]  next_post;
  logic [CountWidth-1:0]           next_outer;
  logic [CountWidth-1:0]           next_short;
  logic signed [TapSumWidth-1:0]   tap_dead_zone;
  logic signed [LfSumWidth-1:0]    lf_dead_zone;
  logic signed [PostSumWidth-1:0]  post_dead_zone;

  logic                            pre_enabled;
  logic                            post_enabled;
  logic                            post_enabled_before;
  logic                            lf_up;
  logic                            lf_down;
  logic                            pk_up;
  logic                            tap_updated;
  logic                            gain_updated;
  logic                            pk_stepped;
  logic                            level_settled;
  logic                            tap_settled;
  logic                            pre_settled;
  logic                            lf_settled;
  logic                            pk_settled;
  logic                            post_settled;

  // ---------------------------------------------------------------------------
  // Errors, s[n] = 2 d[n] - 1
  // ---------------------------------------------------------------------------

  // decided[n + 2] is d[n] for n = -2 .. 15
  assign decided = {decisions, history};

  // z[n] = y[n] - dfe_tap s[n-1], e[n] = z[n] - level s[n]
  always_comb
    for (int n = 0; n < 16; n++) begin
      error[n] = ErrorWidth'($signed(equalised[n]))
               + (decided[n+1] ? -ErrorWidth'(dfe_tap) : ErrorWidth'(dfe_tap))
               + (decided[n+2] ? -$signed(ErrorWidth'(level)) : $signed(ErrorWidth'(level)));
      negative[n] = error[n] < 0;
      zero[n]     = error[n] == '0;
    end

  // ---------------------------------------------------------------------------
  // Votes of one word: sign(e[n]) s[n-c]
  // ---------------------------------------------------------------------------

  // sign(e[n]) s[m] is -1 where e[n] < 0 and d[m] = 1 or e[n] > 0 and d[m] = 0.
  // Cursor -1 needs d[n+1], so the last sample of a word has no vote on it.
  function automatic logic signed [5:0] vote(input logic is_zero, input logic is_negative,
                                             input logic other);
    return is_zero ? 6'sd0 : (is_negative == other) ? -6'sd1 : 6'sd1;
  endfunction

  always_comb begin
    vote_level = '0;
    vote_tap   = '0;
    vote_pre   = '0;
    vote_tail  = '0;
    word_post  = '0;
    word_outer = '0;
    word_short = '0;
    for (int n = 0; n < 16; n++) begin
      vote_level = vote_level + vote(zero[n], negative[n], decided[n+2]);
      vote_tap   = vote_tap   + vote(zero[n], negative[n], decided[n+1]);
      vote_tail  = vote_tail  + vote(zero[n], negative[n], decided[n]);
      if (n < 15)
        vote_pre = vote_pre + vote(zero[n], negative[n], decided[n+3]);
      word_post = word_post + (decided[n] ? 16'(error[n]) : -16'(error[n]));

      // outer samples of either polarity inside +-120 mV
      if (decided[n+2] != decided[n+1]) begin
        word_outer = word_outer + 5'd1;
        if (decided[n+2] ? codes[n] != 3'd7 : codes[n] != 3'd0)
          word_short = word_short + 5'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Intervals
  // ---------------------------------------------------------------------------

  assign active   = enable && !hold;
  assign restart  = start || load || slow != slow_before;
  assign tap_end  = active && tap_word == (slow ? 8'(TapWordsSlow - 1) : 8'(TapWords - 1));
  assign gain_end = active && gain_word == (slow ? 12'(GainWordsSlow - 1) : 12'(GainWords - 1));

  assign next_level = sum_level + TapSumWidth'(vote_level);
  assign next_tap   = sum_tap   + TapSumWidth'(vote_tap);
  assign next_pre   = sum_pre   + TapSumWidth'(vote_pre);
  assign next_tail  = sum_tail  + LfSumWidth'(vote_tail);
  assign next_post  = sum_post  + PostSumWidth'(word_post);
  assign next_outer = outer + CountWidth'(word_outer);
  assign next_short = short + CountWidth'(word_short);

  // A change of rate restarts every interval, so no sum spans two rates.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      slow_before  <= 1'b0;
      tap_word     <= '0;
      gain_word    <= '0;
      sum_level    <= '0;
      sum_tap      <= '0;
      sum_pre      <= '0;
      sum_tail     <= '0;
      sum_post     <= '0;
      outer        <= '0;
      short        <= '0;
      tap_updated  <= 1'b0;
      gain_updated <= 1'b0;
    end else begin
      slow_before  <= slow;
      tap_updated  <= tap_end && !restart;
      gain_updated <= gain_end && !restart;

      if (restart || tap_end) begin
        tap_word  <= '0;
        sum_level <= '0;
        sum_tap   <= '0;
        sum_pre   <= '0;
      end else if (active) begin
        tap_word  <= tap_word + 1'b1;
        sum_level <= next_level;
        sum_tap   <= next_tap;
        sum_pre   <= next_pre;
      end

      if (restart || gain_end) begin
        gain_word <= '0;
        sum_tail  <= '0;
        sum_post  <= '0;
        outer     <= '0;
        short     <= '0;
      end else if (active) begin
        gain_word <= gain_word + 1'b1;
        sum_tail  <= next_tail;
        sum_post  <= next_post;
        outer     <= next_outer;
        short     <= next_short;
      end
    end

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  assign tap_dead_zone = slow ? TapSumWidth'(TapDeadZoneSlow) : TapSumWidth'(TapDeadZone);
  assign lf_dead_zone  = slow ? LfSumWidth'(LfDeadZoneSlow)   : LfSumWidth'(LfDeadZone);

  // ffe_post's dead zone is half its own step on cursor 2: a count moves
  // cursor 2 by dfe_tap / 16, and the sum runs over 16 samples a word.
  assign post_dead_zone = -PostSumWidth'(dfe_tap) * (slow ? PostSumWidth'(GainWordsSlow / 2)
                                                          : PostSumWidth'(GainWords / 2));

  assign post_enabled = (lf_gain == 4'd0 || lf_gain == 4'd15) && lf_settled;
  assign lf_up        = gain_end && !restart && next_tail >  lf_dead_zone && lf_gain != 4'd15;
  assign lf_down      = gain_end && !restart && next_tail < -lf_dead_zone && lf_gain != 4'd0;
  assign pk_up        = gain_end && !restart && pk_gain != 3'd7
                        && ({next_short, ShortShift'(0)} > (CountWidth + ShortShift)'(next_outer));

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      pk_gain     <= '0;
      lf_gain     <= 4'd8;
      level       <= 7'd32;
      dfe_tap     <= '0;
      ffe_pre     <= '0;
      ffe_post    <= '0;
      pre_enabled <= 1'b0;
      lf_changed  <= 1'b0;
      pk_stepped  <= 1'b0;
    end else if (start) begin
      pk_gain     <= '0;
      lf_gain     <= lf_start;
      level       <= 7'd32;
      dfe_tap     <= '0;
      ffe_pre     <= '0;
      ffe_post    <= '0;
      pre_enabled <= 1'b0;
      lf_changed  <= 1'b0;
      pk_stepped  <= 1'b0;
    end else if (load) begin
      pk_gain     <= load_pk_gain;
      lf_gain     <= load_lf_gain;
      level       <= load_level;
      dfe_tap     <= load_dfe_tap;
      ffe_pre     <= load_ffe_pre;
      ffe_post    <= load_ffe_post;
      lf_changed  <= 1'b0;
      pk_stepped  <= 1'b0;
    end else begin
      lf_changed  <= lf_up || lf_down;
      pk_stepped  <= pk_up;
      if (tap_settled) pre_enabled <= 1'b1;

      // level in 1..127, dfe_tap in -128..0, ffe_pre against its vote
      if (tap_end && !restart) begin
        if (next_level > tap_dead_zone && level != 7'd127) level <= level + 1'b1;
        if (next_level < -tap_dead_zone && level != 7'd1)  level <= level - 1'b1;
        if (next_tap > tap_dead_zone && dfe_tap != 8'sd0)      dfe_tap <= dfe_tap + 1'b1;
        if (next_tap < -tap_dead_zone && dfe_tap != -8'sd128)  dfe_tap <= dfe_tap - 1'b1;
        if (pre_enabled) begin
          if (next_pre > tap_dead_zone && ffe_pre != -6'sd32)  ffe_pre <= ffe_pre - 1'b1;
          if (next_pre < -tap_dead_zone && ffe_pre != 6'sd31)  ffe_pre <= ffe_pre + 1'b1;
        end
      end

      // A positive cursor 2 asks for more low-pass gain. The AGC only steps up,
      // because the ADC reads every level above +120 mV alike.
      if (lf_up)   lf_gain <= lf_gain + 1'b1;
      if (lf_down) lf_gain <= lf_gain - 1'b1;
      if (pk_up)   pk_gain <= pk_gain + 1'b1;

      // ffe_post moves cursor 2 through h1 < 0, so its update takes the sign
      // of -dfe_tap. It stays at 0, or returns there a step an interval, while
      // lf_gain rests inside its range.
      if (gain_end && !restart) begin
        if (!post_enabled) begin
          if (ffe_post > 6'sd0) ffe_post <= ffe_post - 1'b1;
          if (ffe_post < 6'sd0) ffe_post <= ffe_post + 1'b1;
        end else if (dfe_tap < 8'sd0) begin
          if (next_post > post_dead_zone && ffe_post != 6'sd31)   ffe_post <= ffe_post + 1'b1;
          if (next_post < -post_dead_zone && ffe_post != -6'sd32) ffe_post <= ffe_post - 1'b1;
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Settling
  // ---------------------------------------------------------------------------

  // A pk_gain step restarts lf_gain's count, and a change of lf_gain or of
  // the ffe_post rule restarts ffe_post's. Signed codes are compared as
  // offset binary.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) post_enabled_before <= 1'b0;
    else             post_enabled_before <= post_enabled;

  rx_settle #(.Width(7), .Updates(TapUpdates)) level_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load),
    .update     (tap_updated),
    .code       (level),
    .settled    (level_settled)
  );

  rx_settle #(.Width(8), .Updates(TapUpdates)) tap_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load),
    .update     (tap_updated),
    .code       ({~dfe_tap[7], dfe_tap[6:0]}),
    .settled    (tap_settled)
  );

  rx_settle #(.Width(6), .Updates(TapUpdates)) pre_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load),
    .update     (tap_updated && pre_enabled),
    .code       ({~ffe_pre[5], ffe_pre[4:0]}),
    .settled    (pre_settled)
  );

  rx_settle #(.Width(4), .Updates(GainUpdates)) lf_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load || pk_stepped),
    .update     (gain_updated),
    .code       (lf_gain),
    .settled    (lf_settled)
  );

  rx_settle #(.Width(3), .Updates(GainUpdates)) pk_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load),
    .update     (gain_updated),
    .code       (pk_gain),
    .settled    (pk_settled)
  );

  rx_settle #(.Width(6), .Updates(GainUpdates)) post_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (start || load || lf_changed || post_enabled != post_enabled_before),
    .update     (gain_updated),
    .code       ({~ffe_post[5], ffe_post[4:0]}),
    .settled    (post_settled)
  );

  assign settled = level_settled && tap_settled && pre_settled
                && lf_settled && pk_settled && post_settled;

endmodule
