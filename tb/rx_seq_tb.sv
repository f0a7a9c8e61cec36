// =============================================================================
// rx_seq_tb.sv : sequence phases, time-outs, pause, signal and restart
// =============================================================================

`timescale 1ns / 1ps

module rx_seq_tb;

  localparam int Never = -1;
  localparam int Limit = 40000;

  logic        word_clock     = 1'b0;
  logic        word_rst_n     = 1'b0;
  logic        restart        = 1'b0;
  logic        manual         = 1'b0;
  logic        manual_before  = 1'b0;
  logic        resume;
  logic        run_loops      = 1'b1;
  logic        signal         = 1'b1;
  logic        gain_short     = 1'b0;
  logic        eye_low        = 1'b0;
  logic        trim_done;
  logic        trim_fail;
  logic        offset_done;
  logic        offset_fail;
  logic        adapt_settled;
  logic        offset_settled;
  logic [2:0]  state;
  logic        start;
  logic        trim_start;
  logic        offset_start;
  logic        run_entry;
  logic        trim_run;
  logic        offset_run;
  logic        loops_enable;
  logic        slow;
  logic        cal_en;
  logic        zero_en;
  logic        trim_failed;
  logic        offset_failed;
  logic        adapt_failed;
  logic        gain_failed;
  logic        eye_lost;
  logic        eye_restart;
  logic [15:0] train_words;

  // words of the current phase at which each block reports, or Never
  int          trim_after     = Never;
  logic        trim_bad       = 1'b0;
  int          offset_after   = Never;
  logic        offset_bad     = 1'b0;
  int          adapt_after    = Never;
  logic        offset_steady  = 1'b1;
  int          phase_words    = 0;
  int          counted [6];
  int          cal_words;
  int          zero_words;
  int          paused_cal;
  int          starts;
  int          trim_starts;
  int          trim_starts_all = 0;
  int          run_entries;
  int          eye_restarts;

  rx_seq seq (
    .word_clock     (word_clock),
    .word_rst_n     (word_rst_n),
    .restart        (restart),
    .manual         (manual),
    .resume         (resume),
    .run_loops      (run_loops),
    .signal         (signal),
    .trim_done      (trim_done),
    .trim_fail      (trim_fail),
    .offset_done    (offset_done),
    .offset_fail    (offset_fail),
    .adapt_settled  (adapt_settled),
    .offset_settled (offset_settled),
    .gain_short     (gain_short),
    .eye_low        (eye_low),
    .state          (state),
    .start          (start),
    .trim_start     (trim_start),
    .offset_start   (offset_start),
    .run_entry      (run_entry),
    .trim_run       (trim_run),
    .offset_run     (offset_run),
    .loops_enable   (loops_enable),
    .slow           (slow),
    .cal_en         (cal_en),
    .zero_en        (zero_en),
    .trim_failed    (trim_failed),
    .offset_failed  (offset_failed),
    .adapt_failed   (adapt_failed),
    .gain_failed    (gain_failed),
    .eye_lost       (eye_lost),
    .eye_restart    (eye_restart),
    .train_words    (train_words)
  );

  always #1 word_clock = ~word_clock;

  // leaving manual mode, as rx_core makes it
  always @(posedge word_clock) manual_before <= manual;
  assign resume = manual_before && !manual;

  always @(posedge word_clock) if (trim_start) trim_starts_all++;

  // ---------------------------------------------------------------------------
  // Blocks that report after a set number of words in their phase
  // ---------------------------------------------------------------------------

  always @(posedge word_clock)
    phase_words <= seq.state_next != state ? 0 : phase_words + 1;

  assign trim_done      = state == 3'd1 && trim_after   != Never && phase_words >= trim_after;
  assign trim_fail      = trim_done && trim_bad;
  assign offset_done    = state == 3'd2 && offset_after != Never && phase_words >= offset_after;
  assign offset_fail    = offset_done && offset_bad;
  assign adapt_settled  = state == 3'd3 && adapt_after  != Never && phase_words >= adapt_after;
  assign offset_settled = offset_steady;

  // ---------------------------------------------------------------------------
  // One case: restart, then count the words of every state until run or fail
  // ---------------------------------------------------------------------------

  task automatic run_case(input string name, input int pause_at, input int pause_words);
    int total;
    for (int s = 0; s < 6; s++) counted[s] = 0;
    cal_words  = 0;
    zero_words = 0;
    paused_cal   = 0;
    starts       = 0;
    trim_starts  = trim_starts_all;
    run_entries  = 0;
    eye_restarts = 0;
    total        = 0;

    @(negedge word_clock);
    restart = 1'b1;
    @(negedge word_clock);
    restart = 1'b0;
    while (state != 3'd4 && state != 3'd5 && total < Limit) begin
      if (total == pause_at)               manual = 1'b1;
      if (total == pause_at + pause_words) manual = 1'b0;
      @(posedge word_clock);
      #0.1;
      counted[state]++;
      if (cal_en)           cal_words++;
      if (zero_en)          zero_words++;
      if (manual && cal_en) paused_cal++;
      if (start)            starts++;
      if (run_entry)        run_entries++;
      total++;
      @(negedge word_clock);
    end
    manual = 1'b0;

    $display("%s_state = %0d", name, state);
    $display("%s_trim_words = %0d", name, counted[1]);
    $display("%s_offset_words = %0d", name, counted[2]);
    $display("%s_adapt_words = %0d", name, counted[3]);
    $display("%s_cal_words = %0d", name, cal_words);
    $display("%s_zero_words = %0d", name, zero_words);
    $display("%s_paused_cal = %0d", name, paused_cal);
    $display("%s_flags = %0d%0d%0d", name, adapt_failed, offset_failed, trim_failed);
    $display("%s_train_words = %0d", name, train_words);
    $display("%s_trim_starts = %0d", name, trim_starts_all - trim_starts);
    $display("%s_run_entries = %0d", name, run_entries);
    $display("%s_gain_failed = %0d", name, gain_failed);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    repeat (3) @(negedge word_clock);
    word_rst_n = 1'b1;

    trim_after = Never;
    run_case("trim_hang", Never, 0);

    trim_after = 100;
    offset_after = Never;
    run_case("offset_hang", Never, 0);

    offset_after = 100;
    adapt_after  = Never;
    run_case("adapt_timeout", Never, 0);

    offset_steady = 1'b0;
    adapt_after   = 300;
    run_case("offset_unsettled", Never, 0);

    offset_steady = 1'b1;
    run_case("trained", Never, 0);
    $display("trained_loops = %0d", loops_enable);
    $display("trained_slow = %0d", slow);
    run_loops = 1'b0;
    @(posedge word_clock);
    #0.1 $display("trained_loops_off = %0d", loops_enable);
    run_loops = 1'b1;

    trim_bad = 1'b1;
    trim_after = 50;
    run_case("trim_fail", Never, 0);

    trim_bad     = 1'b0;
    offset_bad   = 1'b1;
    offset_after = 60;
    run_case("offset_fail", Never, 0);

    offset_bad = 1'b0;
    trim_after = Never;
    run_case("trim_paused", 200, 1000);

    // no signal: adaptation waits, time-out and all, until the signal comes
    trim_after  = 100;
    adapt_after = Never;
    signal      = 1'b0;
    fork
      run_case("silent", Never, 0);
      begin
        repeat (10000) @(posedge word_clock);
        signal = 1'b1;
      end
    join

    // gain_short in adaptation ends in fail with its own flag
    adapt_after = 300;
    gain_short  = 1'b1;
    run_case("short", Never, 0);
    gain_short = 1'b0;

    // a loss of eye in run: the outer level low for 4,096 words with signal
    // restarts training and sets eye_lost, which outlives that restart; words
    // without signal don't count
    run_case("eye", Never, 0);
    eye_low = 1'b1;
    signal  = 1'b0;
    repeat (5000) @(posedge word_clock);
    #0.1 $display("eye_silent_state = %0d", state);
    signal = 1'b1;
    repeat (4095) begin
      @(posedge word_clock);
      #0.1 if (eye_restart) eye_restarts++;
    end
    $display("eye_before_state = %0d", state);
    @(posedge word_clock);
    #0.1 if (eye_restart) eye_restarts++;
    $display("eye_after_state = %0d", state);
    $display("eye_lost = %0d", eye_lost);
    $display("eye_restarts = %0d", eye_restarts);
    eye_low = 1'b0;
    run_case("eye_again", Never, 0);
    $display("eye_again_lost = %0d", eye_lost);

    // restart out of fail
    @(negedge word_clock);
    restart = 1'b1;
    @(negedge word_clock);
    restart = 1'b0;
    @(posedge word_clock);
    #0.1;
    $display("restart_state = %0d", state);
    $display("restart_flags = %0d%0d%0d", adapt_failed, offset_failed, trim_failed);
    $finish;
  end

endmodule
