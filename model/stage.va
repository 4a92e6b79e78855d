// Bilowa gain stage with its offset servo

`include "disciplines.vams"
`include "constants.vams"

module bilowa_stage(in, out, ref);
  inout in, out, ref;
  electrical in, out, ref, servo, noise_in;

  // Small signal
  parameter real gain = 16.0 from (0:inf);          // V/V, inverting
  parameter real pole = 600e3 from (0:inf);         // Hz, output pole
  parameter real highpass = 800.0 from (0:inf);     // Hz, servo corner

  // Large signal
  parameter real swing_up = 0.3 from (0:inf);       // V, rising output limit
  parameter real swing_down = 0.1 from (0:inf);     // V, falling output limit
  parameter real slew_up = 1e6 from (0:inf);        // V/s, rising output
  parameter real slew_down = 1e6 from (0:inf);      // V/s, falling output

  // Offsets, input referred except the servo's own
  parameter real range_low = -0.02 from (-inf:0];   // V, least input the servo can hold
  parameter real range_high = 0.02 from [0:inf);    // V, largest input the servo can hold
  parameter real servo_offset = 0.0;                // V, output rest less vref
  parameter real servo_linear = 0.07 from (0:inf);  // V, OTA input for tanh(1) of its tail

  // Input noise
  parameter real white = 30e-9 from [0:inf);        // V/sqrt(Hz)
  parameter real flicker = 0.0 from [0:inf);        // V/sqrt(Hz) at 1 Hz

  parameter real node_cap = 1e-9 from (0:inf);
  parameter real rail_conductance = 1e6 from (0:inf);

  real drive, limited, rate, error, beyond;

  analog begin
    // Input noise source
    I(noise_in) <+ V(noise_in);
    I(noise_in) <+ white_noise(white * white, "white");
    I(noise_in) <+ flicker_noise(flicker * flicker, 1.0, "flicker");

    // Inverting gain on the input less the servo's correction, limited each way
    drive = -gain * (V(in, ref) + V(noise_in) - V(servo, ref));
    if (drive > 0)
      limited = swing_up * tanh(drive / swing_up);
    else
      limited = swing_down * tanh(drive / swing_down);

    // Output pole, slew limited once the error is large
    error = limited - V(out, ref);
    rate = (error > 0) ? slew_up : slew_down;
    I(out, ref) <+ node_cap * (ddt(V(out, ref)) - rate * tanh(`M_TWO_PI * pole * error / rate));

    // Servo: integrate the output to its rest, f_hp = highpass
    // The OTA's tail limits the rate on a large output, and the correction stops at the
    // range limits, as the OTA output does at its rails.
    if (V(servo, ref) > range_high)
      beyond = V(servo, ref) - range_high;
    else if (V(servo, ref) < range_low)
      beyond = V(servo, ref) - range_low;
    else
      beyond = 0.0;
    I(servo, ref) <+ node_cap * (ddt(V(servo, ref))
                      + `M_TWO_PI * highpass / gain * servo_linear
                        * tanh((V(out, ref) - servo_offset) / servo_linear)
                      + rail_conductance * beyond);
  end
endmodule
