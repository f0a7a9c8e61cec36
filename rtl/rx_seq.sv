// =============================================================================
// rx_seq.sv : training sequence with a time-out in every phase
// =============================================================================

module rx_seq (
  input  logic        word_clock,
  input  logic        word_rst_n,
  input  logic        restart,
  input  logic        manual,
  input  logic        resume,
  input  logic        run_loops,
  input  logic        signal,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic        offset_done,
  input  logic        offset_fail,
  input  logic        adapt_settled,
  input  logic        offset_settled,
  input  logic        gain_short,
  input  logic        eye_low,
  output logic [2:0]  state,
  output logic        start,
  output logic        trim_start,
  output logic        offset_start,
  output logic        run_entry,
  output logic        trim_run,
  output logic        offset_run,
  output logic        loops_enable,
  output logic        slow,
  output logic        cal_en,
  output logic        zero_en,
  output logic        trim_failed,
  output logic        offset_failed,
  output logic        adapt_failed,
  output logic        gain_failed,
  output logic        eye_lost,
  output logic        eye_restart,
  output logic [15:0] train_words
);

  localparam logic [2:0] Reset  = 3'd0;
  localparam logic [2:0] Trim   = 3'd1;
  localparam logic [2:0] Offset = 3'd2;
  localparam logic [2:0] Adapt  = 3'd3;
  localparam logic [2:0] Run    = 3'd4;
  localparam logic [2:0] Fail   = 3'd5;

  // Trim and offset cal end by construction after 1,009 and 1,217 words, so
  // their watchdogs only catch a hang. The adaptation time-out keeps training
  // from reset inside 20,000 words (1 + 1,009 + 1,217 + 17,500 = 19,727).
  localparam int TrimWatchdog   = 1536;
  localparam int OffsetWatchdog = 1536;
  localparam int AdaptTimeout   = 17500;

  // Words in run with signal and the outer level under its floor that count
  // as a loss of eye
  localparam int EyeLossWords   = 4096;

  logic [2:0]  state_next;
  logic [14:0] phase_words;
  logic [12:0] low_words;
  logic        phase_end;
  logic        failing;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // Manual mode pauses every phase: no step, no time-out. Adaptation also
  // waits, time-out and all, while there is no signal.
  always_comb begin
    state_next = state;
    phase_end  = 1'b0;
    failing    = 1'b0;
    if (restart || eye_restart) begin
      state_next = Reset;
    end else if (state == Reset) begin
      state_next = Trim;
    end else if (!manual)
      case (state)
        Trim:
          if (trim_done && !trim_fail)               begin state_next = Offset; phase_end = 1'b1; end
          else if (trim_done
                   || phase_words == 15'(TrimWatchdog - 1))   failing = 1'b1;
        Offset:
          if (offset_done && !offset_fail)           begin state_next = Adapt; phase_end = 1'b1; end
          else if (offset_done
                   || phase_words == 15'(OffsetWatchdog - 1)) failing = 1'b1;
        Adapt:
          if (signal) begin
            if (gain_short)                          failing = 1'b1;
            else if (adapt_settled && offset_settled) state_next = Run;
            else if (phase_words == 15'(AdaptTimeout - 1))    failing = 1'b1;
          end
        default: ;
      endcase
    if (failing) state_next = Fail;
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      state         <= Reset;
      phase_words   <= '0;
      low_words     <= '0;
      cal_en        <= 1'b0;
      zero_en       <= 1'b0;
      trim_failed   <= 1'b0;
      offset_failed <= 1'b0;
      adapt_failed  <= 1'b0;
      gain_failed   <= 1'b0;
      eye_lost      <= 1'b0;
      train_words   <= '0;
    end else begin
      state   <= state_next;
      cal_en  <= state_next == Trim   && !manual;
      zero_en <= state_next == Offset && !manual;

      // leaving manual mode restarts the phase that was paused
      if (restart || eye_restart || state == Reset || phase_end || resume)
        phase_words <= '0;
      else if (!manual && (state < Adapt || state == Adapt && signal))
        phase_words <= phase_words + 1'b1;

      if (restart || eye_restart) begin
        trim_failed   <= 1'b0;
        offset_failed <= 1'b0;
        adapt_failed  <= 1'b0;
        gain_failed   <= 1'b0;
      end else if (failing) begin
        if (state == Trim)                 trim_failed   <= 1'b1;
        if (state == Offset)               offset_failed <= 1'b1;
        if (state == Adapt && !gain_short) adapt_failed  <= 1'b1;
        if (state == Adapt && gain_short)  gain_failed   <= 1'b1;
      end

      // The loss-of-eye flag outlives the restart that it makes, and only a
      // restart from the register clears it.
      if (restart)          eye_lost <= 1'b0;
      else if (eye_restart) eye_lost <= 1'b1;

      if (restart || eye_restart || state != Run || manual || !signal || !eye_low)
        low_words <= '0;
      else
        low_words <= low_words + 1'b1;

      // words from reset release or restart to run, saturating
      if (restart || eye_restart)                     train_words <= '0;
      else if (state <= Adapt && train_words != '1)   train_words <= train_words + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Phase outputs
  // ---------------------------------------------------------------------------

  assign start        = state == Reset;
  assign trim_start   = resume && state == Trim;
  assign offset_start = resume && state == Offset;
  assign run_entry    = state_next == Run && state != Run;
  assign eye_restart  = low_words == 13'(EyeLossWords - 1);
  assign trim_run     = state == Trim   && !manual;
  assign offset_run   = state == Offset && !manual;
  assign loops_enable = (state == Adapt || (state == Run && run_loops)) && !manual && signal;
  assign slow         = state == Run;

endmodule
