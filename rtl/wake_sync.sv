// Wake bit synchroniser

module wake_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic wake_sync,
  output logic wake_half   // sampled half a clock after wake_sync
);

  logic meta;
  logic meta_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {wake_sync, meta} <= 2'b00;
    else        {wake_sync, meta} <= {meta, wake};

  // Sample on the falling edge as well
  // The second stage is the next rising edge, which leaves the first half a clock to settle.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) meta_half <= 1'b0;
    else        meta_half <= wake;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) wake_half <= 1'b0;
    else        wake_half <= meta_half;

endmodule
