`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_FRAMES = 2,
    parameter int COUNT_BITS = 16,
    parameter int OVERLOAD_RUN = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  comp,
    input  logic                  chop_en,
    input  logic [6:0]            trim,
    output logic                  p1,
    output logic                  p2,
    output logic                  plate,
    output logic                  fb,
    output logic                  chop,
    output logic                  strobe,
    output logic                  rst_int,
    output logic [COUNT_BITS-1:0] count,
    output logic                  valid,
    output logic [2:0]            dither,
    output logic                  overload
);

  localparam int RUN_BITS = $clog2(OVERLOAD_RUN + 1);

  // clock within the frame, and frames left in the integrator reset
  logic [3:0] phase;
  logic [1:0] reset_left;
  logic       decided;

  // equal decisions in a row, and the trim code through its synchroniser
  logic [RUN_BITS-1:0] run;
  logic [6:0]          trim_meta, trim_sync, trim_last;
  logic                trim_armed;

  logic [22:0] lfsr;

  wire [3:0] next_phase = phase + 4'd1;
  wire       boundary = next_phase == 4'd0;

  // a code that moves while converting restarts the reset at the next boundary, and the
  // decision of the frame that mixed both codes is dropped
  wire trim_restart = !rst_int && (trim_armed || trim_sync != trim_last);
  wire keep = decided && !trim_restart;

  // fb still holds the previous decision whenever a run is under way
  wire [RUN_BITS-1:0] next_run = run != '0 && comp == fb ? run + 1'b1 : RUN_BITS'(1);
  wire overrun = keep && next_run == RUN_BITS'(OVERLOAD_RUN);
  wire restart = trim_restart || overrun;

  // x^23 + x^18 + 1, three steps at once
  wire [22:0] lfsr_next = {lfsr[19:0], lfsr[22:20] ^ lfsr[17:15]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= 4'd0;
      reset_left <= 2'(RESET_FRAMES);
      decided    <= 1'b0;
      run        <= '0;
      trim_meta  <= '0;
      trim_sync  <= '0;
      trim_last  <= '0;
      trim_armed <= 1'b0;
      lfsr       <= 23'h5A5A5A;
      p1         <= 1'b0;
      p2         <= 1'b0;
      plate      <= 1'b0;
      fb         <= 1'b0;
      chop       <= 1'b0;
      strobe     <= 1'b0;
      rst_int    <= 1'b1;
      count      <= '0;
      valid      <= 1'b0;
      dither     <= 3'd0;
      overload   <= 1'b0;
    end else begin
      phase <= next_phase;
      valid <= 1'b0;

      // trim code synchroniser and change detect
      trim_meta  <= trim;
      trim_sync  <= trim_meta;
      trim_last  <= trim_sync;
      trim_armed <= trim_restart && !boundary;

      // frame boundary: chop swap, decision into fb, start or end of reset
      if (boundary) begin
        if (chop_en && !rst_int) chop <= !chop;
        if (keep) begin
          fb    <= comp;
          count <= count + COUNT_BITS'(comp);
          valid <= 1'b1;
        end else begin
          fb <= 1'b0;
        end
        decided <= 1'b0;

        run <= keep && !overrun ? next_run : '0;
        if (overrun) overload <= 1'b1;

        if (restart) reset_left <= 2'(RESET_FRAMES);
        else if (rst_int) reset_left <= reset_left - 2'd1;
        rst_int <= restart || reset_left > 2'd1;
      end

      // transfers keep a whole clock clear of the chop swap on both sides
      p2    <= !rst_int && next_phase >= 4'd2 && next_phase <= 4'd7;
      p1    <= !rst_int && next_phase >= 4'd9 && next_phase <= 4'd14;
      plate <= !rst_int && next_phase >= 4'd3 && next_phase <= 4'd9;

      // dither moves with the plates, so it holds through every reset frame
      if (!rst_int && next_phase == 4'd3) begin
        lfsr   <= lfsr_next;
        dither <= lfsr_next[2:0];
      end

      // strobe after both transfers have settled, never during reset
      strobe <= !rst_int && next_phase == 4'd15;
      if (!rst_int && next_phase == 4'd15) decided <= 1'b1;
    end
  end

endmodule
