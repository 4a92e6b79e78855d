// Chip pattern correlator

module pattern_match #(
  parameter int CHIPS = 64,
  localparam int DISTANCE_BITS = $clog2(CHIPS + 1)
) (
  input  logic                     chip_clk,    // gated, one edge a chip
  input  logic                     rst_n,
  input  logic                     chip,
  input  logic [CHIPS-1:0]         pattern,     // pattern[CHIPS-1] is received first
  input  logic [DISTANCE_BITS-1:0] tolerance,
  output logic                     match
);

  logic [CHIPS-1:0]         history;
  logic [DISTANCE_BITS-1:0] filled;
  logic [DISTANCE_BITS-1:0] distance;

  // Shift in one chip and count the chips since reset
  always_ff @(posedge chip_clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      filled  <= '0;
    end else begin
      history <= {history[CHIPS-2:0], chip};
      if (filled != DISTANCE_BITS'(CHIPS)) filled <= filled + 1'b1;
    end

  // Count the chips that differ from the pattern
  always_comb begin
    distance = '0;
    for (int i = 0; i < CHIPS; i++)
      distance += DISTANCE_BITS'(history[i] ^ pattern[i]);
  end

  assign match = (filled == DISTANCE_BITS'(CHIPS)) && (distance <= tolerance);

endmodule
