// Code register that takes a write from the shared bus when it carries this instance's address.
`timescale 1ns / 1ps

module bus_latch (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] bus_a,
  input  logic [7:0] bus_d,
  input  logic       bus_we,
  input  logic [5:0] id,
  output logic [7:0] code
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= 8'd0;
    else if (bus_we && bus_a == id)
      code <= bus_d;

endmodule
