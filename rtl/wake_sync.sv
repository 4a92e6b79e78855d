// Wake bit synchroniser

module wake_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic wake_sync
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {wake_sync, meta} <= 2'b00;
    else        {wake_sync, meta} <= {meta, wake};

endmodule
