// Reset synchroniser

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic hold_n;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, hold_n} <= 2'b00;
    else        {rst_sync_n, hold_n} <= {hold_n, 1'b1};

endmodule
