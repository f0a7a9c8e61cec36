// =============================================================================
// rx_reset_tb.sv : unknown rx_top bits after reset (Icarus)
// =============================================================================

`timescale 1ps / 1ps

module rx_reset_tb;

  localparam int HalfPeriod    = 125;   // ps, 4 GHz
  localparam int UnknownCycles = 64;    // ck0 cycles with every input unknown
  localparam int ResetCycles   = 32;
  localparam int Checks        = 64;    // one a word after reset release
  localparam int Wide          = 128;

  logic             ck0 = 1'b0;
  logic             ck180;
  logic             rst_n;
  logic [6:0]       therm0;
  logic [6:0]       therm1;
  logic [7:0]       reg_addr;
  logic [15:0]      reg_wdata;
  logic             reg_write;
  logic [15:0]      reg_rdata;
  logic             word_clock;
  logic [2:0]       pk_gain;
  logic [1:0]       lf_corner;
  logic [3:0]       lf_gain;
  logic [5:0]       offset;
  logic [13:0][5:0] trim;
  logic             cal_en;
  logic             zero_en;
  logic             trained;
  logic             failed;
  logic [15:0]      decisions;
  logic [31:0]      prbs_errors;
  logic [31:0]      prbs_bits;
  logic             prbs_lock;

  int               unknown_bits = 0;
  int               checked_bits = 0;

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

  always #HalfPeriod ck0 = ~ck0;
  assign ck180 = ~ck0;

  // ---------------------------------------------------------------------------
  // Count
  // ---------------------------------------------------------------------------

  task automatic check(input logic [Wide-1:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) unknown_bits++;
    checked_bits += width;
  endtask

  task automatic check_outputs();
    check(word_clock, 1);
    check(pk_gain, 3);
    check(lf_corner, 2);
    check(lf_gain, 4);
    check(offset, 6);
    check(trim, 84);
    check(cal_en, 1);
    check(zero_en, 1);
    check(trained, 1);
    check(failed, 1);
    check(decisions, 16);
    check(prbs_errors, 32);
    check(prbs_bits, 32);
    check(prbs_lock, 1);
    check(reg_rdata, 16);
  endtask

  // Flops of signal detect, the loss-of-eye and gain_short rules and the
  // checker's drop of lock that no output or register shows whole
  task automatic check_loop_flops();
    check(dut.core.signal_detect.word, 5);
    check(dut.core.signal_detect.sum, 10);
    check(dut.core.signal_detect.quiet, 2);
    check(dut.core.signal_detect.signal, 1);
    check(dut.core.signal_detect.lost, 1);
    check(dut.core.prbs.window_bits, 8);
    check(dut.core.prbs.window_errors, 5);
    check(dut.core.seq.low_words, 13);
    check(dut.core.seq.gain_failed, 1);
    check(dut.core.seq.eye_lost, 1);
    check(dut.core.adapt.active_before, 1);
    check(dut.core.adapt.sum_outer, 16);
    check(dut.core.adapt.sum_raw_flips, 16);
    check(dut.core.adapt.busy_transitions, 9);
    check(dut.core.adapt.busy_words, 4);
    check(dut.core.adapt.busy, 1);
    check(dut.core.adapt.agc_short, 2);
    check(dut.core.adapt.toggling, 1);
    check(dut.core.adapt.pre_pushing, 1);
    check(dut.core.offset_cal.enable_before, 1);
    check(dut.core.regs.signal_losses, 8);
    check(dut.core.regs.eye_losses, 8);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  // +self_test counts two set vectors instead (10 unknown bits of 24), and
  // +skip_reset never asserts rst_n; both only serve the bench's own tests.
  initial begin
    if ($test$plusargs("self_test")) begin
      check(16'b0000_xxxx_zzzz_0101, 16);
      check(8'bx1z0_1010, 8);
    end else begin
      repeat (UnknownCycles) @(posedge ck0);

      // every input known, reset asserted
      @(negedge ck0);
      therm0    = '0;
      therm1    = '0;
      reg_addr  = '0;
      reg_wdata = '0;
      reg_write = 1'b0;
      rst_n     = $test$plusargs("skip_reset") ? 1'b1 : 1'b0;
      repeat (ResetCycles) @(negedge ck0);
      rst_n = 1'b1;

      // every output and the loops' flops once a word, then reg_rdata at
      // every address
      repeat (Checks) begin
        repeat (8) @(negedge ck0);
        check_outputs();
        check_loop_flops();
      end
      for (int address = 0; address < 256; address++) begin
        reg_addr = 8'(address);
        #1 check(reg_rdata, 16);
      end
    end
    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_bits = %0d", checked_bits);
    $finish;
  end

endmodule
