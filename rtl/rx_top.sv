// =============================================================================
// rx_top.sv : receiver logic from slice outputs to codes and checker
// =============================================================================

module rx_top (
  input  logic             ck0,
  input  logic             ck180,
  input  logic             rst_n,
  input  logic [6:0]       therm0,
  input  logic [6:0]       therm1,
  input  logic [7:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_write,
  output logic [15:0]      reg_rdata,
  output logic             word_clock,
  output logic [2:0]       pk_gain,
  output logic [1:0]       lf_corner,
  output logic [3:0]       lf_gain,
  output logic [5:0]       offset,
  output logic [13:0][5:0] trim,
  output logic             cal_en,
  output logic             zero_en,
  output logic             trained,
  output logic             failed,
  output logic [15:0]      decisions,
  output logic [31:0]      prbs_errors,
  output logic [31:0]      prbs_bits,
  output logic             prbs_lock
);

  logic             word_rst_n;
  logic [15:0][6:0] thermometer;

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

  rx_core core (
    .word_clock  (word_clock),
    .word_rst_n  (word_rst_n),
    .thermometer (thermometer),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .reg_rdata   (reg_rdata),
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
