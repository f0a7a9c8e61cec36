// =============================================================================
// rx_regs.sv : register block on the word-clock port
// =============================================================================

module rx_regs (
  input  logic              word_clock,
  input  logic              word_rst_n,
  input  logic [7:0]        address,
  input  logic [15:0]       write_data,
  input  logic              write,
  output logic [15:0]       read_data,
  input  logic [2:0]        state,
  input  logic              trim_failed,
  input  logic              offset_failed,
  input  logic              adapt_failed,
  input  logic              gain_failed,
  input  logic              signal,
  input  logic              eye_lost,
  input  logic              signal_lost,
  input  logic              eye_restart,
  input  logic [15:0]       train_words,
  input  logic [13:0]       trim_fail_mask,
  input  logic [2:0]        pk_gain,
  input  logic [3:0]        lf_gain,
  input  logic [5:0]        offset,
  input  logic [6:0]        level,
  input  logic signed [7:0] dfe_tap,
  input  logic signed [5:0] ffe_pre,
  input  logic signed [5:0] ffe_post,
  input  logic [13:0][5:0]  trim,
  input  logic [31:0]       prbs_errors,
  input  logic [31:0]       prbs_bits,
  input  logic              prbs_lock,
  output logic              manual,
  output logic              run_loops,
  output logic              restart,
  output logic [2:0]        reg_pk_gain,
  output logic [1:0]        reg_lf_corner,
  output logic [3:0]        reg_lf_gain,
  output logic [3:0]        reg_lf_start,
  output logic [5:0]        reg_offset,
  output logic [6:0]        reg_level,
  output logic signed [7:0] reg_dfe_tap,
  output logic signed [5:0] reg_ffe_pre,
  output logic signed [5:0] reg_ffe_post,
  output logic [13:0][5:0]  reg_trim
);

  localparam logic [7:0] Control      = 8'h00;
  localparam logic [7:0] Status       = 8'h01;
  localparam logic [7:0] TrainWords   = 8'h02;
  localparam logic [7:0] TrimFailMask = 8'h03;
  localparam logic [7:0] Events       = 8'h04;
  localparam logic [7:0] PkGain       = 8'h10;
  localparam logic [7:0] LfCorner     = 8'h11;
  localparam logic [7:0] LfGain       = 8'h12;
  localparam logic [7:0] LfStart      = 8'h13;
  localparam logic [7:0] Offset       = 8'h14;
  localparam logic [7:0] Level        = 8'h15;
  localparam logic [7:0] DfeTap       = 8'h16;
  localparam logic [7:0] FfePre       = 8'h17;
  localparam logic [7:0] FfePost      = 8'h18;
  localparam logic [7:0] TrimFirst    = 8'h20;
  localparam logic [7:0] TrimLast     = 8'h2D;
  localparam logic [7:0] ErrorsLow    = 8'h30;
  localparam logic [7:0] ErrorsHigh   = 8'h31;
  localparam logic [7:0] BitsLow      = 8'h32;
  localparam logic [7:0] BitsHigh     = 8'h33;
  localparam logic [7:0] Lock         = 8'h34;

  logic       fits;
  logic       accepted;
  logic       write_error;
  logic [3:0] trim_index;
  logic [7:0] signal_losses;
  logic [7:0] eye_losses;

  assign trim_index = address[3:0];

  // ---------------------------------------------------------------------------
  // Write check
  // ---------------------------------------------------------------------------

  // Signed fields arrive as 16-bit two's complement, so their upper bits must
  // all copy the field's sign bit.
  always_comb
    if (address >= TrimFirst && address <= TrimLast)
      fits = write_data <= 16'd63;
    else
      case (address)
        Control:         fits = write_data[15:4] == '0;
        PkGain:          fits = write_data <= 16'd7;
        LfCorner:        fits = write_data <= 16'd3;
        LfGain, LfStart: fits = write_data <= 16'd15;
        Offset:          fits = write_data <= 16'd63;
        Level:           fits = write_data != '0 && write_data <= 16'd127;
        DfeTap:          fits = write_data == '0 || write_data[15:7] == '1;
        FfePre, FfePost: fits = write_data[15:5] == '0 || write_data[15:5] == '1;
        default:         fits = 1'b0;
      endcase

  assign accepted = write && fits;
  assign restart  = accepted && address == Control && write_data[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      manual        <= 1'b0;
      run_loops     <= 1'b1;
      write_error   <= 1'b0;
      reg_pk_gain   <= '0;
      reg_lf_corner <= 2'd3;
      reg_lf_gain   <= 4'd8;
      reg_lf_start  <= 4'd8;
      reg_offset    <= 6'd32;
      reg_level     <= 7'd32;
      reg_dfe_tap   <= '0;
      reg_ffe_pre   <= '0;
      reg_ffe_post  <= '0;
      reg_trim      <= {14{6'd32}};
      signal_losses <= '0;
      eye_losses    <= '0;
    end else begin
      // event counts since reset, saturating
      if (signal_lost && signal_losses != '1) signal_losses <= signal_losses + 8'd1;
      if (eye_restart && eye_losses != '1)    eye_losses    <= eye_losses + 8'd1;

      if (write && !fits)
        write_error <= 1'b1;
      else if (accepted && address == Control && write_data[3])
        write_error <= 1'b0;

      if (accepted) begin
        if (address >= TrimFirst && address <= TrimLast) reg_trim[trim_index] <= write_data[5:0];
        case (address)
          Control: begin
            manual    <= write_data[0];
            run_loops <= write_data[2];
          end
          PkGain:   reg_pk_gain   <= write_data[2:0];
          LfCorner: reg_lf_corner <= write_data[1:0];
          LfGain:   reg_lf_gain   <= write_data[3:0];
          LfStart:  reg_lf_start  <= write_data[3:0];
          Offset:   reg_offset    <= write_data[5:0];
          Level:    reg_level     <= write_data[6:0];
          DfeTap:   reg_dfe_tap   <= write_data[7:0];
          FfePre:   reg_ffe_pre   <= write_data[5:0];
          FfePost:  reg_ffe_post  <= write_data[5:0];
          default:  ;
        endcase
      end
    end

  // ---------------------------------------------------------------------------
  // Read, combinational from address
  // ---------------------------------------------------------------------------

  // Code registers read the code in use, lf_corner and lf_start their setting.
  always_comb
    if (address >= TrimFirst && address <= TrimLast)
      read_data = {10'd0, trim[trim_index]};
    else
      case (address)
        Control:      read_data = {13'd0, run_loops, 1'b0, manual};
        Status:       read_data = {6'd0, eye_lost, !signal, gain_failed, write_error, adapt_failed,
                                   offset_failed, trim_failed, state};
        TrainWords:   read_data = train_words;
        TrimFailMask: read_data = {2'd0, trim_fail_mask};
        Events:       read_data = {eye_losses, signal_losses};
        PkGain:       read_data = {13'd0, pk_gain};
        LfCorner:     read_data = {14'd0, reg_lf_corner};
        LfGain:       read_data = {12'd0, lf_gain};
        LfStart:      read_data = {12'd0, reg_lf_start};
        Offset:       read_data = {10'd0, offset};
        Level:        read_data = {9'd0, level};
        DfeTap:       read_data = 16'(dfe_tap);
        FfePre:       read_data = 16'(ffe_pre);
        FfePost:      read_data = 16'(ffe_post);
        ErrorsLow:    read_data = prbs_errors[15:0];
        ErrorsHigh:   read_data = prbs_errors[31:16];
        BitsLow:      read_data = prbs_bits[15:0];
        BitsHigh:     read_data = prbs_bits[31:16];
        Lock:         read_data = {15'd0, prbs_lock};
        default:      read_data = '0;
      endcase

endmodule
