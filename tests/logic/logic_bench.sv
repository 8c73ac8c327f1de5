`timescale 1ns / 1ps

module logic_bench;

  localparam logic [5:0] OWN_ID = 6'd37;
  localparam real PERIOD = 1000.0;         // ns, 1 MHz
  localparam int SEARCH_EDGES = 14;
  localparam int DONE_LIMIT = 40;          // edges waited for DONE
  localparam int WATCHDOG_CYCLES = 20000;

  // DONE EDGE RULE
  // DONE rises on the 14th rising edge of CLK that finds RST_N high: two edges
  // for the reset synchroniser, then two for each of the six trials. For any
  // release between two edges, ceil((t_done - t_release) / 1 us) is 14. A
  // release exactly on a rising edge is a race in zero-delay simulation, so
  // every release here lies between edges.

  // PINS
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
  real        v_out = 0.0;
  real        i_out;

  always #(PERIOD / 2) clk = !clk;

  bietra_logic dut (
    .clk, .rst_n, .bus_a, .bus_d, .bus_we, .id(OWN_ID), .cmpo,
    .t, .b16, .l, .trim, .cal, .crst, .cstb, .done
  );

  bietra_model dut_model (
    .t, .b16, .l, .trim, .cal, .cstb, .v_out, .i_out, .cmpo
  );

  // REFERENCE MODEL
  // A second model held in calibration is stepped through all 64 trims, so
  // that the expected trim does not come from trim_search.sv.
  logic [5:0] sweep_trim = 6'd0;
  logic       sweep_strobe = 1'b0;
  logic       sweep_decision;
  real        sweep_current;

  bietra_model reference_model (
    .t(7'd0), .b16(1'b0), .l(4'd0), .trim(sweep_trim), .cal(1'b1), .cstb(sweep_strobe),
    .v_out, .i_out(sweep_current), .cmpo(sweep_decision)
  );

  // BOOKKEEPING
  int      checks = 0;
  int      failures = 0;
  int      cycles = 0;         // rising edges since time 0
  int      release_cycle = 0;  // value of cycles at the last release
  realtime release_time = 0;
  realtime done_time = 0;
  int      done_cycle = 0;     // value of cycles as DONE rose

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  function automatic logic [11:0] decoded(input logic [7:0] code);
    logic [6:0] segments;
    for (int k = 0; k < 7; k++)
      segments[k] = code[7:5] > k;
    return {segments, code[4], code[3:0]};
  endfunction

  function automatic string lines_text(input logic [11:0] lines);
    return $sformatf("t %b b16 %b l %b", lines[11:5], lines[4], lines[3:0]);
  endfunction

  always @(posedge clk) begin
    cycles++;
    if (cycles > WATCHDOG_CYCLES) begin
      $display("error: the bench did not end within %0d cycles", WATCHDOG_CYCLES);
      $finish;
    end
  end

  // DONE rises in the NBA region, after the edge has been counted
  always @(posedge done) begin
    done_time = $realtime;
    done_cycle = cycles;
  end

  // RESET TEST
  // From the first edge after power-up reset to the end, on both clock edges.
  // Icarus (12 and 13) gives 1 from $isunknown on a concatenation of known
  // bits, so the reduction XOR is used, which is X for any X or Z bit.
  logic calibrating;

  always @(clk) begin
    #1;
    check((^{t, b16, l, trim, cal, crst, cstb, done, cmpo}) !== 1'bx,
          $sformatf("X or Z at %0.0f ns: %s trim %b cal %b crst %b cstb %b done %b cmpo %b",
                    $realtime, lines_text({t, b16, l}), trim, cal, crst, cstb, done, cmpo));
  end

  // DUMP WHILE CALIBRATING
  // CAL is read as the edge arrives, before the flops update, so the edge that
  // drops CAL must still leave every line on the dump side.
  always @(posedge clk) begin
    calibrating = cal;
    #1;
    if (calibrating === 1'b1)
      check({t, b16, l} === 12'd0,
            $sformatf("%s at %0.0f ns with CAL high before the edge",
                      lines_text({t, b16, l}), $realtime));
  end

  // BUS AND RESET DRIVERS
  // Inputs change on falling edges, half a cycle before the rising edge that samples them.
  task automatic write_bus(input logic [5:0] address, input logic [7:0] data);
    bus_a = address;
    bus_d = data;
    bus_we = 1'b1;
    @(negedge clk);
    bus_we = 1'b0;
  endtask

  task automatic set_mismatch(input real value);
    dut_model.mismatch = value;
    reference_model.mismatch = value;
  endtask

  // Largest trim whose decision is low, 0 when every decision is high
  task automatic expected_trim(output int expected);
    expected = 0;
    for (int value = 0; value < 64; value++) begin
      sweep_trim = value[5:0];
      #1 sweep_strobe = 1'b1;
      #1 if (sweep_decision === 1'b0)
        expected = value;
      sweep_strobe = 1'b0;
      #1;
    end
  endtask

  task automatic assert_reset;
    @(negedge clk);
    rst_n = 1'b0;
  endtask

  // Release `phase` ns after the next rising edge. The falling edge is
  // waited for as an event, so that a caller's next @(negedge clk) cannot race
  // with the clock generator.
  task automatic release_reset(input real phase);
    @(posedge clk);
    if (phase == PERIOD / 2)
      @(negedge clk);
    else
      #(phase);
    rst_n = 1'b1;
    release_cycle = cycles;
    release_time = $realtime;
  endtask

  function automatic bit done_since_release;
    return done === 1'b1 && done_time > release_time;
  endfunction

  task automatic wait_done(output int edges);
    while (!done_since_release() && cycles - release_cycle < DONE_LIMIT) begin
      @(posedge clk);
      #1;
    end
    edges = done_since_release() ? done_cycle - release_cycle : cycles - release_cycle;
  endtask

  task automatic wait_edge(input int edge_count);
    while (cycles < edge_count) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic check_search(input string label, input int expected);
    int edges;
    wait_done(edges);
    check(done_since_release() && edges == SEARCH_EDGES,
          $sformatf("%s: DONE %b on edge %0d after the release, expected on edge %0d",
                    label, done, edges, SEARCH_EDGES));
    check(done_since_release()
          && $ceil((done_time - release_time) / PERIOD) == SEARCH_EDGES,
          $sformatf("%s: DONE %0.0f ns after the release", label, done_time - release_time));
    check(trim === expected[5:0] && cal === 1'b0,
          $sformatf("%s: trim %0d with CAL %b, expected trim %0d", label, trim, cal, expected));
  endtask

  task automatic run_search(input real mismatch, input real phase, output int expected);
    assert_reset();
    set_mismatch(mismatch);
    expected_trim(expected);
    release_reset(phase);
    check_search($sformatf("mismatch %0.6f", mismatch), expected);
  endtask

  // CASE TABLES
  // Functions rather than array literals, which Icarus 12 cannot assign.
  localparam int OUTSIDE_CASES = 8;
  localparam int RESTART_CASES = 6;

  function automatic real outside_mismatch(input int index);
    case (index)
      0: return -0.50;
      1: return -0.30;
      2: return -0.25;
      3: return -0.21;
      4: return 0.34;
      5: return 0.40;
      6: return 0.50;
      default: return 0.80;
    endcase
  endfunction

  function automatic int restart_edge(input int index);
    case (index)
      0: return 4;
      1: return 1;
      2: return 2;
      3: return 7;
      4: return 13;
      default: return 10;
    endcase
  endfunction

  // RST_N low for three whole cycles, otherwise for 200 ns between two edges
  function automatic bit restart_long(input int index);
    return index == 2 || index == 4 || index == 5;
  endfunction

  int         expected, first_expected;
  real        boundary;
  logic [7:0] code;
  logic [11:0] held;

  initial begin
    // POWER-UP
    @(posedge clk);
    #1;
    check({t, b16, l} === 12'd0 && trim === 6'd32 && cal === 1'b1 && crst === 1'b1
          && cstb === 1'b0 && done === 1'b0,
          $sformatf("after the first edge in reset: %s trim %b cal %b crst %b cstb %b done %b",
                    lines_text({t, b16, l}), trim, cal, crst, cstb, done));
    repeat (2) @(posedge clk);

    // TRIM BOUNDARIES
    // Full scale in calibration equals the reference where
    // (1 + mismatch) (96 + trim) = 128. Just below that mismatch the search
    // must end on this trim, just above it on the one below.
    for (int value = 0; value < 64; value++) begin
      boundary = 128.0 / (96.0 + value) - 1.0;
      run_search(boundary - 1e-6, 500.0, expected);
      check(expected == value, $sformatf("reference sweep gave trim %0d below the boundary of trim %0d",
                                         expected, value));
      run_search(boundary + 1e-6, 500.0, expected);
      check(expected == (value > 0 ? value - 1 : 0),
            $sformatf("reference sweep gave trim %0d above the boundary of trim %0d", expected, value));
      run_search(boundary, 500.0, expected);
    end

    // MISMATCH SWEEP
    // The release phase walks from 100 to 900 ns after a rising edge.
    for (int step = 0; step <= 210; step++)
      run_search(-0.195 + 0.0025 * step, 100.0 + 100.0 * (step % 9), expected);

    // BEYOND THE TRIM RANGE
    for (int index = 0; index < OUTSIDE_CASES; index++) begin
      run_search(outside_mismatch(index), 500.0, expected);
      check(expected == (outside_mismatch(index) < 0.0 ? 63 : 0),
            $sformatf("reference sweep gave trim %0d at mismatch %0.3f", expected, outside_mismatch(index)));
    end

    // WRITE DURING THE SEARCH
    // Writes land on each edge of the search, edge 3 (first trial) to edge 14
    // (DONE), followed by a write to another ID. The lines are registered, so
    // a code reaches them on the edge after the one that drops CAL and raises
    // DONE, as any write reaches them one edge after the code register.
    for (int landing = 3; landing <= SEARCH_EDGES; landing++) begin
      code = 8'(23 * landing + 11);
      assert_reset();
      set_mismatch(0.05);
      expected_trim(expected);
      release_reset(500.0);
      repeat (landing - 1) @(negedge clk);
      write_bus(OWN_ID, code);
      write_bus(OWN_ID ^ 6'd1, ~code);
      check_search($sformatf("write on edge %0d", landing), expected);
      wait_edge(done_cycle + 1);
      check({t, b16, l} === decoded(code),
            $sformatf("write of %0d on edge %0d of the search: %s one edge after DONE, expected %s",
                      code, landing, lines_text({t, b16, l}), lines_text(decoded(code))));
      wait_edge(done_cycle + 4);
      check({t, b16, l} === decoded(code),
            $sformatf("write of %0d on edge %0d of the search: %s four edges after DONE", code, landing,
                      lines_text({t, b16, l})));
    end

    // OTHER ADDRESSES
    run_search(0.0, 500.0, expected);
    @(negedge clk);
    write_bus(OWN_ID, 8'hA5);
    @(posedge clk);
    #1;
    check({t, b16, l} === decoded(8'hA5),
          $sformatf("write of 165 to own ID: %s", lines_text({t, b16, l})));
    for (int address = 0; address < 64; address++)
      if (address != OWN_ID) begin
        @(negedge clk);
        write_bus(OWN_ID, 8'hA5);
        write_bus(address[5:0], 8'h5A);
        @(posedge clk);
        #1;
        check({t, b16, l} === decoded(8'hA5),
              $sformatf("write of 90 to ID %0d taken by ID %0d: %s", address, OWN_ID, lines_text({t, b16, l})));
      end
    @(negedge clk);
    write_bus(OWN_ID, 8'hA5);
    bus_a = OWN_ID;
    bus_d = 8'h3C;
    repeat (3) @(posedge clk);
    #1;
    check({t, b16, l} === decoded(8'hA5),
          $sformatf("own ID with BUS_WE low taken: %s", lines_text({t, b16, l})));

    // RESTART
    // RST_N falls after a given edge of a search at mismatch -0.10, and the
    // mismatch moves to +0.20 while it is low, so that only a fresh search can
    // end on the second trim. The first case pulses RST_N twice, four edges
    // after each release.
    for (int index = 0; index < RESTART_CASES; index++) begin
      assert_reset();
      set_mismatch(-0.10);
      expected_trim(first_expected);
      set_mismatch(0.20);
      expected_trim(expected);
      check(expected != first_expected, "restart: both mismatches give the same trim");
      set_mismatch(-0.10);
      release_reset(500.0);
      for (int pulse = 0; pulse < (index == 0 ? 2 : 1); pulse++) begin
        wait_edge(release_cycle + restart_edge(index));
        if (restart_long(index)) begin
          @(negedge clk);
          rst_n = 1'b0;
        end else begin
          #199 rst_n = 1'b0;
        end
        set_mismatch(0.20);
        #10;
        check(done === 1'b0 && cal === 1'b1 && crst === 1'b1 && trim === 6'd32
              && {t, b16, l} === 12'd0,
              $sformatf("restart on edge %0d: done %b cal %b crst %b trim %0d %s while RST_N is low",
                        restart_edge(index), done, cal, crst, trim, lines_text({t, b16, l})));
        if (restart_long(index)) begin
          repeat (3) @(posedge clk);
          @(negedge clk);
          rst_n = 1'b1;
        end else begin
          #190 rst_n = 1'b1;
        end
        release_cycle = cycles;
        release_time = $realtime;
      end
      check_search($sformatf("restart on edge %0d", restart_edge(index)), expected);
    end

    // RESTART AFTER DONE
    run_search(0.0, 500.0, first_expected);
    @(negedge clk);
    write_bus(OWN_ID, 8'hFF);
    assert_reset();
    set_mismatch(0.12);
    expected_trim(expected);
    release_reset(300.0);
    check_search("restart after DONE", expected);

    // DECODER
    run_search(0.0, 500.0, expected);
    held = {trim, cal, done};
    for (int value = 0; value < 256; value++) begin
      code = value[7:0];
      @(negedge clk);
      write_bus(OWN_ID, code);
      @(posedge clk);
      #1;
      check({t, b16, l} === decoded(code),
            $sformatf("code %0d: %s, expected %s", code, lines_text({t, b16, l}), lines_text(decoded(code))));
    end
    check({trim, cal, done} === held,
          $sformatf("writes moved the trim to %0d, CAL %b, DONE %b", trim, cal, done));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
