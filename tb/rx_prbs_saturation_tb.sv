// =============================================================================
// rx_prbs_saturation_tb.sv : PRBS checker counters saturate, never wrap
// =============================================================================

`timescale 1ns / 1ps

module rx_prbs_saturation_tb;

  localparam int CountWidth = 6;

  logic                  word_clock = 1'b0;
  logic                  word_rst_n = 1'b0;
  logic [15:0]           decisions  = '0;
  logic [CountWidth-1:0] errors;
  logic [CountWidth-1:0] bits;
  logic                  lock;
  logic [6:0]            generator  = 7'h7F;
  logic                  invert     = 1'b0;
  logic                  wrapped    = 1'b0;
  logic [CountWidth-1:0] last_errors;
  logic [CountWidth-1:0] last_bits;

  rx_prbs #(.CountWidth(CountWidth)) prbs (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .decisions  (decisions),
    .errors     (errors),
    .bits       (bits),
    .lock       (lock)
  );

  always #1 word_clock = ~word_clock;

  // ---------------------------------------------------------------------------
  // Stimulus: 16 PRBS7 bits a word, b[n] = b[n-6] xor b[n-7]
  // ---------------------------------------------------------------------------

  task automatic next_word();
    logic bit_value;
    for (int n = 0; n < 16; n++) begin
      bit_value    = generator[5] ^ generator[6];
      generator    = {generator[5:0], bit_value};
      decisions[n] = bit_value ^ invert;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  always @(posedge word_clock) begin
    last_errors <= errors;
    last_bits   <= bits;
    if (word_rst_n && lock && (errors < last_errors || bits < last_bits)) wrapped <= 1'b1;
  end

  initial begin
    repeat (3) @(negedge word_clock);
    word_rst_n = 1'b1;

    // clean pattern past saturation of the bit counter
    repeat (20) begin
      @(negedge word_clock);
      next_word();
    end
    @(negedge word_clock);
    $display("clean_lock = %0d", lock);
    $display("clean_errors = %0d", errors);
    $display("clean_bits = %0d", bits);

    // inverted pattern past saturation of the error counter
    invert = 1'b1;
    repeat (10) begin
      @(negedge word_clock);
      next_word();
    end
    @(negedge word_clock);
    $display("inverted_errors = %0d", errors);
    $display("inverted_bits = %0d", bits);
    $display("wrapped = %0d", wrapped);
    $finish;
  end

endmodule
