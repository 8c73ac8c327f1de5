// Next stage of the model benches: the linearity bench's diode-connected NMOS.
`timescale 1ns / 1ps

module next_stage #(
  // V_OUT = THRESHOLD + SLOPE ln(exp(sqrt(I_OUT / SPECIFIC)) - 1), the EKV
  // interpolation from weak to strong inversion, fitted to the load bench
  parameter real THRESHOLD = 0.23,     // V
  parameter real SLOPE     = 0.057,    // V, 2 n UT
  parameter real SPECIFIC  = 2.0e-6    // A
);

  // The DAC's own slope against V_OUT is a few ppm per mV, so a few passes of
  // substitution settle the pair.
  function automatic real voltage(real current);
    real root, level;
    root = $sqrt((current > 1.0e-15 ? current : 1.0e-15) / SPECIFIC);
    level = THRESHOLD + SLOPE * $ln($exp(root) - 1.0);
    return level > 0.0 ? level : 0.0;
  endfunction

endmodule
