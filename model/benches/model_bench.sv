// Model bench: all 256 codes into the next stage, full scale against V_OUT, and the trim search over untrimmed gain errors.
`timescale 1ns / 1ps

module model_bench;

  parameter string SWEEP = "model_sweep.dat";
  parameter string COMPLIANCE = "model_compliance.dat";
  parameter real   OUT_TOP = 0.8;          // V, VDD - 0.4 V
  parameter real   MISMATCH_LOW = -0.15;   // untrimmed gain errors searched
  parameter real   MISMATCH_HIGH = 0.15;
  parameter real   MISMATCH_STEP = 0.005;

  next_stage load ();

  // SWEEP AT MID TRIM
  logic [7:0] code;
  logic [6:0] segment;
  logic       binary16;
  logic [3:0] ladder;
  real        v_sweep, i_sweep;

  thermometer_decoder decoder (
    .code, .dump_all(1'b0), .segment, .binary16, .ladder
  );

  bietra_model sweep_model (
    .t(segment), .b16(binary16), .l(ladder), .trim(6'd32), .cal(1'b0), .cstb(1'b0),
    .v_out(v_sweep), .i_out(i_sweep), .cmpo()
  );

  // WHOLE IP WITH ITS LOGIC
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] bus_a = 6'd0;
  logic [7:0] bus_d = 8'd0;
  logic       bus_we = 1'b0;
  logic [6:0] t;
  logic       b16;
  logic [3:0] l;
  logic [5:0] trim;
  logic       cal, crst, cstb, done, cmpo;
  real        v_out, i_out;

  always #500 clk = !clk;

  bietra_logic logic_block (
    .clk, .rst_n, .bus_a, .bus_d, .bus_we, .id(6'd5), .cmpo,
    .t, .b16, .l, .trim, .cal, .crst, .cstb, .done
  );

  bietra_model model (
    .t, .b16, .l, .trim, .cal, .cstb, .v_out, .i_out, .cmpo
  );

  task automatic settle_sweep;
    v_sweep = 0.0;
    repeat (4) begin
      #1;
      v_sweep = load.voltage(i_sweep);
    end
    #1;
  endtask

  task automatic settle_out;
    v_out = 0.0;
    repeat (4) begin
      #1;
      v_out = load.voltage(i_out);
    end
    #1;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  integer file, cycles, searches, failures;
  real    mismatch, error, worst, reference;

  initial begin
    failures = 0;

    // CODES
    file = $fopen(SWEEP, "w");
    if (file == 0) begin
      $display("error: cannot write %s", SWEEP);
      $finish;
    end
    for (int value = 0; value < 256; value++) begin
      code = value[7:0];
      settle_sweep();
      $fdisplay(file, "%0d %.9e", value, i_sweep);
    end
    $fclose(file);

    // FULL SCALE AGAINST V_OUT
    file = $fopen(COMPLIANCE, "w");
    if (file == 0) begin
      $display("error: cannot write %s", COMPLIANCE);
      $finish;
    end
    code = 8'd255;
    for (int step = 0; step <= 40; step++) begin
      v_sweep = OUT_TOP * step / 40.0;
      #1 $fdisplay(file, "%.6f %.9e", v_sweep, i_sweep);
    end
    $fclose(file);

    // TRIM SEARCH
    reference = 255.0 * model.IREF / 32.0;
    worst = 0.0;
    searches = 0;
    v_out = 0.0;
    for (mismatch = MISMATCH_LOW; mismatch < MISMATCH_HIGH + MISMATCH_STEP / 2;
         mismatch = mismatch + MISMATCH_STEP) begin
      model.mismatch = mismatch;
      bus_we = 1'b0;
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk) rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < 40) begin
        @(posedge clk);
        cycles++;
      end
      if (!done) begin
        $display("error: no DONE at mismatch %.4f", mismatch);
        failures++;
      end

      @(negedge clk);
      bus_a = 6'd5;
      bus_d = 8'd255;
      bus_we = 1'b1;
      @(negedge clk) bus_we = 1'b0;
      repeat (2) @(negedge clk);
      settle_out();
      error = (i_out / reference - 1.0) * 100.0;
      $display("search mismatch %.4f trim %0d cycles %0d fs_error_pct %.4f", mismatch, trim, cycles, error);
      if (magnitude(error) > magnitude(worst))
        worst = error;
      searches++;
    end

    $display("searches = %0d", searches);
    $display("search_failures = %0d", failures);
    $display("trimmed_fs_pct = %.6f", worst);
    $finish;
  end

endmodule
