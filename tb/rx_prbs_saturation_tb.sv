// =============================================================================
// rx_prbs_saturation_tb.sv : PRBS checker lock, drop, clear and saturation
// =============================================================================

`timescale 1ns / 1ps

module rx_prbs_saturation_tb;

  localparam int CountWidth = 6;

  logic                  word_clock = 1'b0;
  logic                  word_rst_n = 1'b0;
  logic                  clear      = 1'b0;
  logic [15:0]           decisions  = '0;
  logic [CountWidth-1:0] errors;
  logic [CountWidth-1:0] bits;
  logic                  lock;
  logic [6:0]            generator  = 7'h7F;
  logic                  invert     = 1'b0;
  logic [15:0]           flip       = '0;
  logic [31:0]           random     = 32'h1234_5678;
  logic                  noise      = 1'b0;
  int                    lock_words = 0;
  logic                  wrapped    = 1'b0;
  logic [CountWidth-1:0] last_errors;
  logic [CountWidth-1:0] last_bits;

  rx_prbs #(.CountWidth(CountWidth)) prbs (
    .word_clock (word_clock),
    .word_rst_n (word_rst_n),
    .clear      (clear),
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
      random       = {random[30:0], random[31] ^ random[21] ^ random[1] ^ random[0]};
      decisions[n] = noise ? random[0] : bit_value ^ invert ^ flip[n];
    end
  endtask

  // each word is checked once, and the task returns just after the last check
  task automatic words(input int count);
    repeat (count) begin
      @(negedge word_clock);
      next_word();
    end
    @(posedge word_clock);
    #0.1;
  endtask

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  always @(posedge word_clock) begin
    last_errors <= errors;
    last_bits   <= bits;
    if (word_rst_n && lock && (errors < last_errors || bits < last_bits)) wrapped <= 1'b1;
  end

  always @(posedge word_clock)
    if (lock) lock_words <= lock_words + 1;

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    repeat (3) @(negedge word_clock);
    word_rst_n = 1'b1;

    // random bits never lock
    noise = 1'b1;
    words(400);
    $display("random_lock_words = %0d", lock_words);
    $display("random_bits = %0d", bits);
    noise = 1'b0;

    // the pattern locks after 32 good bits, 7 more to seed it
    words(2);
    $display("two_words_lock = %0d", lock);
    words(1);
    $display("three_words_lock = %0d", lock);

    // clean pattern past saturation of the bit counter
    words(20);
    $display("clean_lock = %0d", lock);
    $display("clean_errors = %0d", errors);
    $display("clean_bits = %0d", bits);

    // one error every other word, 4 in 128 bits, keeps lock and saturates
    // the error counter
    for (int w = 0; w < 140; w++) begin
      flip = w % 2 == 0 ? 16'h0100 : 16'h0000;
      words(1);
    end
    flip = '0;
    $display("sparse_lock = %0d", lock);
    $display("sparse_errors = %0d", errors);
    $display("wrapped = %0d", wrapped);

    // a restart clears the counters and the lock
    @(negedge word_clock);
    clear = 1'b1;
    @(negedge word_clock);
    clear = 1'b0;
    $display("cleared = %0d %0d %0d", lock, errors, bits);

    // lock, then a phase jump of 5 bits: the lock drops within a window and
    // comes back on the pattern
    words(4);
    $display("before_jump_lock = %0d", lock);
    repeat (5) generator = {generator[5:0], generator[5] ^ generator[6]};
    words(1);
    $display("jump_lock = %0d", lock);
    $display("jump_errors = %0d", errors);
    words(4);
    $display("after_jump_lock = %0d", lock);

    // inverted bits drop the lock and never regain it
    invert = 1'b1;
    words(10);
    $display("inverted_lock = %0d", lock);
    $finish;
  end

endmodule
