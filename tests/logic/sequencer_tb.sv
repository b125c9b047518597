`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 1041.667;
  localparam int FRAMES = 300;
  localparam int RESET_FRAMES = 2;
  localparam int OVERLOAD_RUN = 8;

  logic clk = 1'b0;
  logic rst_n;
  logic comp = 1'b0;
  logic chop_en = 1'b1;
  logic [6:0] trim = 7'd0;
  logic p1, p2, plate, fb, chop, strobe, rst_int, valid, overload;
  logic [15:0] count;
  logic [2:0] dither;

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
    return (^{p1, p2, plate, fb, chop, strobe, rst_int, valid, count, dither, overload}) !== 1'bx;
  endfunction

  task automatic check_known(input string where);
    if (!outputs_known()) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns (%s): p1=%b p2=%b plate=%b fb=%b chop=%b strobe=%b rst_int=%b valid=%b count=%h dither=%b overload=%b",
               $time, where, p1, p2, plate, fb, chop, strobe, rst_int, valid, count, dither, overload);
    end
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    if ({p1, p2, plate, fb, strobe, valid, overload} !== 7'b0 || rst_int !== 1'b1 || count !== 16'd0
        || dither !== 3'd0)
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

  // comparator stand-in: a fixed pseudo-random decision each frame, with runs kept short of
  // the overload length so that these frames see no restart
  logic [7:0] lfsr = 8'hA5;
  int expected_count = 0;
  int equal_run = 0;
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
          equal_run = frame > 0 && comp == expected_fb ? equal_run + 1 : 1;
          if (equal_run == OVERLOAD_RUN) begin
            comp = !comp;
            equal_run = 1;
          end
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

  // clock within the frame, counted from the release of rst_n
  logic [3:0] frame_clock;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) frame_clock <= 4'd0;
    else frame_clock <= frame_clock + 4'd1;

  task automatic wait_clock(input int clock);
    do @(negedge clk); while (frame_clock != 4'(clock));
  endtask

  // comparator answer at the strobe, then clock 0 of the next frame
  task automatic decide(input logic decision);
    wait_clock(15);
    comp = decision;
    wait_clock(0);
    check_known("decision");
  endtask

  task automatic expect_decision(input logic decision, input string where);
    expected_count += decision;
    if (valid !== 1'b1) fail($sformatf("%s: valid missing", where));
    if (fb !== decision) fail($sformatf("%s: fb=%b, decision %b", where, fb, decision));
    if (count !== 16'(expected_count))
      fail($sformatf("%s: count=%0d, ones given %0d", where, count, expected_count));
  endtask

  task automatic expect_converting(input string where);
    if (rst_int !== 1'b0) fail($sformatf("%s: integrator reset restarted", where));
  endtask

  // decisions given out and converting on, none of them the eighth of a run
  task automatic decide_on(input int frames, input logic decision, input string where);
    repeat (frames) begin
      decide(decision);
      expect_decision(decision, where);
      expect_converting(where);
    end
  endtask

  // the reset frames from clock 0 of the first, with an optional trim write at clock write_at
  task automatic check_reset_frames(input string where, input logic first_fb,
                                    input int write_at = -1, input logic [6:0] code = 7'd0);
    logic chop_held;
    chop_held = chop;
    for (int clock = 0; clock < 16 * RESET_FRAMES; clock++) begin
      if (clock > 0) @(negedge clk);
      if (clock == write_at) trim = code;
      check_known(where);
      if (rst_int !== 1'b1) fail($sformatf("%s: rst_int low in reset clock %0d", where, clock));
      if (p1 || p2 || plate || strobe) fail($sformatf("%s: switch, plate or strobe active", where));
      if (chop !== chop_held) fail($sformatf("%s: chop moved", where));
      if (clock > 0 && valid) fail($sformatf("%s: valid in reset clock %0d", where, clock));
      if (fb !== (clock < 16 ? first_fb : 1'b0)) fail($sformatf("%s: fb=%b in reset clock %0d", where, fb, clock));
    end
    @(negedge clk);
    check_known(where);
    if (rst_int !== 1'b0) fail($sformatf("%s: reset longer than %0d frames", where, RESET_FRAMES));
    if (valid || fb) fail($sformatf("%s: decision at the end of the reset", where));
    if (count !== 16'(expected_count)) fail($sformatf("%s: count moved in reset", where));
  endtask

  // asynchronous assertion in mid-frame, release at a falling clock edge, and trim codes
  // written while rst_n is low and in the second reset frame
  task automatic pulse_reset(input string where, input logic [6:0] code_low = 7'd0,
                             input logic [6:0] code_released = 7'd0);
    @(negedge clk);
    #(PERIOD * 0.3) rst_n = 1'b0;
    #1 check_reset_state(where);
    trim = code_low;
    repeat (3) @(negedge clk) check_reset_state(where);
    rst_n = 1'b1;
    expected_count = 0;
    check_reset_frames(where, 1'b0, 20, code_released);
  endtask

  // a run of OVERLOAD_RUN equal decisions restarts the reset, one shorter does not
  task automatic check_overload(input logic level);
    string where;
    where = $sformatf("run of %b", level);
    pulse_reset(where);

    decide_on(OVERLOAD_RUN - 1, level, {where, ", seven"});
    decide_on(1, !level, {where, ", broken"});
    decide_on(OVERLOAD_RUN - 1, level, {where, ", seven again"});
    if (overload !== 1'b0) fail({where, ": overload before the eighth decision"});

    decide(level);
    expect_decision(level, {where, ", eighth"});
    if (rst_int !== 1'b1) fail({where, ": eighth decision did not restart the reset"});
    if (overload !== 1'b1) fail({where, ": overload not set"});
    comp = level;
    check_reset_frames({where, ", restart"}, level);

    // the run starts afresh, and overload holds until rst_n
    decide_on(OVERLOAD_RUN - 1, level, {where, ", after the restart"});
    for (int frame = 0; frame < 8; frame++) decide_on(1, level ^ (frame % 2 == 0), {where, ", alternating"});
    if (overload !== 1'b1) fail({where, ": overload cleared without rst_n"});
  endtask

  // a trim change while converting drops its frame's decision and restarts the reset
  task automatic expect_dropped(input string where);
    wait_clock(15);
    comp = 1'b1;
    wait_clock(0);
    check_known(where);
    if (valid !== 1'b0 || fb !== 1'b0) fail({where, ": decision of the changed frame given out"});
    if (count !== 16'(expected_count)) fail({where, ": decision of the changed frame counted"});
    if (rst_int !== 1'b1) fail({where, ": no restart"});
  endtask

  task automatic check_trim_change(input int write_at, input logic [6:0] code, input string where);
    wait_clock(write_at);
    trim = code;
    expect_dropped(where);
  endtask

  // trim codes written in reset start nothing, written while converting they restart the reset
  task automatic check_trim();
    pulse_reset("trim written in reset", 7'h5D, 7'h15);
    if (overload !== 1'b0) fail("overload set by rst_n release");
    decide_on(4, 1'b1, "after a trim write in reset");

    check_trim_change(6, 7'h6A, "trim change in clock 6");
    check_reset_frames("trim restart, code written again", 1'b0, 9, 7'h2B);
    decide_on(2, 1'b0, "after the trim restart");
    if (overload !== 1'b0) fail("overload set by a trim restart");

    // the restart clears the run
    decide_on(4, 1'b0, "run before a trim change");
    check_trim_change(13, 7'h2C, "trim change in clock 13");
    check_reset_frames("trim restart from clock 13", 1'b0);
    decide_on(OVERLOAD_RUN - 1, 1'b0, "run after a trim restart");
    if (overload !== 1'b0) fail("overload set after a trim restart");

    // a code written in clock 14 leaves the synchroniser in the next frame, which is dropped
    wait_clock(14);
    trim = 7'h11;
    decide_on(1, 1'b1, "trim written in clock 14");
    expect_dropped("frame after a trim write in clock 14");
    check_reset_frames("trim restart from clock 14", 1'b0);
  endtask

  // dither reference: the LFSR stepped one bit at a time, three times at each rising plate
  logic [2:0] first_dither[5] = '{3'd1, 3'd0, 3'd4, 3'd2, 3'd1};
  logic [22:0] dither_lfsr = 23'h5A5A5A;
  logic [2:0] dither_was = 3'd0;
  logic plate_before = 1'b0;
  int dither_frames = 0;
  int dither_held = 0;
  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      dither_lfsr = 23'h5A5A5A;
      if (rst_n === 1'b0 && dither !== 3'd0) fail("dither not cleared by rst_n");
    end else if (plate && !plate_before) begin
      repeat (3) dither_lfsr = {dither_lfsr[21:0], dither_lfsr[22] ^ dither_lfsr[17]};
      if (dither !== dither_lfsr[2:0])
        fail($sformatf("dither=%0d at the plate edge, reference %0d", dither, dither_lfsr[2:0]));
      if (dither_frames < 5 && dither !== first_dither[dither_frames])
        fail($sformatf("dither=%0d in converting frame %0d, expected %0d", dither, dither_frames,
                       first_dither[dither_frames]));
      dither_frames++;
    end else begin
      if (dither !== dither_was) fail("dither moved away from a rising plate");
      if (rst_int && dither !== 3'd0) dither_held++;
    end
    dither_was = dither;
    plate_before = plate;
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

    chop_en = 1'b1;
    check_overload(1'b1);
    check_overload(1'b0);
    check_trim();
    if (dither_frames < FRAMES) fail($sformatf("dither checked in %0d frames only", dither_frames));
    if (dither_held < 16 * RESET_FRAMES) fail("dither never held through a restart");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 16 * (FRAMES + 200));
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
