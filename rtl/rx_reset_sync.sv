// =============================================================================
// rx_reset_sync.sv : asynchronous assert, synchronous release reset
// =============================================================================

module rx_reset_sync (
  input  logic clock,
  input  logic rst_n,
  output logic synced_rst_n
);

  logic stage;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) {synced_rst_n, stage} <= 2'b00;
    else        {synced_rst_n, stage} <= {stage, 1'b1};

endmodule
