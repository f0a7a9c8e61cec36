// =============================================================================
// rx_signal.sv : signal detect by amplitude on the raw codes
// =============================================================================

module rx_signal (
  input  logic             word_clock,
  input  logic             word_rst_n,
  input  logic             measure,
  input  logic [15:0][2:0] codes,
  output logic             signal,
  output logic             lost
);

  // ---------------------------------------------------------------------------
  // Window and thresholds
  // ---------------------------------------------------------------------------

  // A window of 512 samples holds signal when at least 16 of them read codes
  // 2 or less or 5 or more, beyond +-40 mV. Noise never reaches 40 mV, while
  // data reaches 48 to 80 mV at pk_gain 0, so comparator 3, which toggles on
  // noise after offset cal, plays no part. Two quiet windows in a row lose the
  // signal, one window with signal finds it again.
  localparam int WindowWords  = 32;
  localparam int LoudSamples  = 16;
  localparam int QuietWindows = 2;

  logic [4:0] word;
  logic [4:0] loud;
  logic [9:0] sum;
  logic [9:0] sum_next;
  logic [1:0] quiet;
  logic       window_end;
  logic       heard;

  always_comb begin
    loud = '0;
    for (int n = 0; n < 16; n++)
      loud = loud + {4'b0000, codes[n] <= 3'd2 || codes[n] >= 3'd5};
  end

  assign sum_next   = sum + 10'(loud);
  assign window_end = measure && word == 5'(WindowWords - 1);
  assign heard      = sum_next >= 10'(LoudSamples);

  // ---------------------------------------------------------------------------
  // Verdict, held while not measuring
  // ---------------------------------------------------------------------------

  // lost pulses once on each loss, for the event count
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      word   <= '0;
      sum    <= '0;
      quiet  <= '0;
      signal <= 1'b0;
      lost   <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!measure) begin
        word <= '0;
        sum  <= '0;
      end else if (window_end) begin
        word <= '0;
        sum  <= '0;
        if (heard) begin
          quiet  <= '0;
          signal <= 1'b1;
        end else if (int'(quiet) < QuietWindows - 1) begin
          quiet <= quiet + 2'd1;
        end else begin
          lost   <= signal;
          signal <= 1'b0;
        end
      end else begin
        word <= word + 5'd1;
        sum  <= sum_next;
      end
    end

endmodule
