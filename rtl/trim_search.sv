// Binary search of the 6-bit full-scale trim against the comparator's reference sink.
`timescale 1ns / 1ps

module trim_search (
  input  logic       clk,
  input  logic       rst_n,       // released in step with clk
  input  logic       dac_larger,  // comparator output
  output logic [5:0] trim,
  output logic       cal,
  output logic       crst,
  output logic       cstb,
  output logic       done
);

  logic [2:0] position;  // trial bit
  logic       integrate;  // second cycle of a trial

  // TRIAL SEQUENCE
  // Reset leaves the first trial (t = 32) applied with CMP held at VCM, so the
  // first rising edge after release already starts its integration.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim      <= 6'b100000;
      position  <= 3'd5;
      integrate <= 1'b0;
      crst      <= 1'b1;
      cal       <= 1'b1;
      done      <= 1'b0;
    end else if (!done) begin
      if (!integrate) begin
        integrate <= 1'b1;
        crst      <= 1'b0;
      end else begin
        integrate <= 1'b0;
        if (dac_larger)
          trim[position] <= 1'b0;
        if (position == 3'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end else begin
          trim[position - 3'd1] <= 1'b1;
          position <= position - 3'd1;
          crst     <= 1'b1;
        end
      end
    end

  // STROBE
  // The latch fires on the falling edge halfway through the integrating cycle
  // and holds its decision until the falling edge after the next rising edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      cstb <= 1'b0;
    else
      cstb <= integrate;

endmodule
