// =============================================================================
// rx_settle.sv : settling count of one loop's code
// =============================================================================

module rx_settle #(
  parameter int Width   = 6,
  parameter int Updates = 16
) (
  input  logic             word_clock,
  input  logic             word_rst_n,
  input  logic             clear,
  input  logic             update,
  input  logic [Width-1:0] code,
  output logic             settled
);

  localparam int CountWidth = $clog2(Updates + 1);

  logic [Width-1:0]      anchor;
  logic [CountWidth-1:0] count;
  logic                  adjacent;

  // A sign-sign loop at its null alternates between two codes, so the count
  // runs while the code stays on anchor or anchor + 1 and restarts on the pair
  // that it moves to otherwise.
  assign adjacent = code == anchor || {1'b0, code} == {1'b0, anchor} + 1'b1;

  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) begin
      anchor <= '0;
      count  <= '0;
    end else if (clear) begin
      anchor <= code;
      count  <= '0;
    end else if (update) begin
      if (adjacent) begin
        if (count != CountWidth'(Updates)) count <= count + 1'b1;
      end else begin
        anchor <= code < anchor ? code : code - 1'b1;
        count  <= '0;
      end
    end

  assign settled = count == CountWidth'(Updates);

endmodule
