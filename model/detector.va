// Bilowa detector

`include "disciplines.vams"
`include "constants.vams"

module bilowa_detector(pin, det, ref);
  inout pin, det, ref;
  electrical pin, det, ref, noise_in;

  // V(pin) is the available carrier power at the antenna port, in W
  parameter real responsivity = 45e3;        // V/W, det step over available power
  parameter real offset = 0.0;               // V, det rest less vref
  parameter real pole = 1e6 from (0:inf);    // Hz
  parameter real white = 20e-9 from [0:inf);   // V/sqrt(Hz) at det
  parameter real flicker = 0.0 from [0:inf);   // V/sqrt(Hz) at det, 1 Hz
  parameter real node_cap = 1e-9 from (0:inf);

  real target;

  analog begin
    // Noise at det, referred ahead of the output pole
    I(noise_in) <+ V(noise_in);
    I(noise_in) <+ white_noise(white * white, "white");
    I(noise_in) <+ flicker_noise(flicker * flicker, 1.0, "flicker");

    // Square law: det follows the carrier power through one pole
    target = offset + responsivity * V(pin) + V(noise_in);
    I(det, ref) <+ node_cap * (`M_TWO_PI * pole * (V(det, ref) - target) + ddt(V(det, ref)));
  end
endmodule
