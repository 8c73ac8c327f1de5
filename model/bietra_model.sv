// Real-number model of Bietra's output current, trim and calibration comparator.
`timescale 1ns / 1ps

module bietra_model #(
  // Defaults are the design's nominal values; the model bench sets each
  // corner's own from its block runs.

  // REFERENCE AND BIAS
  // IB = IREF (LEG_FIXED + sum of trim[j] LEG_j + h LEG_HALF) / 128
  parameter real IREF        = 8.0e-6,        // A, into the IREF pin
  parameter real LEG_FIXED   = 96.0,
  parameter real LEG_0       = 1.0,
  parameter real LEG_1       = 2.0,
  parameter real LEG_2       = 4.0,
  parameter real LEG_3       = 8.0,
  parameter real LEG_4       = 16.0,
  parameter real LEG_5       = 32.0,
  parameter real LEG_HALF    = 0.5,           // h, on while CAL is low

  // ARRAY
  // I_LSB = (1 + GAIN_ERROR) IB/32, N = sum of d_k WEIGHT_k, W = sum of WEIGHT_k
  // I_OUT = I_LEAK (1 - N/W) + W I_LSB (1 + LAMBDA V_OUT) N f(V_OUT) / (N f(V_OUT) + (W - N) f(V_DUMP))
  // f(V) = 1 + STEER_G V - STEER_A exp((V - STEER_V0) / STEER_SLOPE)
  parameter real GAIN_ERROR  = 0.0,           // servo offsets and mirror ratio, as a gain
  parameter real LAMBDA      = 0.0,           // 1/V, full scale against V_OUT
  parameter real I_LEAK      = 0.0,           // A, OUT at code 0
  parameter real STEER_G     = 0.0,           // 1/V
  parameter real STEER_A     = 0.0,
  parameter real STEER_V0    = 0.8,           // V, top of the OUT range
  parameter real STEER_SLOPE = 0.1,           // V
  parameter real WEIGHT_L0   = 1.0,           // LSB; the twelve weights add up to 255
  parameter real WEIGHT_L1   = 2.0,
  parameter real WEIGHT_L2   = 4.0,
  parameter real WEIGHT_L3   = 8.0,
  parameter real WEIGHT_B16  = 16.0,
  parameter real WEIGHT_T0   = 32.0,
  parameter real WEIGHT_T1   = 32.0,
  parameter real WEIGHT_T2   = 32.0,
  parameter real WEIGHT_T3   = 32.0,
  parameter real WEIGHT_T4   = 32.0,
  parameter real WEIGHT_T5   = 32.0,
  parameter real WEIGHT_T6   = 32.0,

  // DUMP FOLLOWER
  // V_DUMP = max(V_OUT + E_TRACK, V_FLOOR + K_FLOOR sqrt(I_DUMP)), rounded over V_SOFT
  parameter real E_TRACK     = 0.0,           // V
  parameter real V_FLOOR     = 0.32,          // V, no dump current
  parameter real K_FLOOR     = 16.0,          // V per sqrt(A)
  parameter real V_SOFT      = 0.07,          // V

  // COMPARATOR
  // CMPO = W I_LSB > SINK_RATIO IREF + OFFSET, latched as CSTB rises
  parameter real SINK_RATIO  = 7.96875,          // 255/32
  parameter real OFFSET      = 0.0            // A, referred to CMP
) (
  input  logic [6:0] t,
  input  logic       b16,
  input  logic [3:0] l,
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       cstb,
  input  real        v_out,  // V
  output real        i_out,  // A, sourced into OUT
  output logic       cmpo
);

  // PERTURBABLE VALUES
  // Benches may set these by hierarchical name to draw mismatch samples or an
  // untrimmed error; they start at the block runs' values.
  real mismatch = 0.0;  // untrimmed gain error beyond GAIN_ERROR
  real gain_error = GAIN_ERROR;
  real leg_0 = LEG_0, leg_1 = LEG_1, leg_2 = LEG_2, leg_3 = LEG_3, leg_4 = LEG_4, leg_5 = LEG_5;
  real weight_l0 = WEIGHT_L0, weight_l1 = WEIGHT_L1, weight_l2 = WEIGHT_L2, weight_l3 = WEIGHT_L3;
  real weight_b16 = WEIGHT_B16;
  real weight_t0 = WEIGHT_T0, weight_t1 = WEIGHT_T1, weight_t2 = WEIGHT_T2, weight_t3 = WEIGHT_T3;
  real weight_t4 = WEIGHT_T4, weight_t5 = WEIGHT_T5, weight_t6 = WEIGHT_T6;
  real sink_ratio = SINK_RATIO;
  real offset = OFFSET;

  real ib, i_lsb, total, steered, share, i_cmp, i_dump, v_dump, v_floor, v_track;

  // Drain sensitivity of a branch, relative to low V
  function automatic real steering(real voltage);
    return 1.0 + STEER_G * voltage - STEER_A * $exp((voltage - STEER_V0) / STEER_SLOPE);
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // BIAS
  always @* begin
    ib = IREF / 128.0 * (LEG_FIXED
                         + trim[0] * leg_0 + trim[1] * leg_1 + trim[2] * leg_2
                         + trim[3] * leg_3 + trim[4] * leg_4 + trim[5] * leg_5
                         + (cal ? 0.0 : LEG_HALF));
    i_lsb = (1.0 + gain_error + mismatch) * ib / 32.0;
  end

  // STEERING
  // CAL sends every branch to the comparator, whatever the lines say.
  always @* begin
    total = weight_l0 + weight_l1 + weight_l2 + weight_l3 + weight_b16
          + weight_t0 + weight_t1 + weight_t2 + weight_t3 + weight_t4 + weight_t5 + weight_t6;
    steered = l[0] * weight_l0 + l[1] * weight_l1 + l[2] * weight_l2 + l[3] * weight_l3
            + b16 * weight_b16
            + t[0] * weight_t0 + t[1] * weight_t1 + t[2] * weight_t2 + t[3] * weight_t3
            + t[4] * weight_t4 + t[5] * weight_t5 + t[6] * weight_t6;
    i_cmp = i_lsb * total;
    i_dump = i_lsb * (total - steered);
    v_floor = V_FLOOR + K_FLOOR * $sqrt(i_dump > 0.0 ? i_dump : 0.0);
    v_track = v_out + E_TRACK;
    v_dump = (v_track > v_floor ? v_track : v_floor)
             + V_SOFT * $ln(1.0 + $exp(-magnitude(v_track - v_floor) / V_SOFT));
    share = steered * steering(v_out)
            / (steered * steering(v_out) + (total - steered) * steering(v_dump));
    i_out = cal ? 0.0 : I_LEAK * (1.0 - steered / total)
                        + total * i_lsb * (1.0 + LAMBDA * v_out) * share;
  end

  // COMPARATOR
  initial cmpo = 1'b0;

  always @(posedge cstb)
    cmpo <= i_cmp > sink_ratio * IREF + offset;

endmodule
