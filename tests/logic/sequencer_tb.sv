`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 1041.667;
  localparam int FRAMES = 40;

  logic clk = 1'b0;
  logic rst_n;
  logic comp = 1'b0;
  logic chop_en = 1'b1;
  logic p1, p2, plate, fb, chop, strobe, rst_int, valid;
  logic [15:0] count;

  int failures = 0;
  int unknown_outputs = 0;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  function automatic bit outputs_known();
    // reduction xor, because $isunknown misreports known vectors in this Icarus
    return (^{p1, p2, plate, fb, chop, strobe, rst_int, valid, count}) !== 1'bx;
  endfunction

  task automatic check_known(input string where);
    if (!outputs_known()) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns (%s): p1=%b p2=%b plate=%b fb=%b chop=%b strobe=%b rst_int=%b valid=%b count=%h",
               $time, where, p1, p2, plate, fb, chop, strobe, rst_int, valid, count);
    end
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    if ({p1, p2, plate, fb, strobe, valid} !== 6'b0 || rst_int !== 1'b1 || count !== 16'd0)
      fail($sformatf("%s: outputs not in the reset state", where));
  endtask

  // reference timing table, one row a clock of the frame
  function automatic logic [3:0] table_row(input int clock);
    // {p2, p1, plate, strobe}
    case (clock)
      0, 1:             return 4'b0000;
      2:                return 4'b1000;
      3, 4, 5, 6, 7:    return 4'b1010;
      8:                return 4'b0010;
      9:                return 4'b0110;
      10, 11, 12, 13, 14: return 4'b0100;
      15:               return 4'b0001;
      default:          return 4'bxxxx;
    endcase
  endfunction

  // comparator stand-in: a fixed pseudo-random decision each frame
  logic [7:0] lfsr = 8'hA5;
  int expected_count = 0;
  logic expected_fb = 1'b0;
  logic last_chop;
  int chop_edges = 0;

  // one converting run: reset, two reset frames, then FRAMES frames checked clock by clock
  task automatic run_frames(input int frames, input bit chopping);
    logic [3:0] row;
    logic [3:0] seen;

    chop_en = chopping;
    expected_count = 0;
    expected_fb = 1'b0;

    // reset frames: transfers held open, integrator reset asserted
    repeat (31) begin
      @(negedge clk);
      check_known("reset frames");
      if (p1 || p2 || plate || strobe) fail("switch or plate active during the integrator reset");
      if (!rst_int) fail("rst_int released early");
    end

    last_chop = chop;
    for (int frame = 0; frame < frames; frame++) begin
      for (int clock = 0; clock < 16; clock++) begin
        @(negedge clk);
        check_known("converting");
        row = table_row(clock);
        seen = {p2, p1, plate, strobe};
        if (seen !== row)
          fail($sformatf("frame %0d clock %0d: {p2,p1,plate,strobe}=%b, table %b", frame, clock, seen, row));
        if (rst_int) fail("rst_int asserted while converting");
        if (p1 && p2) fail("p1 and p2 overlap");

        // decision taken at clock 0 from the strobe of clock 15
        if (clock == 0) begin
          if (frame > 0) begin
            if (!valid) fail("valid missing at a decision");
            if (fb !== expected_fb) fail($sformatf("frame %0d: fb=%b, decision %b", frame, fb, expected_fb));
          end else begin
            if (valid) fail("valid asserted before the first decision");
            if (fb !== 1'b0) fail("fb not cleared in the first frame");
          end
          if (count !== 16'(expected_count))
            fail($sformatf("frame %0d: count=%0d, ones seen %0d", frame, count, expected_count));
        end else if (valid) begin
          fail("valid outside clock 0");
        end

        // chop swaps only in clock 0, a whole clock clear of either transfer
        if (chop !== last_chop) begin
          chop_edges++;
          if (clock != 0) fail($sformatf("chop moved in clock %0d", clock));
        end
        last_chop = chop;

        // comparator answer for this frame's strobe
        if (clock == 15) begin
          lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
          comp = lfsr[0];
          expected_fb = comp;
          expected_count += comp;
        end
      end
    end
  endtask

  // the chop swap keeps a whole clock clear of both transfers, the plates move only
  // while the sense node is connected, and a transfer stays closed four clocks after
  logic chop_was = 1'b0, plate_was = 1'b0, transfer_was = 1'b0;
  logic swap_pending = 1'b0;
  logic transfer;
  int connected_for = 0;
  int since_plate = 0;
  always @(negedge clk) begin
    transfer = p1 || p2;
    if (rst_n && !rst_int) begin
      if (swap_pending && transfer) fail("transfer closed in the clock after a chop swap");
      if (chop !== chop_was && (transfer || transfer_was)) fail("chop swap next to a transfer");
      if (plate !== plate_was && !transfer) fail("plate moved with the sense node floating");
      else if (plate !== plate_was && connected_for < 1) fail("plate moved in the clock the transfer closed");
      if (transfer_was && !transfer && since_plate < 4)
        fail($sformatf("transfer opened %0d clocks after the plates moved", since_plate));
    end
    swap_pending = chop !== chop_was;
    since_plate = plate !== plate_was ? 0 : since_plate + 1;
    connected_for = transfer ? connected_for + 1 : 0;
    chop_was = chop;
    plate_was = plate;
    transfer_was = transfer;
  end

  initial begin
    // power-up: outputs must be known and in the reset state while rst_n is low
    #1 rst_n = 1'b0;
    #(PERIOD / 4);
    check_reset_state("power-up reset");
    repeat (5) @(negedge clk) check_reset_state("reset held");

    @(negedge clk) rst_n = 1'b1;
    run_frames(FRAMES, 1'b1);
    if (chop_edges < FRAMES - 2) fail($sformatf("chop toggled %0d times in %0d frames", chop_edges, FRAMES));

    // reset in mid-frame: asynchronous, back to the reset state at once
    #(PERIOD * 5.3);
    rst_n = 1'b0;
    #1;
    check_reset_state("asynchronous reset");
    repeat (3) @(negedge clk) check_reset_state("reset held again");

    // unchopped reference mode
    chop_edges = 0;
    @(negedge clk) rst_n = 1'b1;
    run_frames(8, 1'b0);
    if (chop_edges != 0) fail("chop moved with chop_en low");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 16 * (FRAMES + 30));
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
