// Chip timing tracker

module chip_tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,        // synchronised raw wake bit
  input  logic       wake_half,   // the same, sampled half a clock later
  input  logic [3:0] rate,        // samples every rate + 1 clocks
  output logic       chip_valid,  // one clock a chip
  output logic       chip
);

  logic [3:0] count;
  logic       count_clk;
  logic       tick;
  logic       middle;
  logic       first;
  logic       second;
  logic       last;
  logic       rise;
  logic       late;
  logic [1:0] phase;
  logic [1:0] phase_now;

  // Sample strobe
  // The compare is >= so that a smaller rate written mid-count wraps at once. At rate 0 every
  // clock samples, and the count's clock is stopped whatever value it holds.
  assign tick = (count >= rate);

  clock_gate u_gate_count (.clk(clk), .enable(rate != 4'd0), .gated_clk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)    count <= '0;
    else if (tick) count <= '0;
    else           count <= count + 4'd1;

  // Take a half sample between samples
  // At rate 0 it is the falling-edge sample. At slower rates it is the synchronised bit taken
  // halfway through the count, and it comes before the sample that it is paired with.
  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)                              middle <= 1'b0;
    else if (count == ((rate - 4'd1) >> 1))  middle <= wake;

  assign first  = (rate == 4'd0) ? wake : middle;
  assign second = (rate == 4'd0) ? wake_half : wake;

  // Restart the chip at every rising edge, to half a sample
  // A mark starts with the raw bit's fast rising edge, while its falling edge comes anywhere from
  // a little before the mark's end to most of a chip after it, so only rising edges set the
  // timing. A rise counts only when the later half sample is high, so that a noise pulse seen
  // by one half sample alone restarts no more often than with one sample a period.
  assign rise      = ~last & second;
  assign phase_now = rise ? 2'd0 : phase;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last  <= 1'b0;
      late  <= 1'b0;
      phase <= 2'd0;
    end else if (tick) begin
      last  <= second;
      phase <= phase_now + 2'd1;
      if (rise) late <= ~first;
    end

  // Decide each chip three samples after the rising edge's half sample
  // The instant lies 3 to 3.5 samples into the chip, where a mark's raw bit of a little less than
  // a chip is still high, and where a space reads low once the raw bit falls within three
  // samples of the end of the mark before it. A rising edge on the same tick belongs to the
  // next chip. A rise seen only on the later half sample of the third sample's tick, 1.5 to 2.5
  // samples into the chip, closes that chip as a space before it restarts, because near the
  // sensitivity a mark's rise wanders by more than a sample.
  assign chip_valid = tick & (phase == 2'd3 || (phase == 2'd2 && rise && !first));
  assign chip       = (late ? second : first) & ~rise;

endmodule
