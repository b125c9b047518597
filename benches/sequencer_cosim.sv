`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first listed node as the top bit
module sequencer_cosim (
    input  logic [3:0]  inputs,
    output logic [23:0] outputs
);

  logic p1, p2, plate, fb, chop, strobe, rst_int, valid;
  logic [15:0] count;

  sequencer dut (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .comp(inputs[1]),
      .chop_en(inputs[0]),
      .p1, .p2, .plate, .fb, .chop, .strobe, .rst_int, .count, .valid
  );

  assign outputs = {p1, p2, plate, fb, chop, strobe, rst_int, valid, count};

endmodule
