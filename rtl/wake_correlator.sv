// Bilowa wake-pattern correlator

module wake_correlator #(
  parameter int CHIPS = 64,
  localparam int DISTANCE_BITS = $clog2(CHIPS + 1)
) (
  input  logic                     clk,         // four samples a chip at rate 0
  input  logic                     rst_n,
  input  logic                     wake,        // raw wake bit from the front end
  input  logic [CHIPS-1:0]         pattern,
  input  logic [DISTANCE_BITS-1:0] tolerance,
  input  logic [3:0]               rate,
  input  logic                     wake_clear,
  output logic                     wake_irq
);

  logic rst_sync_n;
  logic wake_synced;
  logic wake_half;
  logic chip_valid;
  logic chip;
  logic chip_clk;
  logic match;

  reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  wake_sync u_wake_sync (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .wake      (wake),
    .wake_sync (wake_synced),
    .wake_half (wake_half)
  );

  chip_tracker u_chip_tracker (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .wake       (wake_synced),
    .wake_half  (wake_half),
    .rate       (rate),
    .chip_valid (chip_valid),
    .chip       (chip)
  );

  // Clock the chip history only when a chip is decided
  clock_gate u_clock_gate (
    .clk       (clk),
    .enable    (chip_valid),
    .gated_clk (chip_clk)
  );

  pattern_match #(.CHIPS(CHIPS)) u_pattern_match (
    .chip_clk  (chip_clk),
    .rst_n     (rst_sync_n),
    .chip      (chip),
    .pattern   (pattern),
    .tolerance (tolerance),
    .match     (match)
  );

  // Raise the interrupt on the chip after a match, and hold it until cleared
  // match changes only on the chip clock, so it is read as the next chip is taken in, which
  // saves a register on the host clock at the cost of one chip of latency.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)                wake_irq <= 1'b0;
    else if (chip_valid && match)   wake_irq <= 1'b1;
    else if (wake_clear)            wake_irq <= 1'b0;

endmodule
