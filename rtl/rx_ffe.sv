// =============================================================================
// rx_ffe.sv : 3-tap feed-forward equaliser, main tap fixed at 16
// =============================================================================

module rx_ffe (
  input  logic              word_clock,
  input  logic              word_rst_n,
  input  logic signed [5:0] ffe_pre,
  input  logic signed [5:0] ffe_post,
  input  logic [15:0][2:0]  codes,
  output logic [15:0][10:0] equalised
);

  localparam int Width = 11;

  logic [15:0][2:0]        previous;
  logic [2:0]              earlier;
  logic [17:0][2:0]        window;
  logic signed [Width-1:0] pre_tap;
  logic signed [Width-1:0] post_tap;
  logic [15:0][10:0]       sum;

  // x = 2 code - 7
  function automatic logic signed [Width-1:0] level(input logic [2:0] code);
    return Width'($signed({1'b0, code, 1'b0})) - Width'(7);
  endfunction

  // ---------------------------------------------------------------------------
  // History
  // ---------------------------------------------------------------------------

  // The word being equalised is the previous one, so its last sample can take
  // cursor -1 from the first sample of the word now arriving.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      previous <= '0;
      earlier  <= '0;
    end else begin
      previous <= codes;
      earlier  <= previous[15];
    end

  assign window = {codes[0], previous, earlier};

  // ---------------------------------------------------------------------------
  // Taps
  // ---------------------------------------------------------------------------

  assign pre_tap  = Width'(ffe_pre);
  assign post_tap = Width'(ffe_post);

  // y[n] = 16 x[n] + ffe_pre x[n+1] + ffe_post x[n-1], |y| <= 560
  always_comb
    for (int n = 0; n < 16; n++)
      sum[n] = (level(window[n+1]) <<< 4)
             + pre_tap  * level(window[n+2])
             + post_tap * level(window[n]);

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) equalised <= '0;
    else             equalised <= sum;

endmodule
