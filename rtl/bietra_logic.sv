// Digital part of Bietra: reset synchroniser, bus latch, segment decoder and trim search.
`timescale 1ns / 1ps

module bietra_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] bus_a,
  input  logic [7:0] bus_d,
  input  logic       bus_we,
  input  logic [5:0] id,
  input  logic       cmpo,
  output logic [6:0] t,
  output logic       b16,
  output logic [3:0] l,
  output logic [5:0] trim,
  output logic       cal,
  output logic       crst,
  output logic       cstb,
  output logic       done
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [7:0] code;
  logic [6:0] segment;
  logic       binary16;
  logic [3:0] ladder;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // BUS AND SEARCH
  // A write during the search lands in the code register and reaches the
  // steering lines once CAL falls.
  bus_latch latch (
    .clk, .rst_n(reset_n), .bus_a, .bus_d, .bus_we, .id, .code
  );

  trim_search search (
    .clk, .rst_n(reset_n), .dac_larger(cmpo), .trim, .cal, .crst, .cstb, .done
  );

  thermometer_decoder decoder (
    .code, .dump_all(cal), .segment, .binary16, .ladder
  );

  // STEERING LINES
  // Registered so that a code change reaches every switch on one edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      t   <= 7'd0;
      b16 <= 1'b0;
      l   <= 4'd0;
    end else begin
      t   <= segment;
      b16 <= binary16;
      l   <= ladder;
    end

endmodule
