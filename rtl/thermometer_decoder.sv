// Decoder from the 8-bit code to seven thermometer segments, the 16-LSB branch and the ladder bits.
`timescale 1ns / 1ps

module thermometer_decoder (
  input  logic [7:0] code,
  input  logic       dump_all,  // every branch to the dump bus
  output logic [6:0] segment,
  output logic       binary16,
  output logic [3:0] ladder
);

  wire [2:0] segments_on = code[7:5];

  for (genvar k = 0; k < 7; k++) begin : thermometer
    assign segment[k] = !dump_all && segments_on > k;
  end

  assign binary16 = !dump_all && code[4];
  assign ladder   = dump_all ? 4'd0 : code[3:0];

endmodule
