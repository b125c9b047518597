`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_FRAMES = 2,
    parameter int COUNT_BITS = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  comp,
    input  logic                  chop_en,
    output logic                  p1,
    output logic                  p2,
    output logic                  plate,
    output logic                  fb,
    output logic                  chop,
    output logic                  strobe,
    output logic                  rst_int,
    output logic [COUNT_BITS-1:0] count,
    output logic                  valid
);

  // clock within the frame, and frames left in the integrator reset
  logic [3:0] phase;
  logic [1:0] reset_left;
  logic       decided;

  wire [3:0] next_phase = phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= 4'd0;
      reset_left <= 2'(RESET_FRAMES);
      decided    <= 1'b0;
      p1         <= 1'b0;
      p2         <= 1'b0;
      plate      <= 1'b0;
      fb         <= 1'b0;
      chop       <= 1'b0;
      strobe     <= 1'b0;
      rst_int    <= 1'b1;
      count      <= '0;
      valid      <= 1'b0;
    end else begin
      phase <= next_phase;
      valid <= 1'b0;

      // frame boundary: chop swap, decision into fb, end of reset
      if (next_phase == 4'd0) begin
        if (rst_int) reset_left <= reset_left - 2'd1;
        rst_int <= reset_left > 2'd1;
        if (chop_en && !rst_int) chop <= !chop;
        if (decided) begin
          fb    <= comp;
          count <= count + COUNT_BITS'(comp);
          valid <= 1'b1;
        end else begin
          fb <= 1'b0;
        end
        decided <= 1'b0;
      end

      // transfers keep a whole clock clear of the chop swap on both sides
      p2    <= !rst_int && next_phase >= 4'd2 && next_phase <= 4'd7;
      p1    <= !rst_int && next_phase >= 4'd9 && next_phase <= 4'd14;
      plate <= !rst_int && next_phase >= 4'd3 && next_phase <= 4'd9;

      // strobe after both transfers have settled, never during reset
      strobe <= !rst_int && next_phase == 4'd15;
      if (!rst_int && next_phase == 4'd15) decided <= 1'b1;
    end
  end

endmodule
