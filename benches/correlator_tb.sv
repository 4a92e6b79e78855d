// Wake correlator testbench

`timescale 1ns / 1ps

module correlator_tb;

  parameter int CHIPS = 64;
  parameter logic [CHIPS-1:0] PATTERN = 64'h999a_6a9a_5965_6a56;
  parameter logic [CHIPS-1:0] OTHER = 64'h9b08_923d_10c6_7fd9;  // for the change of pattern
  parameter int SHIPPED_TOLERANCE = 6;
  parameter int RELAXED_LOW = 19;
  parameter int RELAXED_HIGH = 21;
  parameter int RANDOM_CHIPS = 100000;
  parameter int SEED = 20261224;
  parameter bit LOW_RATE_SWEEP = 1'b1;
  localparam int DISTANCE_BITS = $clog2(CHIPS + 1);

  // Raw wake bit delays, from the wake bench at -40 dBm and the -20 dBm crossing
  localparam real TYP_RISE = 223.0, TYP_FALL = 2470.0;
  localparam real SLOW_RISE = 234.0, SLOW_FALL = 2710.0;
  localparam real FAST_RISE = 235.0, FAST_FALL = 2240.0;
  localparam real STRONG_RISE = 166.0, STRONG_FALL = 3380.0;

  // Raw wake bit delays at 10 kbps, from make packet-10k at -45 dBm
  // Rise is the latest rise, and each fall the earliest after a single and a double mark, so
  // that every mark is sent at its shortest.
  localparam real SLOW_RISE_10K = 716.0, SLOW_FALL_10K = 686.3, SLOW_FALL_10K_DOUBLE = 676.2;
  localparam real TYP_RISE_10K = 727.4, TYP_FALL_10K = 671.2, TYP_FALL_10K_DOUBLE = 654.3;
  localparam real FAST_RISE_10K = 808.0, FAST_FALL_10K = 579.4, FAST_FALL_10K_DOUBLE = 553.0;

  // Every raw edge lags its chip edge by EDGE_LAG as well as its delay, so that a raw bit that
  // falls before its mark ends can be sent.
  localparam real EDGE_LAG = 1000.0;

  logic                     clk = 1'b0;
  logic                     rst_n;
  logic                     wake = 1'b0;
  logic [CHIPS-1:0]         pattern = PATTERN;
  logic [CHIPS-1:0]         sent = PATTERN;       // the pattern that packets carry
  logic [DISTANCE_BITS-1:0] tolerance = DISTANCE_BITS'(SHIPPED_TOLERANCE);
  logic [3:0]               rate = 4'd0;
  logic                     host_clear = 1'b0;
  logic                     stream_clear = 1'b0;
  wire                      wake_clear = host_clear | stream_clear;
  wire                      wake_irq;
  wire                      irq_low, irq_high, irq_shipped;

  real clock_period = 1250.0;
  real chip_time = 5000.0;
  real rise_delay = TYP_RISE;
  real fall_delay = TYP_FALL;
  real fall_delay_double = TYP_FALL;
  int mark_chips = 0;
  int chip_errors = 0;
  logic [CHIPS-1:0] decided = '0;
  logic on_air = 1'b0;
  int seed = SEED;
  int failures = 0;
  int checks = 0;
  bit watch_unknown = 1'b0;
  real latency_worst = 0.0;

  wake_correlator #(.CHIPS(CHIPS)) dut (
    .clk, .rst_n, .wake, .pattern, .tolerance, .rate, .wake_clear, .wake_irq
  );

  // Three more copies read the random stream at fixed tolerances
  wake_correlator #(.CHIPS(CHIPS)) dut_low (
    .clk, .rst_n, .wake, .pattern, .tolerance(DISTANCE_BITS'(RELAXED_LOW)), .rate,
    .wake_clear, .wake_irq(irq_low)
  );
  wake_correlator #(.CHIPS(CHIPS)) dut_high (
    .clk, .rst_n, .wake, .pattern, .tolerance(DISTANCE_BITS'(RELAXED_HIGH)), .rate,
    .wake_clear, .wake_irq(irq_high)
  );
  wake_correlator #(.CHIPS(CHIPS)) dut_shipped (
    .clk, .rst_n, .wake, .pattern, .tolerance(DISTANCE_BITS'(SHIPPED_TOLERANCE)), .rate,
    .wake_clear, .wake_irq(irq_shipped)
  );

  always #(clock_period / 2.0) clk = ~clk;

  // Fail on any unknown output once reset has been asserted
  // The reduction is used because Icarus 13 reports $isunknown of a mixed concatenation wrongly.
  always @(wake_irq or irq_low or irq_high or irq_shipped or posedge clk)
    if (watch_unknown && (^{wake_irq, irq_low, irq_high, irq_shipped} === 1'bx)) begin
      failures++;
      $display("tb: FAIL unknown wake_irq at %0t (%b)", $time, {wake_irq, irq_low, irq_high, irq_shipped});
      watch_unknown = 1'b0;
    end

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("tb: FAIL %s at %0t", what, $time);
    end
  endtask

  // Put one chip on air
  // The raw bit rises shortly after a mark starts, and falls after a mark ends by a delay that
  // depends on the mark's length.
  task automatic send_chip(input logic value);
    if (value && !on_air)
      wake <= #(EDGE_LAG + rise_delay) 1'b1;
    else if (!value && on_air)
      wake <= #(EDGE_LAG + (mark_chips > 1 ? fall_delay_double : fall_delay)) 1'b0;
    mark_chips = value ? mark_chips + 1 : 0;
    on_air = value;
    #(chip_time);
  endtask

  task automatic send_rest(input int count);
    repeat (count) send_chip(1'b0);
  endtask

  // Send the pattern with the chips of flip inverted, all but its last chip
  task automatic send_head(input logic [CHIPS-1:0] flip);
    for (int i = CHIPS - 1; i > 0; i--) send_chip(sent[i] ^ flip[i]);
  endtask

  function automatic logic [CHIPS-1:0] random_flips(input int count);
    logic [CHIPS-1:0] flip;
    int placed;
    int position;
    flip = '0;
    placed = 0;
    while (placed < count) begin
      position = $unsigned($random(seed)) % CHIPS;
      if (!flip[position]) begin
        flip[position] = 1'b1;
        placed++;
      end
    end
    return flip;
  endfunction

  task automatic clear_irq;
    @(negedge clk) host_clear = 1'b1;
    @(negedge clk) host_clear = 1'b0;
  endtask

  task automatic reset_pulse;
    #(clock_period * 0.3) rst_n = 1'b0;
    #1 check(wake_irq === 1'b0, "wake_irq low at once on reset");
    #(clock_period * 1.1) rst_n = 1'b1;
  endtask

  // Send a packet and expect wake_irq within three chips of its end, or never
  task automatic send_packet(input logic [CHIPS-1:0] flip, input bit expect_wake,
                             input string what);
    real finish;
    int waited;
    chip_errors = CHIPS;
    send_head(flip);
    check(wake_irq === 1'b0, {what, ": no wake before the last chip"});
    send_chip(sent[0] ^ flip[0]);
    finish = $realtime;
    waited = 0;
    while (wake_irq !== 1'b1 && waited < 3 * int'(chip_time / clock_period)) begin
      @(posedge clk);
      waited++;
    end
    if (expect_wake) begin
      check(wake_irq === 1'b1, {what, ": wake_irq on time"});
      if (flip == '0) check(chip_errors == 0, {what, ": no chip error"});
      if (wake_irq === 1'b1 && ($realtime - finish - EDGE_LAG) / chip_time > latency_worst)
        latency_worst = ($realtime - finish - EDGE_LAG) / chip_time;
    end else begin
      check(wake_irq === 1'b0, {what, ": no wake"});
    end
    send_rest(2);
    if (!expect_wake) check(wake_irq === 1'b0, {what, ": no wake later"});
    clear_irq;
  endtask

  task automatic set_delays(input real rise, input real fall);
    rise_delay = rise;
    fall_delay = fall;
    fall_delay_double = fall;
  endtask

  // Count the chip errors of the best window that dut decides
  always @(posedge clk)
    if (dut.chip_valid === 1'b1) begin
      decided = {decided[CHIPS-2:0], dut.chip};
      if ($countones(decided ^ sent) < chip_errors) chip_errors = $countones(decided ^ sent);
    end

  // Start a packet a fraction of a sample period after a sample
  task automatic start_at(input int step, input int steps);
    do @(posedge clk); while (dut.u_chip_tracker.tick !== 1'b1);
    #(clock_period * (rate + 1) * step / steps);
  endtask

  // Count wake_irq rises on the random stream, clearing after each
  int found_low = 0, found_high = 0, found_shipped = 0;
  bit counting = 1'b0;
  always @(posedge clk)
    if (counting) begin
      found_low     += irq_low;
      found_high    += irq_high;
      found_shipped += irq_shipped;
    end

  always @(negedge clk)
    stream_clear <= counting & (irq_low | irq_high | irq_shipped);

  function automatic real match_probability(input int allowed);
    real ways = 1.0, total = 1.0;
    for (int k = 1; k <= allowed; k++) begin
      ways = ways * (CHIPS - k + 1) / k;
      total += ways;
    end
    return total / (2.0 ** CHIPS);
  endfunction

  task automatic judge_count(input int found, input real expected, input string what);
    real bound;
    bound = 4.0 * $sqrt(expected) + 2.0;
    $display("tb: %s found %0d, expected %0.1f +- %0.1f", what, found, expected, bound);
    check(found >= expected - bound && found <= expected + bound, {what, " false matches"});
  endtask

  initial begin
    real phase;
    logic [CHIPS-1:0] flip;
    int tests;

    // Reset with unknown inputs
    rst_n = 1'bx;
    wake = 1'bx;
    #1 rst_n = 1'b0;
    #0.001 watch_unknown = 1'b1;
    repeat (4) @(posedge clk);
    check(wake_irq === 1'b0, "wake_irq low in reset");
    wake = 1'b0;
    #(clock_period * 0.4) rst_n = 1'b1;
    send_rest(8);
    check(wake_irq === 1'b0, "wake_irq low after reset");

    // Exact pattern at every sample phase, typ, slow and fast delays
    $display("tb: exact pattern at 16 sample phases and three corners' delays");
    for (int corner = 0; corner < 3; corner++) begin
      case (corner)
        0: set_delays(TYP_RISE, TYP_FALL);
        1: set_delays(SLOW_RISE, SLOW_FALL);
        default: set_delays(FAST_RISE, FAST_FALL);
      endcase
      for (int step = 0; step < 16; step++) begin
        #(clock_period * step / 16.0);
        send_packet('0, 1'b1, $sformatf("exact, corner %0d, phase %0d/16", corner, step));
      end
    end

    // Tolerance edge: tolerance errors wake, one more does not
    $display("tb: tolerance edge");
    set_delays(SLOW_RISE, SLOW_FALL);
    for (int allowed = 0; allowed <= CHIPS / 5; allowed += 3) begin
      tolerance = DISTANCE_BITS'(allowed);
      for (int trial = 0; trial < 4; trial++) begin
        send_packet(random_flips(allowed), 1'b1,
                    $sformatf("%0d errors at tolerance %0d", allowed, allowed));
        send_packet(random_flips(allowed + 1), 1'b0,
                    $sformatf("%0d errors at tolerance %0d", allowed + 1, allowed));
      end
    end
    tolerance = DISTANCE_BITS'(SHIPPED_TOLERANCE);

    // Host clock 2% slow and 2% fast
    $display("tb: host clock off by 2%%, eight phases, four delay sets");
    for (int sign = -1; sign <= 1; sign += 2) begin
      clock_period = 1250.0 * (1.0 + 0.02 * sign);
      for (int corner = 0; corner < 4; corner++) begin
        case (corner)
          0: set_delays(TYP_RISE, TYP_FALL);
          1: set_delays(SLOW_RISE, SLOW_FALL);
          2: set_delays(FAST_RISE, FAST_FALL);
          default: set_delays(STRONG_RISE, STRONG_FALL);
        endcase
        for (int step = 0; step < 8; step++) begin
          #(clock_period * step / 8.0);
          send_packet('0, 1'b1, $sformatf("clock %+0d%%, corner %0d, phase %0d/8",
                                           2 * sign, corner, step));
          send_packet(random_flips(SHIPPED_TOLERANCE), 1'b1,
                      $sformatf("clock %+0d%%, corner %0d, phase %0d/8, %0d errors",
                                2 * sign, corner, step, SHIPPED_TOLERANCE));
        end
      end
    end
    clock_period = 1250.0;
    set_delays(SLOW_RISE, SLOW_FALL);

    // Reset in the middle of a pattern
    $display("tb: reset in the middle of a pattern");
    for (int cut = 8; cut < CHIPS; cut += CHIPS / 4) begin
      for (int i = CHIPS - 1; i >= cut; i--) send_chip(PATTERN[i]);
      reset_pulse;
      for (int i = cut - 1; i >= 0; i--) send_chip(PATTERN[i]);
      send_rest(3);
      check(wake_irq === 1'b0, $sformatf("no wake on the %0d chips after a reset", cut));
      send_packet('0, 1'b1, $sformatf("whole pattern after a reset at chip %0d", cut));
    end
    send_packet('0, 1'b1, "pattern before a reset during wake_irq");
    send_head('0);
    send_chip(PATTERN[0]);
    repeat (12) @(posedge clk);
    check(wake_irq === 1'b1, "wake_irq up before the reset");
    reset_pulse;
    check(wake_irq === 1'b0, "wake_irq held low after the reset");
    send_rest(4);

    // Change of rate: 10 kbps on the same clock, then back, with mid-count changes
    $display("tb: change of rate");
    rate = 4'd9;
    chip_time = 50000.0;
    send_rest(2);
    send_packet('0, 1'b1, "10 kbps at rate 9");
    send_packet(random_flips(SHIPPED_TOLERANCE), 1'b1, "10 kbps at rate 9 with errors");
    #(clock_period * 4.5) rate = 4'd0;
    chip_time = 5000.0;
    send_rest(3);
    send_packet('0, 1'b1, "100 kbps after a change from rate 9");
    rate = 4'd4;
    chip_time = 25000.0;
    send_rest(1);
    #(clock_period * 2.5) rate = 4'd1;
    chip_time = 10000.0;
    send_rest(3);
    send_packet('0, 1'b1, "50 kbps at rate 1 after a change in mid-count");
    rate = 4'd0;
    chip_time = 5000.0;
    send_rest(3);
    send_packet('0, 1'b1, "100 kbps again");

    // Change of pattern and tolerance
    // OTHER has far fewer transitions than PATTERN, so a transition count of the old pattern
    // kept by mistake would hold its packets back.
    $display("tb: change of pattern and tolerance");
    pattern = OTHER;
    sent = OTHER;
    send_packet('0, 1'b1, "new pattern at once after a change");
    send_packet(random_flips(SHIPPED_TOLERANCE), 1'b1, "new pattern with errors");
    sent = PATTERN;
    send_packet('0, 1'b0, "old pattern after a change");
    pattern = PATTERN;
    send_packet('0, 1'b1, "old pattern at once after a change back");
    tolerance = DISTANCE_BITS'(SHIPPED_TOLERANCE + 2);
    send_packet(random_flips(SHIPPED_TOLERANCE + 2), 1'b1, "tolerance raised by two");
    tolerance = DISTANCE_BITS'(SHIPPED_TOLERANCE);
    send_packet(random_flips(SHIPPED_TOLERANCE + 2), 1'b0, "tolerance set back");

    // 10 kbps at 64 phases of a sample, rate 9 at 800 kHz and rate 0 at 80 kHz
    // The raw bit carries the transistors' delays at each corner, and the host clock is nominal
    // and 2% off either way. The sweep runs at 64 chips only, because the chip tracker does not
    // depend on the window's length.
    if (LOW_RATE_SWEEP) begin
      $display("tb: 10 kbps at 64 phases of a sample, three corners' delays, two clock settings, clock nominal and 2%% off");
      chip_time = 50000.0;
      for (int corner = 0; corner < 3; corner++) begin
        case (corner)
          0: begin
            rise_delay = TYP_RISE_10K;
            fall_delay = TYP_FALL_10K;
            fall_delay_double = TYP_FALL_10K_DOUBLE;
          end
          1: begin
            rise_delay = SLOW_RISE_10K;
            fall_delay = SLOW_FALL_10K;
            fall_delay_double = SLOW_FALL_10K_DOUBLE;
          end
          default: begin
            rise_delay = FAST_RISE_10K;
            fall_delay = FAST_FALL_10K;
            fall_delay_double = FAST_FALL_10K_DOUBLE;
          end
        endcase
        for (int setting = 0; setting < 2; setting++)
          for (int sign = -1; sign <= 1; sign++) begin
            rate = setting == 0 ? 4'd9 : 4'd0;
            clock_period = (setting == 0 ? 1250.0 : 12500.0) * (1.0 + 0.02 * sign);
            send_rest(2);
            for (int step = 0; step < 64; step++) begin
              start_at(step, 64);
              send_packet('0, 1'b1, $sformatf("10 kbps, corner %0d, rate %0d, period %+0d%%, phase %0d/64",
                                               corner, rate, 2 * sign, step));
            end
          end
      end
      rate = 4'd0;
      clock_period = 1250.0;
      chip_time = 5000.0;
      send_rest(3);
    end

    // Random chips: false matches at relaxed tolerances against the arithmetic
    // The copies test once a chip, so the expected count is tests times the chance that
    // random chips lie within the tolerance.
    $display("tb: %0d random chips", RANDOM_CHIPS);
    set_delays(TYP_RISE, TYP_FALL);
    reset_pulse;
    send_rest(2);
    counting = 1'b1;
    for (int i = 0; i < RANDOM_CHIPS; i++) send_chip($random(seed) & 1);
    send_rest(2);
    counting = 1'b0;
    tests = RANDOM_CHIPS - CHIPS;
    judge_count(found_low, tests * match_probability(RELAXED_LOW),
                $sformatf("tolerance %0d", RELAXED_LOW));
    judge_count(found_high, tests * match_probability(RELAXED_HIGH),
                $sformatf("tolerance %0d", RELAXED_HIGH));
    judge_count(found_shipped, tests * match_probability(SHIPPED_TOLERANCE),
                $sformatf("tolerance %0d", SHIPPED_TOLERANCE));

    $display("tb: %0d checks", checks);
    $display("checks = %0d", checks);
    $display("latency_chips = %0.3f", latency_worst);
    $display("false_matches_low = %0d", found_low);
    $display("false_matches_high = %0d", found_high);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
