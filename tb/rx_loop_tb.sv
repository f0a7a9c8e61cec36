// =============================================================================
// rx_loop_tb.sv : rx_top with slice outputs serialised from words
// =============================================================================

`timescale 1ps / 1ps

module rx_loop_tb (
  input  logic              ck0,
  input  logic              ck180,
  input  logic              rst_n,
  input  logic [15:0][6:0]  slice_word,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_write,
  output logic [15:0]       reg_rdata,
  output logic              word_clock,
  output logic [2:0]        pk_gain,
  output logic [1:0]        lf_corner,
  output logic [3:0]        lf_gain,
  output logic [5:0]        offset,
  output logic [13:0][5:0]  trim,
  output logic              cal_en,
  output logic              zero_en,
  output logic              trained,
  output logic              failed,
  output logic [15:0]       decisions,
  output logic [31:0]       prbs_errors,
  output logic [31:0]       prbs_bits,
  output logic              prbs_lock
);

  logic [6:0]       therm0;
  logic [6:0]       therm1;
  logic [15:0][6:0] current;
  logic [2:0]       slot;
  logic [2:0]       odd_slot;
  logic             word_clock_seen;
  logic             load;

  // ---------------------------------------------------------------------------
  // Word load
  // ---------------------------------------------------------------------------

  // The word is taken on the first ck0 edge after word_clock falls, five ck0
  // cycles after the rising edge on which the next word is written, so a word
  // is taken exactly once and never while it changes.
  always_ff @(posedge ck0 or negedge rst_n)
    if (!rst_n) word_clock_seen <= 1'b0;
    else        word_clock_seen <= word_clock;

  assign load = word_clock_seen && !word_clock;

  // ---------------------------------------------------------------------------
  // Slice outputs
  // ---------------------------------------------------------------------------

  // Each slice's output changes on the edge of its own clock, as the SR
  // latches do, and is retimed by rx_deser on the other phase.
  always_ff @(posedge ck0 or negedge rst_n)
    if (!rst_n) begin
      current <= '0;
      slot    <= '0;
      therm0  <= '0;
    end else if (load) begin
      current <= slice_word;
      slot    <= 3'd1;
      therm0  <= slice_word[0];
    end else begin
      slot    <= slot + 3'd1;
      therm0  <= current[2*slot];
    end

  assign odd_slot = slot - 3'd1;

  always_ff @(posedge ck180 or negedge rst_n)
    if (!rst_n) therm1 <= '0;
    else        therm1 <= current[2*odd_slot+1];

  // ---------------------------------------------------------------------------
  // Receiver
  // ---------------------------------------------------------------------------

  rx_top dut (
    .ck0         (ck0),
    .ck180       (ck180),
    .rst_n       (rst_n),
    .therm0      (therm0),
    .therm1      (therm1),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .reg_rdata   (reg_rdata),
    .word_clock  (word_clock),
    .pk_gain     (pk_gain),
    .lf_corner   (lf_corner),
    .lf_gain     (lf_gain),
    .offset      (offset),
    .trim        (trim),
    .cal_en      (cal_en),
    .zero_en     (zero_en),
    .trained     (trained),
    .failed      (failed),
    .decisions   (decisions),
    .prbs_errors (prbs_errors),
    .prbs_bits   (prbs_bits),
    .prbs_lock   (prbs_lock)
  );

endmodule
