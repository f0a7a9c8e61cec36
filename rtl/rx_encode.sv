// =============================================================================
// rx_encode.sv : thermometer to 3-bit code by count of ones
// =============================================================================

module rx_encode (
  input  logic             word_clock,
  input  logic             word_rst_n,
  input  logic [15:0][6:0] thermometer,
  output logic [15:0][2:0] codes
);

  logic [15:0][2:0] count;
  logic [6:0]       sample;
  logic [2:0]       ones;

  // A count of ones moves the code by at most one for a single bubble, where
  // a first-zero search would move it by several.
  always_comb
    for (int n = 0; n < 16; n++) begin
      sample = thermometer[n];
      ones   = '0;
      for (int k = 0; k < 7; k++)
        ones = ones + {2'b00, sample[k]};
      count[n] = ones;
    end

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) codes <= '0;
    else             codes <= count;

endmodule
