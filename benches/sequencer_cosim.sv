`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first listed node as the top bit
module sequencer_cosim (
    input  logic [10:0] inputs,
    output logic [27:0] outputs
);

  logic p1, p2, plate, fb, chop, strobe, rst_int, valid, overload;
  logic [2:0] dither;
  logic [15:0] count;

  sequencer dut (
      .clk(inputs[10]),
      .rst_n(inputs[9]),
      .comp(inputs[8]),
      .chop_en(inputs[7]),
      .trim(inputs[6:0]),
      .p1, .p2, .plate, .fb, .chop, .strobe, .rst_int, .count, .valid, .dither, .overload
  );

  assign outputs = {p1, p2, plate, fb, chop, strobe, rst_int, valid, dither, overload, count};

endmodule
