// Bilowa slicer

`include "disciplines.vams"
`include "constants.vams"

module bilowa_slicer(in, ref, wake, vss);
  inout in, ref, wake, vss;
  electrical in, ref, wake, vss;

  parameter real threshold = 0.025 from [0:inf);    // V, vref less vth
  parameter real offset = 0.0;                      // V, trip point above vth
  parameter real softness = 1e-3 from (0:inf);      // V, input for a quarter of the swing
  parameter real delay = 0.3e-6 from (0:inf);       // s, output time constant
  parameter real supply = 1.2 from (0:inf);         // V
  parameter real node_cap = 1e-9 from (0:inf);

  real target;

  analog begin
    // Wake rises when the input falls below the threshold
    target = supply * 0.5 * (1 + tanh((-threshold + offset - V(in, ref)) / softness));
    I(wake, vss) <+ node_cap * ((V(wake, vss) - target) / delay + ddt(V(wake, vss)));
  end
endmodule
