// =============================================================================
// rx_deser.sv : slice retiming, 1:8 deserialiser and word clock
// =============================================================================

module rx_deser (
  input  logic             ck0,
  input  logic             ck180,
  input  logic             rst_n,
  input  logic [6:0]       therm0,
  input  logic [6:0]       therm1,
  output logic             word_clock,
  output logic             word_rst_n,
  output logic [15:0][6:0] thermometer
);

  logic             ck0_rst_n;
  logic [2:0]       count;
  logic [6:0]       retime_even;
  logic [6:0]       retime_odd;
  logic [7:0][6:0]  shift_even;
  logic [6:0][6:0]  shift_odd;
  logic [15:0][6:0] assembled;
  logic [15:0][6:0] hold;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  rx_reset_sync ck0_reset (
    .clock        (ck0),
    .rst_n        (rst_n),
    .synced_rst_n (ck0_rst_n)
  );

  rx_reset_sync word_reset (
    .clock        (word_clock),
    .rst_n        (ck0_rst_n),
    .synced_rst_n (word_rst_n)
  );

  // ---------------------------------------------------------------------------
  // Retiming
  // ---------------------------------------------------------------------------

  // Timing exception: therm0 comes from the slice-0 SR latches, valid 80 ps
  // after ck0 rises and held until 60 ps after the next rise. Time it as an
  // input on ck0 (set_input_delay -clock ck0, max 80 ps, min 60 ps) so that
  // its capture on ck180, 125 ps later, is checked as a half-cycle path
  // rather than left as an unconstrained crossing.
  always_ff @(posedge ck180 or negedge ck0_rst_n)
    if (!ck0_rst_n) retime_even <= '0;
    else            retime_even <= therm0;

  // Timing exception: therm1 is the same path with the phases swapped, an
  // input on ck180 (max 80 ps, min 60 ps) captured on ck0.
  always_ff @(posedge ck0 or negedge ck0_rst_n)
    if (!ck0_rst_n) retime_odd <= '0;
    else            retime_odd <= therm1;

  // ---------------------------------------------------------------------------
  // Shift registers (ck0, newest sample at the top index)
  // ---------------------------------------------------------------------------

  // retime_even to shift_even is a half-cycle path from ck180 to ck0. After
  // each ck0 edge shift_even[7] and retime_odd hold the two samples of one
  // clock cycle, so slice 1 keeps seven shift stages beside its retiming
  // register while slice 0 keeps eight.
  always_ff @(posedge ck0 or negedge ck0_rst_n)
    if (!ck0_rst_n) begin
      shift_even <= '0;
      shift_odd  <= '0;
    end else begin
      shift_even <= {retime_even, shift_even[7:1]};
      shift_odd  <= {retime_odd,  shift_odd[6:1]};
    end

  // interleave, sample 0 the earliest
  always_comb begin
    for (int k = 0; k < 7; k++) begin
      assembled[2*k]   = shift_even[k];
      assembled[2*k+1] = shift_odd[k];
    end
    assembled[14] = shift_even[7];
    assembled[15] = retime_odd;
  end

  // ---------------------------------------------------------------------------
  // Divider and hold register
  // ---------------------------------------------------------------------------

  always_ff @(posedge ck0 or negedge ck0_rst_n)
    if (!ck0_rst_n) count <= '0;
    else            count <= count + 3'd1;

  // word_clock is a generated clock, ck0 divided by 8
  assign word_clock = count[2];

  always_ff @(posedge ck0 or negedge ck0_rst_n)
    if (!ck0_rst_n)          hold <= '0;
    else if (count == 3'd7)  hold <= assembled;

  // ---------------------------------------------------------------------------
  // Word register
  // ---------------------------------------------------------------------------

  // Timing exception: hold changes only on the ck0 edge that ends count 7,
  // four ck0 cycles before word_clock rises and four after. Give the path from
  // hold to this register a multicycle of 4 ck0 cycles for setup and 3 for
  // hold (both -start), or the timer checks it against a single ck0 cycle.
  always_ff @(posedge word_clock or negedge word_rst_n)
    if (!word_rst_n) thermometer <= '0;
    else             thermometer <= hold;

endmodule
