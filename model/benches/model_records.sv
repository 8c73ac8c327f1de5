// Mismatch record: trim search and all 256 codes for each drawn sample of the model.
`timescale 1ns / 1ps

module model_records;

  parameter int    SAMPLES = 1000;
  parameter int    SEED = 1;
  parameter string SWEEPS = "record_sweeps.dat";

  // SIGMAS FROM THE BLOCK RUNS
  // Each relative to its nominal value
  parameter real SIGMA_T = 0.0, SIGMA_B16 = 0.0;
  parameter real SIGMA_L3 = 0.0, SIGMA_L2 = 0.0, SIGMA_L1 = 0.0, SIGMA_L0 = 0.0, SIGMA_LT = 0.0;
  parameter real SIGMA_LEG_FIXED = 0.0;
  parameter real SIGMA_LEG_0 = 0.0, SIGMA_LEG_1 = 0.0, SIGMA_LEG_2 = 0.0;
  parameter real SIGMA_LEG_3 = 0.0, SIGMA_LEG_4 = 0.0, SIGMA_LEG_5 = 0.0;
  parameter real SIGMA_SINK = 0.0;
  parameter real SIGMA_MIRROR = 0.0;

  next_stage load ();

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] bus_a = 6'd9;
  logic [7:0] bus_d = 8'd0;
  logic       bus_we = 1'b0;
  logic [6:0] t;
  logic       b16;
  logic [3:0] l;
  logic [5:0] trim;
  logic       cal, crst, cstb, done, cmpo;
  real        v_out = 0.0;
  real        i_out;

  always #500 clk = !clk;

  bietra_logic logic_block (
    .clk, .rst_n, .bus_a, .bus_d, .bus_we, .id(6'd9), .cmpo,
    .t, .b16, .l, .trim, .cal, .crst, .cstb, .done
  );

  bietra_model model (
    .t, .b16, .l, .trim, .cal, .cstb, .v_out, .i_out, .cmpo
  );

  integer seed = SEED;
  integer sweeps, cycles;
  real    reference, error;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic settle;
    v_out = 0.0;
    repeat (4) begin
      #1;
      v_out = load.voltage(i_out);
    end
    #1;
  endtask

  task automatic write_code(input int value);
    @(negedge clk);
    bus_d = value[7:0];
    bus_we = 1'b1;
    @(negedge clk) bus_we = 1'b0;
    @(negedge clk);
    settle();
  endtask

  initial begin
    sweeps = $fopen(SWEEPS, "w");
    if (sweeps == 0) begin
      $display("error: cannot write %s", SWEEPS);
      $finish;
    end
    reference = 255.0 * model.IREF / 32.0;

    for (int sample = 0; sample < SAMPLES; sample++) begin
      // DRAW
      // The weights are conductances, which share the summing node's current
      // among themselves, so they need no scaling back to 256.
      model.weight_t0 = model.WEIGHT_T0 * (1.0 + SIGMA_T * gauss());
      model.weight_t1 = model.WEIGHT_T1 * (1.0 + SIGMA_T * gauss());
      model.weight_t2 = model.WEIGHT_T2 * (1.0 + SIGMA_T * gauss());
      model.weight_t3 = model.WEIGHT_T3 * (1.0 + SIGMA_T * gauss());
      model.weight_t4 = model.WEIGHT_T4 * (1.0 + SIGMA_T * gauss());
      model.weight_t5 = model.WEIGHT_T5 * (1.0 + SIGMA_T * gauss());
      model.weight_t6 = model.WEIGHT_T6 * (1.0 + SIGMA_T * gauss());
      model.weight_b16 = model.WEIGHT_B16 * (1.0 + SIGMA_B16 * gauss());
      model.weight_l3 = model.WEIGHT_L3 * (1.0 + SIGMA_L3 * gauss());
      model.weight_l2 = model.WEIGHT_L2 * (1.0 + SIGMA_L2 * gauss());
      model.weight_l1 = model.WEIGHT_L1 * (1.0 + SIGMA_L1 * gauss());
      model.weight_l0 = model.WEIGHT_L0 * (1.0 + SIGMA_L0 * gauss());
      model.weight_lt = model.WEIGHT_LT * (1.0 + SIGMA_LT * gauss());

      model.leg_fixed = model.LEG_FIXED * (1.0 + SIGMA_LEG_FIXED * gauss());
      model.leg_0 = model.LEG_0 * (1.0 + SIGMA_LEG_0 * gauss());
      model.leg_1 = model.LEG_1 * (1.0 + SIGMA_LEG_1 * gauss());
      model.leg_2 = model.LEG_2 * (1.0 + SIGMA_LEG_2 * gauss());
      model.leg_3 = model.LEG_3 * (1.0 + SIGMA_LEG_3 * gauss());
      model.leg_4 = model.LEG_4 * (1.0 + SIGMA_LEG_4 * gauss());
      model.leg_5 = model.LEG_5 * (1.0 + SIGMA_LEG_5 * gauss());
      model.sink_ratio = model.SINK_RATIO * (1.0 + SIGMA_SINK * gauss());
      model.mirror_ratio = model.MIRROR_RATIO * (1.0 + SIGMA_MIRROR * gauss());

      // SEARCH
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk) rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < 40) begin
        @(posedge clk);
        cycles++;
      end
      if (!done) begin
        $display("error: no DONE in sample %0d", sample);
        $finish;
      end

      // CODES
      for (int code = 0; code < 256; code++) begin
        write_code(code);
        $fdisplay(sweeps, "%0d %0d %.9e", sample, code, i_out);
      end
      error = (i_out / reference - 1.0) * 100.0;
      $display("sample %0d trim %0d fs_error_pct %.5f", sample, trim, error);
    end

    $fclose(sweeps);
    $display("samples = %0d", SAMPLES);
    $finish;
  end

endmodule
