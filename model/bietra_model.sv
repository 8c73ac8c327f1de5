// Real-number model of Bietra's output current, trim and calibration comparator.
`timescale 1ns / 1ps

module bietra_model #(
  // Defaults are the design's nominal values with ideal steering and an ideal
  // dump follower. The model bench sets each corner's own from its block runs.

  // BIAS
  // IB = IREF (LEG_FIXED + sum of trim[j] LEG_j + h LEG_HALF) / 128
  parameter real IREF         = 8.0e-6,       // A, into the IREF pin
  parameter real LEG_FIXED    = 96.0,
  parameter real LEG_0        = 1.0,
  parameter real LEG_1        = 2.0,
  parameter real LEG_2        = 4.0,
  parameter real LEG_3        = 8.0,
  parameter real LEG_4        = 16.0,
  parameter real LEG_5        = 32.0,
  parameter real LEG_HALF     = 0.5,          // h, on while CAL is low

  // LINEAR MIRROR AND SERVOS
  // I_S = MIRROR_RATIO IB into the summing node; servo offsets move the ratio
  parameter real MIRROR_RATIO = 8.0,

  // ARRAY AND STEERING
  // Branch k carries I_k = I_S W_k f(V_k) / sum over the 13 branches of W_j f(V_j),
  // where V_k is the drain that its steering pair selects: f_out(V_OUT) on
  // OUT, f_dump(V_DUMP) on the dump bus. The terminator is always on the dump
  // bus. OUT also takes the leakage of OUT's junctions and off switches,
  // I_LEAK = N/W leak_on(V_OUT) + (1 - N/W) leak_off(V_OUT), with N the
  // weight steered to OUT and W that of the twelve branches.
  parameter real WEIGHT_T0    = 32.0,         // LSB at equal drains; the 13 add up to 256
  parameter real WEIGHT_T1    = 32.0,
  parameter real WEIGHT_T2    = 32.0,
  parameter real WEIGHT_T3    = 32.0,
  parameter real WEIGHT_T4    = 32.0,
  parameter real WEIGHT_T5    = 32.0,
  parameter real WEIGHT_T6    = 32.0,
  parameter real WEIGHT_B16   = 16.0,
  parameter real WEIGHT_L3    = 8.0,
  parameter real WEIGHT_L2    = 4.0,
  parameter real WEIGHT_L1    = 2.0,
  parameter real WEIGHT_L0    = 1.0,
  parameter real WEIGHT_LT    = 1.0,

  // DUMP FOLLOWER
  // V_DUMP = g(V_OUT, I_DUMP). The characteristics file holds f_out, f_dump,
  // leak_on and leak_off against the drain voltage, from the array bench, and
  // g against V_OUT at several dump currents, from the follower bench. Each is
  // interpolated linearly. Without the file f is 1, the leakage is zero and
  // V_DUMP is V_OUT.
  parameter string CHARACTERISTICS = "",

  // COMPARATOR
  // In calibration every branch but the terminator reaches CMP:
  // CMPO = I_S (1 - WEIGHT_LT / sum of W) > SINK_RATIO IREF + OFFSET, latched as CSTB rises
  parameter real SINK_RATIO   = 7.96875,      // 255/32
  parameter real OFFSET       = 0.0           // A, referred to CMP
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

  localparam int STEERING_POINTS = 64;
  localparam int FOLLOWER_POINTS = 64;
  localparam int FOLLOWER_CURRENTS = 16;

  // PERTURBABLE VALUES
  // Benches may set these by hierarchical name to draw mismatch samples or an
  // untrimmed error; they start at the block runs' values.
  real mismatch = 0.0;  // untrimmed gain error beyond MIRROR_RATIO
  real mirror_ratio = MIRROR_RATIO;
  real leg_fixed = LEG_FIXED;
  real leg_0 = LEG_0, leg_1 = LEG_1, leg_2 = LEG_2, leg_3 = LEG_3, leg_4 = LEG_4, leg_5 = LEG_5;
  real weight_t0 = WEIGHT_T0, weight_t1 = WEIGHT_T1, weight_t2 = WEIGHT_T2, weight_t3 = WEIGHT_T3;
  real weight_t4 = WEIGHT_T4, weight_t5 = WEIGHT_T5, weight_t6 = WEIGHT_T6;
  real weight_b16 = WEIGHT_B16;
  real weight_l3 = WEIGHT_L3, weight_l2 = WEIGHT_L2, weight_l1 = WEIGHT_L1, weight_l0 = WEIGHT_L0;
  real weight_lt = WEIGHT_LT;
  real sink_ratio = SINK_RATIO;
  real offset = OFFSET;

  // CHARACTERISTICS
  int  steering_points = 0;
  real steering_voltage [0:STEERING_POINTS-1];
  real steering_curve [0:3][0:STEERING_POINTS-1];  // f_out, f_dump, leak_on, leak_off
  int  follower_points = 0, follower_currents = 0;
  real follower_out [0:FOLLOWER_POINTS-1];
  real follower_current [0:FOLLOWER_CURRENTS-1];
  real follower_dump [0:FOLLOWER_CURRENTS-1][0:FOLLOWER_POINTS-1];
  bit  characteristics_read = 1'b0;

  localparam int F_OUT = 0, F_DUMP = 1, LEAK_ON = 2, LEAK_OFF = 3;

  real ib, i_s, total, outside, steered, dumped, i_dump, v_dump, on_side, dump_side, i_cmp;

  function automatic real between(real x0, real y0, real x1, real y1, real x);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Linear in the drain voltage, extrapolated beyond the ends
  function automatic real steering(int curve, real voltage);
    int k;
    if (steering_points < 2)
      return curve <= F_DUMP ? 1.0 : 0.0;
    k = 1;
    while (k < steering_points - 1 && steering_voltage[k] < voltage)
      k++;
    return between(steering_voltage[k-1], steering_curve[curve][k-1],
                   steering_voltage[k], steering_curve[curve][k], voltage);
  endfunction

  function automatic real follower_column(int column, real voltage);
    int k;
    k = 1;
    while (k < follower_points - 1 && follower_out[k] < voltage)
      k++;
    return between(follower_out[k-1], follower_dump[column][k-1],
                   follower_out[k], follower_dump[column][k], voltage);
  endfunction

  // Linear in V_OUT along each measured dump current, then across the currents
  function automatic real follower(real voltage, real current);
    int k;
    if (follower_points < 2 || follower_currents < 2)
      return voltage;
    k = 1;
    while (k < follower_currents - 1 && follower_current[k] < current)
      k++;
    return between(follower_current[k-1], follower_column(k-1, voltage),
                   follower_current[k], follower_column(k, voltage), current);
  endfunction

  // READ THE CHARACTERISTICS
  // $fscanf cannot write an array element in Icarus, so every value passes
  // through a scalar.
  task automatic read_value(input int file, output real value);
    if ($fscanf(file, "%f", value) != 1) begin
      $display("error: %s ends early or holds a value that is not a number", CHARACTERISTICS);
      $finish;
    end
  endtask

  initial begin
    int file;
    real value;
    if (CHARACTERISTICS != "") begin
      file = $fopen(CHARACTERISTICS, "r");
      if (file == 0) begin
        $display("error: cannot read %s", CHARACTERISTICS);
        $finish;
      end
      read_value(file, value);
      steering_points = int'(value);
      read_value(file, value);
      follower_points = int'(value);
      read_value(file, value);
      follower_currents = int'(value);
      if (steering_points < 2 || steering_points > STEERING_POINTS
          || follower_points < 2 || follower_points > FOLLOWER_POINTS
          || follower_currents < 2 || follower_currents > FOLLOWER_CURRENTS) begin
        $display("error: %s gives %0d, %0d and %0d points", CHARACTERISTICS,
                 steering_points, follower_points, follower_currents);
        $finish;
      end
      for (int k = 0; k < steering_points; k++) begin
        read_value(file, value);
        steering_voltage[k] = value;
        for (int curve = 0; curve < 4; curve++) begin
          read_value(file, value);
          steering_curve[curve][k] = value;
        end
      end
      for (int column = 0; column < follower_currents; column++) begin
        read_value(file, value);
        follower_current[column] = value;
      end
      for (int k = 0; k < follower_points; k++) begin
        read_value(file, value);
        follower_out[k] = value;
        for (int column = 0; column < follower_currents; column++) begin
          read_value(file, value);
          follower_dump[column][k] = value;
        end
      end
      $fclose(file);
    end
    characteristics_read = 1'b1;
  end

  // BIAS AND MIRROR
  always @* begin
    ib = IREF / 128.0 * (leg_fixed
                         + trim[0] * leg_0 + trim[1] * leg_1 + trim[2] * leg_2
                         + trim[3] * leg_3 + trim[4] * leg_4 + trim[5] * leg_5
                         + (cal ? 0.0 : LEG_HALF));
    i_s = mirror_ratio * (1.0 + mismatch) * ib;
  end

  // STEERING
  // CAL sends every branch to the comparator, whatever the lines say. The
  // follower sees the dump bus's share of I_S by weight.
  always @* begin
    outside = weight_t0 + weight_t1 + weight_t2 + weight_t3 + weight_t4 + weight_t5 + weight_t6
            + weight_b16 + weight_l3 + weight_l2 + weight_l1 + weight_l0;
    total = outside + weight_lt;
    steered = cal ? 0.0
            : t[0] * weight_t0 + t[1] * weight_t1 + t[2] * weight_t2 + t[3] * weight_t3
              + t[4] * weight_t4 + t[5] * weight_t5 + t[6] * weight_t6
              + b16 * weight_b16 + l[3] * weight_l3 + l[2] * weight_l2 + l[1] * weight_l1
              + l[0] * weight_l0;
    dumped = total - steered;
    i_dump = i_s * dumped / total;
    v_dump = characteristics_read ? follower(v_out, i_dump) : v_out;
    on_side = steered * steering(F_OUT, v_out);
    dump_side = dumped * steering(F_DUMP, v_dump);
    i_out = i_s * on_side / (on_side + dump_side)
          + steered / outside * steering(LEAK_ON, v_out)
          + (1.0 - steered / outside) * steering(LEAK_OFF, v_out);
    i_cmp = i_s * outside / total;
  end

  // COMPARATOR
  initial cmpo = 1'b0;

  always @(posedge cstb)
    cmpo <= i_cmp > sink_ratio * IREF + offset;

endmodule
