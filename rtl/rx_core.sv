// =============================================================================
// rx_core.sv : word-clock logic of the receiver
// =============================================================================

module rx_core (
  input  logic              word_clock,
  input  logic              word_rst_n,
  input  logic [15:0][6:0]  thermometer,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_write,
  output logic [15:0]       reg_rdata,
  output logic [2:0]        pk_gain,
  output logic [1:0]        lf_corner,
  output logic [3:0]        lf_gain,
  output logic [5:0]        offset,
  output logic [13:0][5:0]  trim,
  output logic              cal_en,
  output logic              zero_en,
  output logic              trained,
  output logic              failed,
  output logic [15:0]       decisions,
  output logic [31:0]       prbs_errors,
  output logic [31:0]       prbs_bits,
  output logic              prbs_lock
);

  logic [15:0][2:0]      codes;
  logic [15:0][10:0]     equalised;
  logic [2:0][15:0][2:0] codes_delay;
  logic [15:0][10:0]     equalised_delay;
  logic [3:0][15:0]      comparator_delay;
  logic [15:0]           comparator_now;
  logic [1:0]            history;

  logic                  manual;
  logic                  manual_before;
  logic                  load;
  logic                  run_loops;
  logic                  restart;
  logic [2:0]            state;
  logic                  start;
  logic                  trim_run;
  logic                  offset_run;
  logic                  loops_enable;
  logic                  slow;
  logic                  trim_failed;
  logic                  offset_failed;
  logic                  adapt_failed;
  logic                  gain_failed;
  logic                  eye_lost;
  logic                  eye_restart;
  logic [15:0]           train_words;
  logic                  trim_start;
  logic                  offset_start;
  logic                  run_entry;
  logic                  measure;
  logic                  signal;
  logic                  signal_lost;

  logic [2:0]            reg_pk_gain;
  logic [3:0]            reg_lf_gain;
  logic [3:0]            reg_lf_start;
  logic [5:0]            reg_offset;
  logic [6:0]            reg_level;
  logic signed [7:0]     reg_dfe_tap;
  logic signed [5:0]     reg_ffe_pre;
  logic signed [5:0]     reg_ffe_post;
  logic [13:0][5:0]      reg_trim;

  logic [13:0][5:0]      trim_search;
  logic                  trim_done;
  logic                  trim_fail;
  logic [13:0]           trim_fail_mask;
  logic [5:0]            offset_loop;
  logic                  offset_done;
  logic                  offset_fail;
  logic                  offset_settled;
  logic [2:0]            adapt_pk_gain;
  logic [3:0]            adapt_lf_gain;
  logic [6:0]            adapt_level;
  logic signed [7:0]     adapt_dfe_tap;
  logic signed [5:0]     adapt_ffe_pre;
  logic signed [5:0]     adapt_ffe_post;
  logic                  lf_changed;
  logic                  adapt_settled;
  logic                  gain_short;
  logic                  eye_low;

  logic [6:0]            level;
  logic signed [7:0]     dfe_tap;
  logic signed [5:0]     ffe_pre;
  logic signed [5:0]     ffe_post;

  // ---------------------------------------------------------------------------
  // Datapath
  // ---------------------------------------------------------------------------

  rx_encode encode (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .thermometer (thermometer),
    .codes       (codes)
  );

  rx_ffe ffe (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .ffe_pre     (ffe_pre),
    .ffe_post    (ffe_post),
    .codes       (codes),
    .equalised   (equalised)
  );

  rx_dfe dfe (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .dfe_tap     (dfe_tap),
    .equalised   (equalised),
    .decisions   (decisions)
  );

  // The checker starts afresh on restart and on entering run.
  rx_prbs prbs (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .clear       (start || run_entry),
    .decisions   (decisions),
    .errors      (prbs_errors),
    .bits        (prbs_bits),
    .lock        (prbs_lock)
  );

  // ---------------------------------------------------------------------------
  // Alignment with the decisions
  // ---------------------------------------------------------------------------

  // A word is in the thermometer register at rise k, its codes at k + 1, its
  // FFE outputs at k + 3 and its decisions at k + 4. The loops see all four at
  // k + 4: codes three words late, FFE outputs one, comparator 3's bits four.
  for (genvar n = 0; n < 16; n++) begin : comparator_bits
    assign comparator_now[n] = thermometer[n][3];
  end

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      codes_delay      <= '0;
      equalised_delay  <= '0;
      comparator_delay <= '0;
      history          <= '0;
    end else begin
      codes_delay      <= {codes_delay[1:0], codes};
      equalised_delay  <= equalised;
      comparator_delay <= {comparator_delay[2:0], comparator_now};
      history          <= decisions[15:14];
    end

  // ---------------------------------------------------------------------------
  // Registers and sequence
  // ---------------------------------------------------------------------------

  rx_regs regs (
    .word_clock     (word_clock),
    .word_rst_n     (word_rst_n),
    .address        (reg_addr),
    .write_data     (reg_wdata),
    .write          (reg_write),
    .read_data      (reg_rdata),
    .state          (state),
    .trim_failed    (trim_failed),
    .offset_failed  (offset_failed),
    .adapt_failed   (adapt_failed),
    .gain_failed    (gain_failed),
    .signal         (signal),
    .eye_lost       (eye_lost),
    .signal_lost    (signal_lost),
    .eye_restart    (eye_restart),
    .train_words    (train_words),
    .trim_fail_mask (trim_fail_mask),
    .pk_gain        (pk_gain),
    .lf_gain        (lf_gain),
    .offset         (offset),
    .level          (level),
    .dfe_tap        (dfe_tap),
    .ffe_pre        (ffe_pre),
    .ffe_post       (ffe_post),
    .trim           (trim),
    .prbs_errors    (prbs_errors),
    .prbs_bits      (prbs_bits),
    .prbs_lock      (prbs_lock),
    .manual         (manual),
    .run_loops      (run_loops),
    .restart        (restart),
    .reg_pk_gain    (reg_pk_gain),
    .reg_lf_corner  (lf_corner),
    .reg_lf_gain    (reg_lf_gain),
    .reg_lf_start   (reg_lf_start),
    .reg_offset     (reg_offset),
    .reg_level      (reg_level),
    .reg_dfe_tap    (reg_dfe_tap),
    .reg_ffe_pre    (reg_ffe_pre),
    .reg_ffe_post   (reg_ffe_post),
    .reg_trim       (reg_trim)
  );

  rx_seq seq (
    .word_clock     (word_clock),
    .word_rst_n     (word_rst_n),
    .restart        (restart),
    .manual         (manual),
    .resume         (load),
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

  // Leaving manual mode hands the register codes to the loops and restarts
  // the phase that was paused.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) manual_before <= 1'b0;
    else             manual_before <= manual;

  assign load    = manual_before && !manual;
  assign trained = state == 3'd4;
  assign failed  = state == 3'd5;

  // ---------------------------------------------------------------------------
  // Signal detect
  // ---------------------------------------------------------------------------

  // Trim and offset cal feed the ADC the taps and the zero, so the verdict is
  // held through them.
  assign measure = state != 3'd0 && !cal_en && !zero_en;

  rx_signal signal_detect (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .measure     (measure),
    .codes       (codes),
    .signal      (signal),
    .lost        (signal_lost)
  );

  // ---------------------------------------------------------------------------
  // Calibration and loops
  // ---------------------------------------------------------------------------

  rx_trim trim_cal (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .start       (start || trim_start),
    .run         (trim_run),
    .load        (load),
    .load_trim   (reg_trim),
    .thermometer (thermometer),
    .trim        (trim_search),
    .done        (trim_done),
    .fail        (trim_fail),
    .fail_mask   (trim_fail_mask)
  );

  rx_offset offset_cal (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .start       (start || offset_start),
    .calibrate   (offset_run),
    .enable      (loops_enable),
    .slow        (slow),
    .load        (load),
    .load_offset (reg_offset),
    .lf_changed  (lf_changed),
    .comparator  (comparator_delay[3]),
    .decisions   (decisions),
    .previous    (history[1]),
    .offset      (offset_loop),
    .done        (offset_done),
    .fail        (offset_fail),
    .settled     (offset_settled)
  );

  rx_adapt adapt (
    .word_clock    (word_clock),
    .word_rst_n    (word_rst_n),
    .start         (start),
    .enable        (loops_enable),
    .slow          (slow),
    .hold          (manual),
    .load          (load),
    .load_pk_gain  (reg_pk_gain),
    .load_lf_gain  (reg_lf_gain),
    .load_level    (reg_level),
    .load_dfe_tap  (reg_dfe_tap),
    .load_ffe_pre  (reg_ffe_pre),
    .load_ffe_post (reg_ffe_post),
    .lf_start      (reg_lf_start),
    .codes         (codes_delay[2]),
    .equalised     (equalised_delay),
    .decisions     (decisions),
    .history       (history),
    .pk_gain       (adapt_pk_gain),
    .lf_gain       (adapt_lf_gain),
    .level         (adapt_level),
    .dfe_tap       (adapt_dfe_tap),
    .ffe_pre       (adapt_ffe_pre),
    .ffe_post      (adapt_ffe_post),
    .lf_changed    (lf_changed),
    .settled       (adapt_settled),
    .gain_short    (gain_short),
    .eye_low       (eye_low)
  );

  // ---------------------------------------------------------------------------
  // Codes in use
  // ---------------------------------------------------------------------------

  assign pk_gain  = manual ? reg_pk_gain  : adapt_pk_gain;
  assign lf_gain  = manual ? reg_lf_gain  : adapt_lf_gain;
  assign level    = manual ? reg_level    : adapt_level;
  assign dfe_tap  = manual ? reg_dfe_tap  : adapt_dfe_tap;
  assign ffe_pre  = manual ? reg_ffe_pre  : adapt_ffe_pre;
  assign ffe_post = manual ? reg_ffe_post : adapt_ffe_post;
  assign offset   = manual ? reg_offset   : offset_loop;
  assign trim     = manual ? reg_trim     : trim_search;

endmodule
