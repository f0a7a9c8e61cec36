// =============================================================================
// rx_search.sv : successive approximation of one 6-bit code
// =============================================================================

module rx_search #(
  parameter int CountWidth = 11,
  parameter int VoteWidth  = 4,
  parameter int Half       = 512
) (
  input  logic                 word_clock,
  input  logic                 word_rst_n,
  input  logic                 start,
  input  logic                 load,
  input  logic [5:0]           load_code,
  input  logic                 count_enable,
  input  logic [VoteWidth-1:0] votes,
  input  logic                 step_end,
  input  logic [2:0]           step,
  output logic [5:0]           code,
  output logic                 fail
);

  localparam logic [CountWidth-1:0] Balance = CountWidth'(Half);

  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] total;
  logic [CountWidth-1:0] last_count;
  logic                  last_kept;
  logic                  keep;
  logic [2:0]            position;
  logic [5:0]            code_next;
  logic                  fail_next;

  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] value);
    return value > Balance ? value - Balance : Balance - value;
  endfunction

  // ---------------------------------------------------------------------------
  // Vote
  // ---------------------------------------------------------------------------

  // votes counts the samples that ask for a higher code. A majority keeps the
  // trial bit, and a tie does not.
  assign total    = count + CountWidth'(votes);
  assign keep     = total > Balance;
  assign position = 3'd5 - step;

  // ---------------------------------------------------------------------------
  // Step
  // ---------------------------------------------------------------------------

  // Steps 0 to 5 try bit 5 - step. Step 5 leaves code c or c + 1 behind, the
  // other of the two having been voted on by the trial just ended; step 6
  // votes on it and keeps the code whose vote lies nearer the balance. A code
  // that asks to go further at either end of the range fails.
  always_comb begin
    code_next = code;
    fail_next = fail;
    if (step <= 3'd5) begin
      if (!keep)           code_next[position]     = 1'b0;
      if (position != '0)  code_next[position - 1] = 1'b1;
      if (step == 3'd5 && keep && code != 6'd63) code_next = code + 1'b1;
    end else if (last_kept) begin
      if (code == 6'd63)
        fail_next = 1'b1;
      else if (code != '0 && distance(last_count) <= distance(total))
        code_next = code - 1'b1;
    end else begin
      if (code == '0 && total < Balance)
        fail_next = 1'b1;
      else if (code != 6'd63 && distance(total) > distance(last_count))
        code_next = code + 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      code       <= 6'd32;
      fail       <= 1'b0;
      count      <= '0;
      last_count <= '0;
      last_kept  <= 1'b0;
    end else if (start) begin
      code       <= 6'd32;
      fail       <= 1'b0;
      count      <= '0;
      last_count <= '0;
      last_kept  <= 1'b0;
    end else if (load) begin
      code  <= load_code;
      count <= '0;
    end else if (step_end) begin
      code  <= code_next;
      fail  <= fail_next;
      count <= '0;
      if (step == 3'd5) begin
        last_count <= total;
        last_kept  <= keep;
      end
    end else if (count_enable) begin
      count <= total;
    end

endmodule
