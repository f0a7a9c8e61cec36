// =============================================================================
// rx_top_tb.sv : rx_top with synthetic comparators, driven by a script
// =============================================================================

`timescale 1ps / 1ps

module rx_top_tb;

  // ---------------------------------------------------------------------------
  // Script operations, one "operation a b" line each
  // ---------------------------------------------------------------------------

  localparam int Write = 1;   // write register a with b
  localparam int Read  = 2;   // print register a
  localparam int Idle  = 3;   // wait a words
  localparam int Reach = 4;   // wait for status.state a, at most b words
  localparam int Show  = 5;   // print the analog codes and flags
  localparam int Set   = 6;   // before the first other line: parameter a of the slices is b
  localparam int Check = 7;   // a = 1 starts, a = 0 stops the check of the loops' words

  // Set parameters: 0 to 13 the balance codes of the comparators' trims and 14
  // the offset DAC's balance code, in tenths of a code; 15 the outer level and
  // 16 its step a pk_gain code, in mV
  localparam int OffsetBalance = 14;
  localparam int OuterLevel    = 15;
  localparam int GainStep      = 16;

  localparam int HalfPeriod   = 125;   // ps, 4 GHz
  localparam int LatchDelay   = 70;    // ps, slice output after its clock
  localparam int ResetCycles  = 32;

  logic             ck0       = 1'b0;
  logic             ck180;
  logic             rst_n     = 1'b0;
  logic [6:0]       therm0    = '0;
  logic [6:0]       therm1    = '0;
  logic [7:0]       reg_addr  = '0;
  logic [15:0]      reg_wdata = '0;
  logic             reg_write = 1'b0;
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

  int               balance [14]   = '{default: 320};
  int               offset_balance = 320;
  int               outer_mv       = 0;
  int               gain_step_mv   = 0;
  logic             released       = 1'b0;
  int               words          = 0;
  logic [6:0]       generator      = 7'h7F;
  logic             bit_before     = 1'b0;
  logic [2:0]       phase          = '0;
  logic             checking       = 1'b0;
  int               checked        = 0;
  int               mismatches     = 0;
  logic [15:0]      last_decided   = '0;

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

  // ---------------------------------------------------------------------------
  // Clocks and word count
  // ---------------------------------------------------------------------------

  always #HalfPeriod ck0 = ~ck0;
  assign ck180 = ~ck0;

  always @(posedge word_clock) words <= words + 1;

  // ---------------------------------------------------------------------------
  // Synthetic slices
  // ---------------------------------------------------------------------------

  // Comparator k of a slice has its threshold at 40 (k - 3) mV, moved 3 mV a
  // trim code from its balance. The offset DAC moves the input 5 mV a code
  // from its balance. A dither of eight levels from -2.625 to +2.625 mV, one a
  // cycle, stands in for noise: a comparator at its balance code votes exactly
  // half ones, and one between two codes votes by how far it lies from each.
  function automatic logic [6:0] slice_output(input int slice, input int data_mv);
    logic [6:0] q;
    int         input_uv;
    int         threshold_uv;
    int         dither_uv;
    dither_uv = (2 * int'(phase) - 7) * 375;
    for (int k = 0; k < 7; k++) begin
      threshold_uv = 40000 * (k - 3) + 3000 * int'(trim[7*slice + k]) - 300 * balance[7*slice + k];
      if (cal_en)       input_uv = 40000 * (k - 3);
      else if (zero_en) input_uv = 5000 * int'(offset) - 500 * offset_balance;
      else              input_uv = 1000 * data_mv + 5000 * int'(offset) - 500 * offset_balance;
      q[k] = input_uv + dither_uv > threshold_uv;
    end
    return q;
  endfunction

  // PRBS7 through a dicode response, levels 0 and +-(outer + step pk_gain) mV
  function automatic int next_sample();
    logic bit_now;
    int   level;
    bit_now    = generator[5] ^ generator[6];
    generator  = {generator[5:0], bit_now};
    level      = (outer_mv + gain_step_mv * int'(pk_gain)) * (int'(bit_now) - int'(bit_before));
    bit_before = bit_now;
    return level;
  endfunction

  always @(posedge ck0) begin
    #LatchDelay therm0 <= slice_output(0, next_sample());
  end

  always @(posedge ck180) begin
    #LatchDelay therm1 <= slice_output(1, next_sample());
    phase <= phase + 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Words seen by the loops: codes, FFE outputs and decisions of one word
  // ---------------------------------------------------------------------------

  // With the taps held still, every FFE output and decision that the loops see
  // must follow from their codes and history, and comparator 3's bit must be
  // set exactly where the code is 4 or more (the slices make no bubbles).
  // Samples 0 and 15 of the FFE need the next and previous words, so the FFE
  // is checked on 1 to 14.
  always @(negedge word_clock)
    if (checking) begin
      logic [15:0][2:0]  codes;
      logic [15:0][10:0] equalised;
      logic [15:0]       decided;
      logic [1:0]        history;
      logic [15:0]       comparator;
      int                x [16];
      int                y;
      int                previous;
      codes      = dut.core.adapt.codes;
      equalised  = dut.core.adapt.equalised;
      decided    = dut.core.adapt.decisions;
      history    = dut.core.adapt.history;
      comparator = dut.core.offset_cal.comparator;
      for (int n = 0; n < 16; n++) x[n] = 2 * int'(codes[n]) - 7;
      for (int n = 0; n < 16; n++) begin
        y      = int'($signed(equalised[n]));
        previous = n == 0 ? int'(history[1]) : int'(decided[n-1]);
        if (n > 0 && n < 15 && y != 16 * x[n] + int'(dut.core.ffe_pre) * x[n+1]
                                    + int'(dut.core.ffe_post) * x[n-1])
          mismatches++;
        if (decided[n] != (y - int'(dut.core.dfe_tap) * (2 * previous - 1) >= 0)) mismatches++;
        if (comparator[n] != (codes[n] >= 3'd4)) mismatches++;
        checked++;
      end
      if (checked > 16 && history != last_decided[15:14]) mismatches++;
      last_decided = decided;
    end

  // ---------------------------------------------------------------------------
  // Register port, driven between word clock rises
  // ---------------------------------------------------------------------------

  task automatic write_register(input int address, input int data);
    @(negedge word_clock);
    reg_addr  = 8'(address);
    reg_wdata = 16'(data);
    reg_write = 1'b1;
    @(negedge word_clock);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input int address, output int data);
    @(negedge word_clock);
    reg_addr = 8'(address);
    #1 data = int'(reg_rdata);
  endtask

  task automatic show();
    for (int j = 0; j < 14; j++) $display("trim%0d = %0d", j, trim[j]);
    $display("offset = %0d", offset);
    $display("pk_gain = %0d", pk_gain);
    $display("lf_gain = %0d", lf_gain);
    $display("lf_corner = %0d", lf_corner);
    $display("cal_en = %0d", cal_en);
    $display("zero_en = %0d", zero_en);
    $display("trained = %0d", trained);
    $display("failed = %0d", failed);
    $display("prbs_lock = %0d", prbs_lock);
    $display("prbs_errors = %0d", prbs_errors);
    $display("prbs_bits = %0d", prbs_bits);
  endtask

  // ---------------------------------------------------------------------------
  // Script
  // ---------------------------------------------------------------------------

  initial begin
    string script;
    int    handle;
    int    operation;
    int    a;
    int    b;
    int    value;
    int    waited;

    if (!$value$plusargs("script=%s", script)) $fatal(1, "no +script=FILE");
    handle = $fopen(script, "r");
    if (handle == 0) $fatal(1, "cannot open %s", script);

    while ($fscanf(handle, "%d %d %d", operation, a, b) == 3) begin
      if (operation != Set && !released) begin
        repeat (ResetCycles) @(posedge ck0);
        rst_n = 1'b1;
        @(posedge word_clock);
        words    = 0;
        released = 1'b1;

        // the word reset's synchroniser lets go two rises later
        repeat (2) @(posedge word_clock);
      end
      case (operation)
        Write: write_register(a, b);
        Read: begin
          read_register(a, value);
          $display("read %0d = %0d", a, value);
        end
        Idle: repeat (a) @(negedge word_clock);
        Reach: begin
          waited = 0;
          read_register(1, value);
          while ((value & 7) != a && waited < b) begin
            read_register(1, value);
            waited++;
          end
          if ((value & 7) == a) $display("reached %0d = %0d", a, words);
          else                  $display("reached %0d = none", a);
        end
        Show: show();
        Set:
          if (released)                $fatal(1, "set after reset release in %s", script);
          else if (a >= 0 && a < 14)   balance[a]     = b;
          else if (a == OffsetBalance) offset_balance = b;
          else if (a == OuterLevel)    outer_mv       = b;
          else if (a == GainStep)      gain_step_mv   = b;
          else                         $fatal(1, "unknown parameter %0d in %s", a, script);
        Check: begin
          @(negedge word_clock);
          checking = a != 0;
        end
        default: $fatal(1, "unknown operation %0d in %s", operation, script);
      endcase
    end
    if (!$feof(handle)) $fatal(1, "unreadable line in %s", script);
    $fclose(handle);
    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $display("words = %0d", words);
    $finish;
  end

endmodule
