// =============================================================================
// rx_trim.sv : comparator trim search, all 14 at once
// =============================================================================

module rx_trim (
  input  logic             word_clock,
  input  logic             word_rst_n,
  input  logic             start,
  input  logic             run,
  input  logic             load,
  input  logic [13:0][5:0] load_trim,
  input  logic [15:0][6:0] thermometer,
  output logic [13:0][5:0] trim,
  output logic             done,
  output logic             fail,
  output logic [13:0]      fail_mask
);

  // Sixteen words cover the trim DAC, the comparator and the three words of
  // deserialiser latency before a step's first counted sample.
  localparam int SettleWords = 16;
  localparam int VoteWords   = 128;
  localparam int StepWords   = SettleWords + VoteWords;
  localparam int LastStep    = 6;
  localparam int CountWidth  = $clog2(8 * VoteWords + 1);

  logic [7:0]       word;
  logic [2:0]       step;
  logic             counting;
  logic             step_end;
  logic [13:0][3:0] ones;

  // ---------------------------------------------------------------------------
  // Step control
  // ---------------------------------------------------------------------------

  assign counting = run && !done && word >= 8'(SettleWords);
  assign step_end = run && !done && word == 8'(StepWords - 1);

  // Leaving manual mode loads the register codes and restarts the step in
  // progress, so that no vote mixes two codes.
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
    end else if (run && !done) begin
      word <= word + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Votes: bit k of sample n belongs to comparator 7 (n mod 2) + k
  // ---------------------------------------------------------------------------

  for (genvar slice = 0; slice < 2; slice++) begin : slice_votes
    for (genvar k = 0; k < 7; k++) begin : comparator_votes
      logic [7:0] column;
      logic [3:0] count;

      for (genvar m = 0; m < 8; m++) begin : samples
        assign column[m] = thermometer[2*m + slice][k];
      end

      always_comb begin
        count = '0;
        for (int m = 0; m < 8; m++)
          count = count + {3'b000, column[m]};
      end

      assign ones[7*slice + k] = count;
    end
  end

  // ---------------------------------------------------------------------------
  // Searches
  // ---------------------------------------------------------------------------

  // A decision of 1 in cal puts the threshold below the comparator's own tap,
  // so ones vote for a higher trim code.
  for (genvar j = 0; j < 14; j++) begin : comparator
    rx_search #(
      .CountWidth (CountWidth),
      .VoteWidth  (4),
      .Half       (4 * VoteWords)
    ) search (
      .word_clock   (word_clock),
      .word_rst_n   (word_rst_n),
      .start        (start),
      .load         (load),
      .load_code    (load_trim[j]),
      .count_enable (counting),
      .votes        (ones[j]),
      .step_end     (step_end),
      .step         (step),
      .code         (trim[j]),
      .fail         (fail_mask[j])
    );
  end

  assign fail = done && fail_mask != '0;

endmodule
