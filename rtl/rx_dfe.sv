// =============================================================================
// rx_dfe.sv : loop-unrolled 1-tap decision feedback equaliser
// =============================================================================

module rx_dfe (
  input  logic              word_clock,
  input  logic              word_rst_n,
  input  logic signed [7:0] dfe_tap,
  input  logic [15:0][10:0] equalised,
  output logic [15:0]       decisions
);

  localparam int Width = 12;

  logic signed [Width-1:0] tap;
  logic signed [Width-1:0] sample;
  logic signed [Width-1:0] after_one;
  logic signed [Width-1:0] after_zero;
  logic [15:0]             high;
  logic [15:0]             low;
  logic                    selected;
  logic [15:0]             chain;

  assign tap = Width'(dfe_tap);

  // ---------------------------------------------------------------------------
  // Hypotheses
  // ---------------------------------------------------------------------------

  // high assumes the previous decision was 1 (s = +1), low assumes 0 (s = -1)
  always_comb
    for (int n = 0; n < 16; n++) begin
      sample     = Width'($signed(equalised[n]));
      after_one  = sample - tap;
      after_zero = sample + tap;
      high[n]    = !after_one[Width-1];
      low[n]     = !after_zero[Width-1];
    end

  // ---------------------------------------------------------------------------
  // Select chain
  // ---------------------------------------------------------------------------

  always_comb begin
    selected = decisions[15];
    for (int n = 0; n < 16; n++) begin
      selected = selected ? high[n] : low[n];
      chain[n] = selected;
    end
  end

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) decisions <= '0;
    else             decisions <= chain;

endmodule
