// =============================================================================
// rx_prbs.sv : self-seeding PRBS7 checker with saturating counters
// =============================================================================

module rx_prbs #(
  parameter int CountWidth = 32
) (
  input  logic                  word_clock,
  input  logic                  word_rst_n,
  input  logic                  clear,
  input  logic [15:0]           decisions,
  output logic [CountWidth-1:0] errors,
  output logic [CountWidth-1:0] bits,
  output logic                  lock
);

  // Lock after LockRun predicted bits in a row; drop it after DropErrors
  // errors in a window of WindowBits checked bits.
  localparam int LockRun    = 32;
  localparam int WindowBits = 128;
  localparam int DropErrors = 8;

  logic [6:0]          state;
  logic [6:0]          state_next;
  logic [5:0]          run;
  logic [5:0]          run_next;
  logic                lock_next;
  logic                predicted;
  logic [5:0]          word_errors;
  logic [6:0]          word_bits;
  logic [7:0]          window_bits;
  logic [7:0]          window_bits_next;
  logic [4:0]          window_errors;
  logic [4:0]          window_errors_next;
  logic                drop;
  logic [6:0]          reseed;
  logic [CountWidth:0] errors_sum;
  logic [CountWidth:0] bits_sum;

  // ---------------------------------------------------------------------------
  // Check one word, bit 0 first
  // ---------------------------------------------------------------------------

  // state[0] is the newest bit, so b[n-6] xor b[n-7] is state[5] xor state[6].
  // Before lock the state is loaded from the received bits, and LockRun bits
  // in a row that follow x^7 + x^6 + 1 from a nonzero state give lock; those
  // bits are counted as checked. After lock the state runs free, so a wrong
  // bit counts once and is not copied into the reference.
  always_comb begin
    state_next  = state;
    run_next    = run;
    lock_next   = lock;
    word_errors = '0;
    word_bits   = '0;
    predicted   = 1'b0;

    for (int n = 0; n < 16; n++) begin
      predicted = state_next[5] ^ state_next[6];

      if (lock_next) begin
        word_errors = word_errors + {5'b0, decisions[n] ^ predicted};
        word_bits   = word_bits + 7'd1;
        state_next  = {state_next[5:0], predicted};
      end else begin
        if (state_next != '0 && decisions[n] == predicted)
          run_next = run_next + 6'd1;
        else
          run_next = '0;
        state_next = {state_next[5:0], decisions[n]};
        if (run_next == 6'(LockRun)) begin
          lock_next = 1'b1;
          word_bits = word_bits + 7'(LockRun);
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Loss of lock
  // ---------------------------------------------------------------------------

  // Errors of a word count in the window that its checked bits fall in. On a
  // drop the state is seeded again from the word's last seven bits.
  assign window_bits_next   = window_bits + 8'(word_bits);
  assign window_errors_next = window_errors + 5'(word_errors);
  assign drop               = lock_next && window_errors_next >= 5'(DropErrors);

  always_comb
    for (int k = 0; k < 7; k++)
      reseed[k] = decisions[15 - k];

  // ---------------------------------------------------------------------------
  // Saturating counters
  // ---------------------------------------------------------------------------

  assign errors_sum = {1'b0, errors} + (CountWidth+1)'(word_errors);
  assign bits_sum   = {1'b0, bits}   + (CountWidth+1)'(word_bits);

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      state         <= '0;
      run           <= '0;
      lock          <= 1'b0;
      window_bits   <= '0;
      window_errors <= '0;
      errors        <= '0;
      bits          <= '0;
    end else if (clear) begin
      state         <= '0;
      run           <= '0;
      lock          <= 1'b0;
      window_bits   <= '0;
      window_errors <= '0;
      errors        <= '0;
      bits          <= '0;
    end else begin
      errors <= errors_sum[CountWidth] ? '1 : errors_sum[CountWidth-1:0];
      bits   <= bits_sum[CountWidth]   ? '1 : bits_sum[CountWidth-1:0];
      if (drop || window_bits_next >= 8'(WindowBits)) begin
        window_bits   <= '0;
        window_errors <= '0;
      end else begin
        window_bits   <= window_bits_next;
        window_errors <= window_errors_next;
      end
      if (drop) begin
        state <= reseed;
        run   <= '0;
        lock  <= 1'b0;
      end else begin
        state <= state_next;
        run   <= run_next;
        lock  <= lock_next;
      end
    end

endmodule
