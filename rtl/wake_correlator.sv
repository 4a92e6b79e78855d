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
  logic chip_valid;
  logic chip;
  logic chip_clk;
  logic shifted;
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
    .wake_sync (wake_synced)
  );

  chip_tracker u_chip_tracker (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .wake       (wake_synced),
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

  // Raise the interrupt on the clock after a matching chip, and hold it until cleared
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      shifted  <= 1'b0;
      wake_irq <= 1'b0;
    end else begin
      shifted <= chip_valid;
      if (shifted && match) wake_irq <= 1'b1;
      else if (wake_clear)  wake_irq <= 1'b0;
    end

endmodule
