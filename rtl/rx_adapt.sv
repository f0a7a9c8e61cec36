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
  output logic              settled,
  output logic              gain_short,
  output logic              eye_low
);

  // ---------------------------------------------------------------------------
  // Rates, dead zones and settling counts
  // ---------------------------------------------------------------------------

  // Words a loop update, in training and in run (powers of two). lf_gain
  // waits 256 words a step in training, which a VGA unit's gate needs to
  // settle after a step.
  localparam int LevelWords     = 32;
  localparam int LevelWordsSlow = 256;
  localparam int PreWords       = 64;
  localparam int PreWordsSlow   = 512;
  localparam int PostWords      = 64;
  localparam int PostWordsSlow  = 1024;
  localparam int AgcWords       = 128;
  localparam int AgcWordsSlow   = 2048;
  localparam int LfWords        = 256;
  localparam int LfWordsSlow    = 4096;

  // Words of acquisition at the start of training
  localparam int AcquireWords   = 512;

  // Dead zones on the summed votes, training and run
  localparam int LevelDead      = 96;
  localparam int LevelDeadSlow  = 384;
  localparam int ModelDead      = 64;
  localparam int ModelDeadSlow  = 256;
  localparam int PreDead        = 160;
  localparam int PreDeadSlow    = 640;
  localparam int LfDead         = 192;
  localparam int LfDeadSlow     = 768;

  // The AGC steps up when more than AgcInside transitions in AgcOf read inside
  // the outer thresholds over a window, which lifts the outer level onto them.
  localparam int AgcInside      = 1;
  localparam int AgcOf          = 2;

  // A window judges only with at least one transition in JudgeOf samples, of
  // the raw codes' sign for the AGC and of the decisions for settling. Outer
  // codes in fewer than one sample in RareOf are rare: the AGC then steps at
  // once, and at its top code they mean gain_short. Run needs one transition
  // in OpenOf samples.
  localparam int JudgeOf        = 8;
  localparam int RareOf         = 64;
  localparam int OpenOf         = 4;
  localparam int BusyWords      = 16;

  // Outer level in y at the outer threshold (+-120 mV, x = 6), and its floor in
  // run one ADC code below
  localparam int OuterThreshold = 96;
  localparam int OuterFloor     = 64;

  // Updates on two adjacent codes that count as settled, and AGC windows
  // without a step
  localparam int LevelSettle    = 16;
  localparam int PreSettle      = 8;
  localparam int LfSettle       = 4;
  localparam int PostSettle     = 4;
  localparam int AgcSettle      = 3;

  // One ADC code in y (x steps by 2, main tap 16), and the dead zone of an
  // edge vote on the DFE tap, where one tap step moves two edges 2 apart
  localparam int CodeStep       = 32;
  localparam int EdgeDead       = 2;

  // Decisions a word that toggle, below which the DFE tap is too large (3 in 8)
  localparam int FlipsLow       = 6;

  localparam int ErrorWidth     = 13;
  localparam int WordCount      = 12;

  // ---------------------------------------------------------------------------
  // Declarations
  // ---------------------------------------------------------------------------

  // votes of one word
  logic [17:0]          decided;
  logic [16:0][2:0]     code_window;
  logic [16:0]          code_sign;
  logic [2:0]           last_code;
  logic signed [5:0]    vote_level;
  logic signed [5:0]    vote_model;
  logic signed [5:0]    vote_pre;
  logic signed [5:0]    vote_post;
  logic signed [5:0]    vote_post_up;
  logic signed [5:0]    vote_post_down;
  logic [4:0]           transitions;
  logic [4:0]           inner;
  logic [4:0]           outer_codes;
  logic [4:0]           raw_flips;

  // intervals
  logic [WordCount-1:0] words;
  logic                 active;
  logic                 active_before;
  logic                 slow_before;
  logic                 restart;
  logic                 acquire;
  logic                 level_update;
  logic                 tap_update;
  logic                 pre_update;
  logic                 post_update;
  logic                 agc_update;
  logic                 lf_update;

  // vote sums
  logic signed [13:0]   sum_level,       next_level;
  logic signed [13:0]   sum_model,       next_model;
  logic signed [15:0]   sum_pre,         next_pre;
  logic signed [17:0]   sum_post,        next_post;
  logic signed [17:0]   sum_post_up,     next_post_up;
  logic signed [17:0]   sum_post_down,   next_post_down;
  logic signed [19:0]   sum_lf,          next_lf;
  logic [15:0]          sum_transitions, next_transitions;
  logic [15:0]          sum_inner,       next_inner;
  logic [15:0]          sum_outer,       next_outer;
  logic [15:0]          sum_raw_flips,   next_raw_flips;
  logic [8:0]           busy_transitions;
  logic [3:0]           busy_words;
  logic                 busy;
  logic signed [12:0]   sum_flips,       next_flips;

  // clouds by {d[n-1], d[n]}: the inner extreme of y (lowest 1, highest 0),
  // and whether a code on the inner side of the cloud's comparator was read
  logic [3:0][10:0]     extreme, next_extreme;
  logic [3:0]           seen,    next_seen;
  logic [3:0]           crossed, next_crossed;

  // steps
  logic [7:0]           outer;
  logic signed [7:0]    model_tap;
  logic signed [9:0]    level_sum;
  logic signed [13:0]   level_dead;
  logic signed [13:0]   model_dead;
  logic signed [15:0]   pre_dead;
  logic signed [19:0]   lf_dead;
  logic signed [7:0]    level_step;
  logic signed [7:0]    tap_step;
  logic                 model_weak;
  logic                 model_up;
  logic                 model_down;
  logic signed [12:0]   rise_edge, one_edge, zero_edge, fall_edge;
  logic signed [13:0]   ones_apart, zeros_apart;
  logic signed [2:0]    ones_vote;
  logic signed [2:0]    zeros_vote;
  logic signed [2:0]    edge_vote;
  logic                 few_flips;
  logic                 tap_up;
  logic                 tap_down;
  logic                 lf_up;
  logic                 lf_ask;
  logic [18:0]          lf_vote;
  logic                 lf_reverse;
  logic                 lf_inward;
  logic                 lf_stronger;
  logic                 lf_hold;
  logic                 lf_step;
  logic                 lf_resting;
  logic                 lf_arrived;
  logic                 lf_moved;
  logic                 lf_last_up;
  logic [18:0]          lf_strength;
  logic                 lf_spanned;
  logic                 agc_ready;
  logic [23:0]          agc_samples;
  logic                 agc_judged;
  logic                 agc_rare;
  logic                 agc_ask;
  logic                 agc_step;
  logic [1:0]           agc_quiet;
  logic [1:0]           agc_short;
  logic                 toggling;
  logic                 open_eye;
  logic                 pre_pushing;
  logic                 post_free;
  logic                 acquired;

  // settling
  logic                 clear;
  logic                 level_near, model_near, tap_near, pre_near, lf_near, post_near;
  logic                 level_done, model_done, tap_done, pre_done, lf_done, post_done;

  // ---------------------------------------------------------------------------
  // Errors and votes of one word
  // ---------------------------------------------------------------------------

  // decided[n + 2] is d[n] for n = -2 .. 15, code_window[n + 1] the code of
  // sample n for n = -1 .. 15
  assign decided     = {decisions, history};
  assign code_window = {codes, last_code};

  for (genvar n = 0; n < 17; n++) begin : signs
    assign code_sign[n] = code_window[n][2];
  end

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) last_code <= '0;
    else             last_code <= codes[15];

  // sign(e) s: +1 where the error has the sign of the symbol, 0 where e = 0
  function automatic logic signed [5:0] agree(input logic signed [ErrorWidth-1:0] error,
                                              input logic bit_value);
    if (error == '0)                           return '0;
    else if (error[ErrorWidth-1] != bit_value) return 6'sd1;
    else                                       return -6'sd1;
  endfunction

  // inner edge of a cloud in y, one code further in if it never crossed
  function automatic logic signed [ErrorWidth-1:0] edge_of(input logic [10:0] extreme_y,
                                                           input logic       crossed_over,
                                                           input logic       ones);
    logic signed [ErrorWidth-1:0] reach;
    reach = crossed_over ? '0 : ones ? -ErrorWidth'(CodeStep) : ErrorWidth'(CodeStep);
    return ErrorWidth'($signed(extreme_y)) + reach;
  endfunction

  always_comb begin
    logic signed [ErrorWidth-1:0] error;
    logic signed [ErrorWidth-1:0] previous_x;

    vote_level     = '0;
    vote_model     = '0;
    vote_pre       = '0;
    vote_post      = '0;
    vote_post_up   = '0;
    vote_post_down = '0;
    transitions    = '0;
    inner          = '0;
    outer_codes    = '0;
    raw_flips      = '0;
    for (int n = 0; n < 16; n++) begin
      // e = y - model_tap s[n-1] - level s[n]
      error = ErrorWidth'($signed(equalised[n]))
            + (decided[n+1] ? -ErrorWidth'(model_tap) : ErrorWidth'(model_tap))
            + (decided[n+2] ? -ErrorWidth'($signed({1'b0, level}))
                            : ErrorWidth'($signed({1'b0, level})));

      // The level votes on the transitions, against the outer threshold, and
      // the model tap on the 0 level, so that neither loop's dead zone leaks
      // into the other. Cursor -1 needs d[n+1], so the last sample of a word
      // has no vote on it.
      if (decided[n+2] != decided[n+1])
        vote_level = vote_level + agree(error, decided[n+2]);
      else
        vote_model = vote_model + agree(error, decided[n+1]);
      vote_post = vote_post + agree(error, decided[n]);
      if (n < 15)
        vote_pre = vote_pre + agree(error, decided[n+3]);

      // cursor 2 again with ffe_post half a step either way: 2 e +- x[n-1]
      previous_x     = ErrorWidth'($signed({1'b0, code_window[n], 1'b0})) - ErrorWidth'(7);
      vote_post_up   = vote_post_up + agree((error <<< 1) + previous_x, decided[n]);
      vote_post_down = vote_post_down + agree((error <<< 1) - previous_x, decided[n]);

      // raw codes beyond +-120 mV and raw sign changes, whatever the decisions
      if (codes[n] == 3'd0 || codes[n] == 3'd7)
        outer_codes = outer_codes + 5'd1;
      if (code_sign[n+1] != code_sign[n])
        raw_flips = raw_flips + 5'd1;

      // outer samples inside +-120 mV: below code 7 after a rise, above 0 after a fall
      if (decided[n+2] != decided[n+1]) begin
        transitions = transitions + 5'd1;
        if (decided[n+2] ? codes[n] != 3'd7 : codes[n] != 3'd0)
          inner = inner + 5'd1;
      end
    end
  end

  // Inner extreme of each cloud over the word, by a tree of pairwise choices,
  // and over the tap interval. The transitions sit on the outer comparators
  // (the AGC) and the 0 level on comparator 3 (the offset loop), so a cloud
  // crosses when a rise reads below code 7, a repeated 1 below code 4, a
  // repeated 0 above code 3 or a fall above code 0.
  always_comb
    for (int cloud = 0; cloud < 4; cloud++) begin
      logic [15:0][10:0] inner_y;
      logic [15:0]       member;
      logic [15:0]       across;
      logic              ones;
      logic              beyond;

      ones = cloud[0];
      for (int n = 0; n < 16; n++) begin
        inner_y[n] = equalised[n];
        member[n]  = {decided[n+1], decided[n+2]} == 2'(cloud);
        case (2'(cloud))
          2'b01:   across[n] = codes[n] != 3'd7;
          2'b11:   across[n] = codes[n] < 3'd4;
          2'b00:   across[n] = codes[n] >= 3'd4;
          default: across[n] = codes[n] != 3'd0;
        endcase
      end
      next_crossed[cloud] = crossed[cloud] || |(member & across);
      for (int stage = 0; stage < 4; stage++)
        for (int n = 0; n < 8; n++)
          if (n < 8 >> stage) begin
            inner_y[n] = !member[2*n+1]
                         || member[2*n] && ($signed(inner_y[2*n]) < $signed(inner_y[2*n+1])) == ones
                         ? inner_y[2*n] : inner_y[2*n+1];
            member[n]  = member[2*n] || member[2*n+1];
          end

      beyond = ($signed(inner_y[0]) < $signed(extreme[cloud])) == ones;
      next_extreme[cloud] = member[0] && (!seen[cloud] || beyond) ? inner_y[0] : extreme[cloud];
      next_seen[cloud]    = seen[cloud] || member[0];
    end

  // ---------------------------------------------------------------------------
  // Intervals
  // ---------------------------------------------------------------------------

  // A change of rate or a resumption after a pause restarts every interval,
  // so no sum spans two rates or a loss of signal.
  assign active  = enable && !hold;
  assign restart = start || load || slow != slow_before || active && !active_before;

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      slow_before   <= 1'b0;
      active_before <= 1'b0;
      words         <= '0;
      acquire       <= 1'b1;
    end else begin
      slow_before   <= slow;
      active_before <= active;
      if (restart)     words <= '0;
      else if (active) words <= words + 1'b1;
      if (start)                                                acquire <= 1'b1;
      else if (load || slow)                                    acquire <= 1'b0;
      else if (active && words == WordCount'(AcquireWords - 1)) acquire <= 1'b0;
    end

  function automatic logic due(input logic [WordCount-1:0] count, input int interval);
    return (count & WordCount'(interval - 1)) == WordCount'(interval - 1);
  endfunction

  // The tap updates half an interval after the level, so that the level has
  // followed the last tap step before the tap's votes are counted again.
  assign level_update = active && !restart
                        && (acquire || due(words, slow ? LevelWordsSlow : LevelWords));
  assign tap_update   = active && !restart && !acquire
                        && (slow ? due(words + WordCount'(LevelWordsSlow / 2), LevelWordsSlow)
                                 : due(words + WordCount'(LevelWords / 2), LevelWords));
  assign pre_update   = active && !restart && due(words, slow ? PreWordsSlow : PreWords);
  assign post_update  = active && !restart && due(words, slow ? PostWordsSlow : PostWords);
  assign agc_update   = active && !restart && due(words, slow ? AgcWordsSlow : AgcWords);
  assign lf_update    = active && !restart && due(words, slow ? LfWordsSlow : LfWords);

  // ---------------------------------------------------------------------------
  // Vote sums
  // ---------------------------------------------------------------------------

  assign next_level       = sum_level + 14'(vote_level);
  assign next_model       = sum_model + 14'(vote_model);
  assign next_pre         = sum_pre + 16'(vote_pre);
  assign next_post        = sum_post + 18'(vote_post);
  assign next_post_up     = sum_post_up + 18'(vote_post_up);
  assign next_post_down   = sum_post_down + 18'(vote_post_down);
  assign next_lf          = sum_lf + 20'(vote_post);
  assign next_transitions = sum_transitions + 16'(transitions);
  assign next_inner       = sum_inner + 16'(inner);
  assign next_outer       = sum_outer + 16'(outer_codes);
  assign next_raw_flips   = sum_raw_flips + 16'(raw_flips);
  assign next_flips       = sum_flips + 13'(transitions) - 13'(FlipsLow);

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      sum_level       <= '0;
      sum_model       <= '0;
      sum_pre         <= '0;
      sum_post        <= '0;
      sum_post_up     <= '0;
      sum_post_down   <= '0;
      sum_lf          <= '0;
      sum_transitions <= '0;
      sum_inner       <= '0;
      sum_outer       <= '0;
      sum_raw_flips   <= '0;
      sum_flips       <= '0;
    end else if (restart) begin
      sum_level       <= '0;
      sum_model       <= '0;
      sum_pre         <= '0;
      sum_post        <= '0;
      sum_post_up     <= '0;
      sum_post_down   <= '0;
      sum_lf          <= '0;
      sum_transitions <= '0;
      sum_inner       <= '0;
      sum_outer       <= '0;
      sum_raw_flips   <= '0;
      sum_flips       <= '0;
    end else if (active) begin
      sum_level       <= level_update ? '0 : next_level;
      sum_model       <= tap_update || acquire ? '0 : next_model;
      sum_pre         <= pre_update ? '0 : next_pre;
      sum_post        <= post_update ? '0 : next_post;
      sum_post_up     <= post_update ? '0 : next_post_up;
      sum_post_down   <= post_update ? '0 : next_post_down;
      sum_lf          <= lf_update ? '0 : next_lf;
      sum_transitions <= agc_update ? '0 : next_transitions;
      sum_inner       <= agc_update ? '0 : next_inner;
      sum_outer       <= agc_update ? '0 : next_outer;
      sum_raw_flips   <= agc_update ? '0 : next_raw_flips;
      sum_flips       <= tap_update || acquire ? '0 : next_flips;
    end

  // extremes of one tap interval
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      extreme <= '0;
      seen    <= '0;
      crossed <= '0;
    end else if (restart || active && (tap_update || acquire)) begin
      seen    <= '0;
      crossed <= '0;
    end else if (active) begin
      extreme <= next_extreme;
      seen    <= next_seen;
      crossed <= next_crossed;
    end

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  assign level_dead = slow ? 14'(LevelDeadSlow) : 14'(LevelDead);
  assign model_dead = slow ? 14'(ModelDeadSlow) : 14'(ModelDead);
  assign pre_dead   = slow ? 16'(PreDeadSlow)   : 16'(PreDead);
  assign lf_dead    = slow ? 20'(LfDeadSlow)    : 20'(LfDead);

  // The level loop adapts the outer level, where the transitions meet the
  // outer threshold. The level is that less the model tap's magnitude, so it
  // moves with every model tap step while the outer level settles on its own.
  assign level_sum = $signed({2'b00, outer}) + 10'(model_tap);
  assign level     = level_sum < 10'sd1 ? 7'd1 : level_sum > 10'sd127 ? 7'd127 : level_sum[6:0];

  // While acquiring, the level takes the transitions' votes with no dead zone
  // and both taps follow -level (the dicode shape, h1 = -h0), so that poor
  // decisions on the 0 level can't hold them at zero.
  assign level_step = next_level > 14'sd0 && level != 7'd127 ? 8'sd1
                    : next_level < 14'sd0 && level != 7'd1   ? -8'sd1 : 8'sd0;
  assign tap_step   = 9'(model_tap) > -$signed({2'b00, level}) ? -8'sd1
                    : 9'(model_tap) < -$signed({2'b00, level}) ? 8'sd1 : 8'sd0;

  // The model tap is cursor 1 of the error that every loop votes with, from
  // sign-sign LMS on the 0 level. Both taps stay at or below zero, because
  // with a positive tap the votes can balance on a second, inverted solution.
  // While its vote lies within half the dead zone, the model tap moves toward
  // the DFE tap, so that the error and the decisions share cursor 1 where the
  // votes allow. With no such rest, lf_gain alternated between two codes with
  // a low-pass offset of -4 mV a code and training timed out. A rest over the
  // whole dead zone opposed the votes beyond it with like odds, and the tap
  // wandered over eight codes at ss_cold.
  assign model_weak = next_model <= model_dead >>> 1 && next_model >= -(model_dead >>> 1);
  assign model_up   = model_tap != 8'sd0
                      && (next_model > model_dead || model_weak && model_tap < dfe_tap);
  assign model_down = model_tap != -8'sd128
                      && (next_model < -model_dead || model_weak && model_tap > dfe_tap);

  // The DFE tap sets the decision threshold. With 3-bit codes z takes few
  // values, and the eye is set by the inner edges of the clouds, not their
  // medians, so the tap centres the threshold between the edges. A cloud
  // that never crossed its comparator in an interval is taken to reach one
  // code further in, because its 1e-12 tail across the comparator is too
  // rare to be seen in training. A step of the tap's magnitude lowers z
  // after a 0 and raises it after a 1, so it is asked for when the lowest 1
  // after a 0 lies above the lowest 1 after a 1, or the highest 0 after a 0
  // above the highest 0 after a 1. Pairs that disagree hold the tap, and a
  // pair votes only when both of its clouds have been seen.
  //
  // The edges also balance with the tap a code too large, where the decisions
  // repeat the last bit and a third of them are wrong: at pk_gain 0 and
  // lf_gain 15 the acquisition can leave the tap beyond -48, and the wrong
  // decisions turn lf_gain's vote outward. PRBS data toggles on half its bits,
  // so while fewer than 3 decisions in 8 toggle over an interval a tap beyond
  // one code steps toward zero whatever the edges say. Within one code the
  // edges keep the tap, because below one LSB of signal no tap decides well
  // and the edge rule's choice still gives lf_gain's vote its sign.
  assign rise_edge   = edge_of(extreme[2'b01], crossed[2'b01], 1'b1);
  assign one_edge    = edge_of(extreme[2'b11], crossed[2'b11], 1'b1);
  assign zero_edge   = edge_of(extreme[2'b00], crossed[2'b00], 1'b0);
  assign fall_edge   = edge_of(extreme[2'b10], crossed[2'b10], 1'b0);

  // edges apart in z, which is y + dfe_tap after a 0 and y - dfe_tap after a 1
  assign ones_apart  = 14'(rise_edge) - 14'(one_edge) + 14'(dfe_tap) * 2;
  assign zeros_apart = 14'(zero_edge) - 14'(fall_edge) + 14'(dfe_tap) * 2;
  assign ones_vote   = !(seen[2'b01] && seen[2'b11]) ? 3'sd0
                     : ones_apart >= 14'(EdgeDead)   ? 3'sd1
                     : ones_apart <= -14'(EdgeDead)  ? -3'sd1 : 3'sd0;
  assign zeros_vote  = !(seen[2'b00] && seen[2'b10]) ? 3'sd0
                     : zeros_apart >= 14'(EdgeDead)  ? 3'sd1
                     : zeros_apart <= -14'(EdgeDead) ? -3'sd1 : 3'sd0;
  assign edge_vote   = ones_vote + zeros_vote;
  assign few_flips   = next_flips < 13'sd0 && dfe_tap < -8'(CodeStep);
  assign tap_up      = dfe_tap != 8'sd0    && (few_flips || edge_vote < 3'sd0);
  assign tap_down    = dfe_tap != -8'sd128 && !few_flips && edge_vote > 3'sd0;

  // lf_gain asks for a step when its summed vote on cursor 2 clears the dead
  // zone; a positive cursor 2 asks for more low-pass gain. It stays at an end
  // while ffe_post is away from zero.
  assign lf_up       = next_lf > lf_dead;
  assign lf_ask      = lf_up || next_lf < -lf_dead;
  assign lf_vote     = lf_up ? next_lf[18:0] : 19'(-next_lf);
  assign lf_reverse  = lf_moved && lf_up != lf_last_up;
  assign lf_inward   = lf_up ? lf_gain == 4'd0 : lf_gain == 4'd15;
  assign lf_stronger = lf_vote > lf_strength && (lf_up ? lf_gain != 4'd14 : lf_gain != 4'd1);

  // At a null between two codes lf_gain alternates, and every step moves the
  // low-pass offset and restarts the offset loop's settling count. So once
  // settled in training it turns back only where its vote is stronger than
  // the one that brought it, which leaves it on the code of the pair with the
  // weaker vote, but never onto an end. From an end it always turns back
  // inward, so that an early wrong vote can't hold it there.
  assign lf_hold = !slow && lf_done && lf_reverse && !lf_inward && !lf_stronger;
  assign lf_step = lf_update && acquired && lf_ask && ffe_post == '0 && !lf_hold
                   && !(lf_up ? lf_gain == 4'd15 : lf_gain == 4'd0);

  // The AGC judges the raw codes. While outer codes are rare it steps at once,
  // waiting for no other loop. Once they are seen it waits for lf_gain to
  // reach its null or an end, at first and again after each of its own steps,
  // so that the ISI of a far-off lf_gain doesn't lift the level. It only steps
  // up, because the ADC reads every level above +120 mV alike. A window with
  // too few sign changes of the raw codes gives no verdict.
  assign agc_ready   = acquired && lf_arrived;
  assign agc_samples = slow ? 24'(AgcWordsSlow * 16) : 24'(AgcWords * 16);
  assign agc_judged  = 24'(next_raw_flips) * 24'(JudgeOf) >= agc_samples;
  assign agc_rare    = 24'(next_outer) * 24'(RareOf) < agc_samples;
  assign agc_ask     = agc_judged
                       && (agc_rare || agc_ready && 24'(next_inner) * 24'(AgcOf)
                                                    > 24'(next_transitions) * 24'(AgcInside));
  assign agc_step    = agc_update && agc_ask && pk_gain != 3'd7;

  // ffe_post adapts only while lf_gain rests at an end, and returns to zero
  // once lf_gain's vote points inward, which then frees lf_gain to step
  assign post_free = lf_resting;

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      pk_gain     <= '0;
      lf_gain     <= 4'd8;
      outer       <= 8'd32;
      model_tap   <= '0;
      dfe_tap     <= '0;
      ffe_pre     <= '0;
      ffe_post    <= '0;
      lf_changed  <= 1'b0;
      lf_resting  <= 1'b0;
      lf_arrived  <= 1'b0;
      lf_moved    <= 1'b0;
      lf_last_up  <= 1'b0;
      lf_strength <= '0;
      agc_quiet   <= '0;
      agc_short   <= '0;
      toggling    <= 1'b0;
      pre_pushing <= 1'b0;
      lf_spanned  <= 1'b0;
    end else if (start) begin
      pk_gain     <= '0;
      lf_gain     <= lf_start;
      outer       <= 8'd32;
      model_tap   <= '0;
      dfe_tap     <= '0;
      ffe_pre     <= '0;
      ffe_post    <= '0;
      lf_changed  <= 1'b0;
      lf_resting  <= 1'b0;
      lf_arrived  <= 1'b0;
      lf_moved    <= 1'b0;
      lf_last_up  <= 1'b0;
      lf_strength <= '0;
      agc_quiet   <= '0;
      agc_short   <= '0;
      toggling    <= 1'b0;
      pre_pushing <= 1'b0;
      lf_spanned  <= 1'b0;
    end else if (load) begin
      pk_gain     <= load_pk_gain;
      lf_gain     <= load_lf_gain;
      outer       <= 8'($signed({1'b0, load_level}) - 9'(load_dfe_tap));
      model_tap   <= load_dfe_tap;
      dfe_tap     <= load_dfe_tap;
      ffe_pre     <= load_ffe_pre;
      ffe_post    <= load_ffe_post;
      lf_changed  <= 1'b0;
      lf_resting  <= load_ffe_post != '0;
      lf_arrived  <= 1'b1;
      lf_strength <= '0;
      agc_short   <= '0;
      pre_pushing <= 1'b0;
      lf_spanned  <= 1'b0;
    end else begin
      lf_changed  <= lf_step;

      // level and taps
      if (acquire) begin
        if (level_update) begin
          outer     <= outer + 8'(level_step) - 8'(tap_step);
          model_tap <= model_tap + tap_step;
          dfe_tap   <= model_tap + tap_step;
        end
      end else begin
        if (level_update) begin
          if (next_level > level_dead && outer != 8'd255)  outer <= outer + 8'd1;
          if (next_level < -level_dead && outer != 8'd1)   outer <= outer - 8'd1;
        end
        if (tap_update) begin
          if (model_up)   model_tap <= model_tap + 8'sd1;
          if (model_down) model_tap <= model_tap - 8'sd1;
          if (tap_up)     dfe_tap   <= dfe_tap + 8'sd1;
          if (tap_down)   dfe_tap   <= dfe_tap - 8'sd1;
        end
      end

      // -1 tap steps against its vote, once both taps have settled; at a
      // rail it is unsettled while its vote points past the rail
      if (pre_update && acquired) begin
        if (next_pre > pre_dead && ffe_pre != -6'sd32)  ffe_pre <= ffe_pre - 6'sd1;
        if (next_pre < -pre_dead && ffe_pre != 6'sd31)  ffe_pre <= ffe_pre + 6'sd1;
        pre_pushing <= next_pre > pre_dead && ffe_pre == -6'sd32
                       || next_pre < -pre_dead && ffe_pre == 6'sd31;
      end

      // AGC. Quiet counts judged windows that ask for no step, and at the top
      // code a window that still asks counts toward gain_short.
      if (agc_update) begin
        if (agc_step) pk_gain <= pk_gain + 3'd1;
        if (agc_ask)
          agc_quiet <= '0;
        else if (agc_judged && agc_ready && int'(agc_quiet) < AgcSettle)
          agc_quiet <= agc_quiet + 2'd1;
        if (agc_ask && pk_gain == 3'd7) begin
          if (int'(agc_short) < AgcSettle) agc_short <= agc_short + 2'd1;
        end else if (agc_judged) begin
          agc_short <= '0;
        end
        toggling <= 24'(next_transitions) * 24'(OpenOf) >= agc_samples;
      end

      // lf_gain on cursor 2; arrival is its first interval without a step or
      // its first reversal
      if (lf_update && acquired) begin
        if (!lf_step || lf_moved && lf_up != lf_last_up)
          lf_arrived <= 1'b1;
        if (lf_ask)
          lf_resting <= lf_up ? lf_gain == 4'd15 : lf_gain == 4'd0;
        if (lf_step) begin
          lf_gain     <= lf_up ? lf_gain + 4'd1 : lf_gain - 4'd1;
          lf_moved    <= 1'b1;
          lf_last_up  <= lf_up;
          lf_strength <= lf_vote;
        end
      end

      // An AGC step moves the lf_gain null, so lf_gain must arrive again
      // before the AGC judges another window. The lf_gain interval that spans
      // the step sums votes at both gains, so it counts neither as arrival
      // nor as the first step of a reversal.
      if (agc_step && !lf_update)    lf_spanned <= 1'b1;
      else if (lf_update || restart) lf_spanned <= 1'b0;
      if (agc_step || lf_update && lf_spanned) begin
        lf_arrived <= 1'b0;
        lf_moved   <= 1'b0;
      end

      // +1 tap: cursor 2 through h1 < 0, so its step takes the sign of the vote
      // times -sign(model_tap). The step is taken only if the vote still asks
      // for it half a step further on, a dead zone of half its own step. It
      // stays on the side of zero that continues lf_gain beyond its end, so
      // that a cursor 2 of the other sign returns it to zero and shows in
      // lf_gain's vote instead of being taken over.
      if (post_update && acquired) begin
        if (!post_free || model_tap == '0) begin
          ffe_post <= '0;
        end else if (next_post > 0 && next_post_up > 0 && ffe_post != 6'sd31
                     && (ffe_post < 0 || lf_gain != 4'd0)) begin
          ffe_post <= ffe_post + 6'sd1;
        end else if (next_post < 0 && next_post_down < 0 && ffe_post != -6'sd32
                     && (ffe_post > 0 || lf_gain != 4'd15)) begin
          ffe_post <= ffe_post - 6'sd1;
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Settling
  // ---------------------------------------------------------------------------

  // A loop has settled once it has stayed on two adjacent codes for its count
  // of updates. A pk_gain step starts every count again, lf_gain's included.
  // An update counts only while the decisions toggle enough to judge.
  assign clear = start || load || agc_step;

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      busy_transitions <= '0;
      busy_words       <= '0;
      busy             <= 1'b0;
    end else if (restart) begin
      busy_transitions <= '0;
      busy_words       <= '0;
      busy             <= 1'b0;
    end else if (active) begin
      busy_words <= busy_words + 4'd1;
      if (busy_words == 4'(BusyWords - 1)) begin
        busy_transitions <= '0;
        busy             <= 12'(busy_transitions + 9'(transitions)) * 12'(JudgeOf)
                            >= 12'(BusyWords * 16);
      end else begin
        busy_transitions <= busy_transitions + 9'(transitions);
      end
    end

  rx_settle #(.Width(8), .Updates(LevelSettle)) level_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (level_update && !acquire && busy),
    .code       (outer),
    .settled    (level_near)
  );

  // The model tap settles on groups of four codes. One step is 1/32 of an ADC
  // code, and where the 0 level sits near a comparator its vote hardly changes
  // over a few steps, so the rest toward dfe_tap and the vote can cycle it over
  // three or four codes for good (ff_hot, dfe_tap -48, model_tap -48 to -51).
  rx_settle #(.Width(6), .Updates(LevelSettle)) model_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (tap_update && busy),
    .code       ({~model_tap[7], model_tap[6:2]}),
    .settled    (model_near)
  );

  rx_settle #(.Width(8), .Updates(LevelSettle)) tap_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (tap_update && busy),
    .code       ({~dfe_tap[7], dfe_tap[6:0]}),
    .settled    (tap_near)
  );

  rx_settle #(.Width(6), .Updates(PreSettle)) pre_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (pre_update && acquired && busy),
    .code       ({~ffe_pre[5], ffe_pre[4:0]}),
    .settled    (pre_near)
  );

  rx_settle #(.Width(4), .Updates(LfSettle)) lf_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (lf_update && acquired && busy),
    .code       (lf_gain),
    .settled    (lf_near)
  );

  rx_settle #(.Width(6), .Updates(PostSettle)) post_settle (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
    .update     (post_update && acquired && busy),
    .code       ({~ffe_post[5], ffe_post[4:0]}),
    .settled    (post_near)
  );

  // The first settling of both taps ends the acquisition of the other loops:
  // until then the decisions and the error of the 0 level bias their votes.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      acquired   <= 1'b0;
      level_done <= 1'b0;
      model_done <= 1'b0;
      tap_done   <= 1'b0;
      pre_done   <= 1'b0;
      lf_done    <= 1'b0;
      post_done  <= 1'b0;
    end else begin
      if (start)                 acquired <= 1'b0;
      else if (load || (model_done || model_near) && (tap_done || tap_near))
        acquired <= 1'b1;
      level_done <= !clear && (level_done || level_near);
      model_done <= !clear && (model_done || model_near);
      tap_done   <= !clear && (tap_done || tap_near);
      pre_done   <= !clear && (pre_done || pre_near);
      lf_done    <= !clear && (lf_done || lf_near);
      post_done  <= !clear && (post_done || post_near);
    end

  // Run needs an open eye: the outer level at or above the outer threshold
  // and the decisions toggling at a data rate.
  assign open_eye   = outer >= 8'(OuterThreshold) && toggling;
  assign settled    = level_done && model_done && tap_done && pre_done && !pre_pushing && lf_done
                      && (post_done || !post_free) && int'(agc_quiet) >= AgcSettle && open_eye;
  assign gain_short = int'(agc_short) >= AgcSettle;
  assign eye_low    = outer < 8'(OuterFloor);

endmodule
