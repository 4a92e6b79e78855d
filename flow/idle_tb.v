// Idle wake stream testbench

`timescale 1ns/1ps

module idle_tb;

  reg  clk = 1'b0;
  reg  rst_n = 1'b0;
  reg  wake = 1'b0;
  wire wake_irq;

  integer seed = 1;
  integer toggles = 0;
  integer chips = 0;
  integer dwell;

  wake_correlator dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .wake       (wake),
    .pattern    (64'h999a6a9a59656a56),
    .tolerance  (7'd6),
    .rate       (4'd0),
    .wake_clear (1'b0),
    .wake_irq   (wake_irq)
  );

  // Annotate the routed delays, so clock-tree buffers cause no races between registers
  initial $sdf_annotate(`SDF_FILE, dut);

  // Host clock, 800 kHz
  always #625 clk = ~clk;

  // Toggle the raw wake bit as a random telegraph, 200,000 toggles a second
  initial forever begin
    dwell = $dist_exponential(seed, 5000);
    #(dwell + 0.5) wake = ~wake;
    toggles = toggles + 1;
  end

  // Count the gated clock's edges
  // Every rising edge of the raw bit restarts a chip, so fewer than the 400 of a quiet line are decided.
  always @(posedge dut.chip_clk) chips = chips + 1;

  // Release reset between clock edges, then record 2 ms
  // The cells' own ports are dumped too, because OpenSTA reads activity by pin.
  initial begin
    #12800 rst_n = 1'b1;
    $dumpfile(`VCD_FILE);
    $dumpvars(2, dut);
    toggles = 0;
    chips = 0;
    #2000000;
    $dumpflush;
    $display("idle_tb: %0d wake toggles, %0d chips, wake_irq %b", toggles, chips, wake_irq);
    if (chips < 300 || chips > 500) $fatal(1, "idle_tb: expected 300 to 500 chips in 2 ms at rate 0");
    if (toggles < 300 || toggles > 500) $fatal(1, "idle_tb: expected about 400 wake toggles in 2 ms");
    if (wake_irq !== 1'b0) $fatal(1, "idle_tb: wake_irq is %b on an idle stream", wake_irq);
    $finish;
  end

endmodule
