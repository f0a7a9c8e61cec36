// =============================================================================
// rx_top.sv : receiver datapath from slice outputs to PRBS checker
// =============================================================================

module rx_top (
  input  logic              ck0,
  input  logic              ck180,
  input  logic              rst_n,
  input  logic [6:0]        therm0,
  input  logic [6:0]        therm1,
  input  logic signed [5:0] ffe_pre,
  input  logic signed [5:0] ffe_post,
  input  logic signed [7:0] dfe_tap,
  output logic              word_clock,
  output logic [15:0]       decisions,
  output logic [31:0]       prbs_errors,
  output logic [31:0]       prbs_bits,
  output logic              prbs_lock
);

  logic              word_rst_n;
  logic [15:0][6:0]  thermometer;
  logic [15:0][2:0]  codes;
  logic [15:0][10:0] equalised;

  rx_deser deser (
    .ck0         (ck0),
    .ck180       (ck180),
    .rst_n       (rst_n),
    .therm0      (therm0),
    .therm1      (therm1),
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .thermometer (thermometer)
  );

  rx_encode encode (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .thermometer (thermometer),
    .codes       (codes)
  );

  rx_ffe ffe (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .ffe_pre     (ffe_pre),
    .ffe_post    (ffe_post),
    .codes       (codes),
    .equalised   (equalised)
  );

  rx_dfe dfe (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .dfe_tap     (dfe_tap),
    .equalised   (equalised),
    .decisions   (decisions)
  );

  rx_prbs prbs (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .decisions   (decisions),
    .errors      (prbs_errors),
    .bits        (prbs_bits),
    .lock        (prbs_lock)
  );

endmodule
