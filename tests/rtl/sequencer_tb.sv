`timescale 1ps/1ps
module sequencer_tb;

`include "dll_ctrl_harness.svh"

  // window readings of a behavioural core
  localparam int IN_WINDOW = 0;
  localparam int QUARTER   = 1;
  localparam int HIGH      = 2;
  localparam int LOW       = 3;
  localparam int BOTH      = 4;

  localparam int CLOSED_LOOP = 0;
  localparam int CONSTANT    = 1;
  localparam int PATTERN     = 2;

  // settled reading of each band; vctrl reads lo for rise_clocks after the PFD is armed
  int result [4];
  int rise_clocks = 4;
  int armed_clocks = 0;
  int glitch_clock = -1;
  int flicker_period = 0;
  int forced = -1;
  int late_mode = CLOSED_LOOP;
  int lock_point = 100;
  bit late_value = 1'b0;
  int pattern_count = 0;
  int reading = LOW;

  always @(posedge clk_ctrl) begin
    #(5 * INPUT_PERIOD);
    if (preset) begin
      armed_clocks = 0;
      reading = LOW;
    end else if (pfd_en) begin
      armed_clocks++;
      reading = armed_clocks <= rise_clocks ? LOW : result[band];
      if (armed_clocks == glitch_clock) reading = HIGH;
      if (flicker_period > 0 && dut.state == STATE_CORE_LOCK && armed_clocks % flicker_period == 0)
        reading = LOW;
    end
    pattern_count++;
    case (late_mode)
      CLOSED_LOOP: late = dut.position >= lock_point;
      CONSTANT:    late = late_value;
      PATTERN:     late = (pattern_count / 4) % 2;
      default:     ;
    endcase
  end

  // a forced reading takes effect at once
  int shown;
  always @* begin
    shown      = forced >= 0 ? forced : reading;
    vc_hi      = shown == HIGH || shown == BOTH;
    vc_lo      = shown == LOW || shown == BOTH;
    vc_quarter = shown == QUARTER || shown == HIGH;
  end

  logic [7:0] value;
  int edges, count, kept_position, band_trail, start_position;
  logic [7:0] kept_cash;
  logic [2:0] kept_coin;
  logic [1:0] kept_band;

  task automatic begin_case(input string name, input int r0, input int r1, input int r2, input int r3);
    $display("case %s", name);
    result = '{r0, r1, r2, r3};
    rise_clocks = 4;
    glitch_clock = -1;
    flicker_period = 0;
    forced = -1;
    late_mode = CLOSED_LOOP;
    lock_point = 100;
    reset_dut();
  endtask

  // edges spent in the present state
  task automatic time_state(output int spent);
    logic [3:0] present;
    present = dut.state;
    spent = 0;
    while (dut.state == present && spent < 1000) begin
      @(posedge clk_ctrl);
      #10;
      spent++;
    end
  endtask

  // bands tried until the search leaves the band trials, as decimal digits in order
  task automatic follow_search(output int trail);
    logic [1:0] last;
    int guard;
    trail = 0;
    guard = 0;
    while (dut.state != STATE_PRESET && guard < 10) begin
      @(posedge clk_ctrl);
      #10;
      guard++;
    end
    while ((dut.state == STATE_PRESET || dut.state == STATE_SETTLE) && guard < 400) begin
      if (dut.state == STATE_PRESET) begin
        trail = trail * 10 + band;
        while (dut.state == STATE_PRESET) begin
          @(posedge clk_ctrl);
          #10;
          guard++;
        end
      end else begin
        @(posedge clk_ctrl);
        #10;
        guard++;
      end
    end
  endtask

  task automatic expect_status(input logic [7:0] expected, input logic [7:0] mask, input string where);
    read_register(ADDR_STATUS, value);
    if ((value & mask) !== (expected & mask))
      fail($sformatf("%s: STATUS %h, expected %h under mask %h", where, value, expected, mask));
  endtask

  task automatic reach_lock(input string where);
    wait_state(STATE_LOCKED, 600, edges);
    if (edges < 0) fail($sformatf("%s: no lock, state %s", where, state_name(dut.state)));
  endtask

  initial begin
    // cold start: band 0 kept, core lock, fast steps, single steps, lock
    begin_case("cold start", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    expect_state(STATE_PRESET, "after reset");
    if (preset !== 1'b1 || pfd_en !== 1'b0 || band !== 2'd0) fail("cold start: no preset in band 0");
    time_state(count);
    if (count != 2) fail($sformatf("preset lasted %0d clocks", count));
    expect_state(STATE_SETTLE, "after preset");
    if (preset !== 1'b0 || pfd_en !== 1'b1) fail("settle: preset or pfd_en");
    // the readings reach the sequencer one clock late, so both judgements wait one clock more
    time_state(count);
    if (count != 17) fail($sformatf("settle lasted %0d clocks", count));
    expect_state(STATE_CORE_LOCK, "after settle");
    time_state(count);
    if (count != 17) fail($sformatf("core lock took %0d clocks", count));
    expect_state(STATE_FAST_STEP, "after core lock");
    start_position = dut.position;
    count = 0;
    while (dut.state == STATE_FAST_STEP && count < 40) begin
      kept_coin = dut.coin;
      kept_position = dut.position;
      @(posedge clk_ctrl);
      #10;
      count++;
      if (dut.coin !== kept_coin) fail("fast step moved the coin");
      if ((dut.position - kept_position + 192) % 8 != 0 || dut.position == kept_position)
        fail($sformatf("fast step from %0d to %0d", kept_position, dut.position));
    end
    $display("fast_updates = %0d", count);
    expect_state(STATE_SINGLE_STEP, "after the reversal");
    // the reversal at 104 is seen one update late, after one more step back up from 96
    if (count != 15 || dut.position != 104) fail($sformatf("fast steps ended at %0d after %0d updates", dut.position, count));
    wait_state(STATE_LOCKED, 60, edges);
    $display("single_updates_to_lock = %0d", edges);
    if (edges < 16 || edges > 24) fail($sformatf("single steps to lock took %0d updates", edges));
    if (dut.position < 99 || dut.position > 101) fail($sformatf("locked at %0d", dut.position));
    expect_status(8'h69, 8'hff, "locked");

    // settled after 8 updates without a cash change, lock after 16, each flag one clock after the
    // update that completes its count
    begin_case("settled and lock counts", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    wait_state(STATE_SINGLE_STEP, 200, edges);
    count = 0;
    kept_cash = dut.cash;
    while (!lock && count < 40) begin
      @(posedge clk_ctrl);
      #10;
      if (dut.cash != kept_cash) begin
        count = 0;
        kept_cash = dut.cash;
      end else begin
        count++;
      end
      if (settled !== (count >= 9)) fail($sformatf("settled %b after %0d quiet updates", settled, count));
    end
    if (count != 17) fail($sformatf("lock after %0d quiet updates", count));

    // band search table
    begin_case("hi moves up, quarter moves up, inside keeps", HIGH, QUARTER, IN_WINDOW, IN_WINDOW);
    follow_search(band_trail);
    $display("bands_tried = %0d", band_trail);
    if (band_trail != 12) fail($sformatf("bands tried %0d, expected 0, 1, 2", band_trail));
    expect_state(STATE_CORE_LOCK, "search end");
    if (band !== 2'd2) fail("band 2 not kept");

    begin_case("early move on two hi readings", HIGH, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    time_state(count);
    time_state(count);
    $display("hi_trial_settle_clocks = %0d", count);
    if (count != rise_clocks + 3) fail($sformatf("hi trial settled %0d clocks", count));
    if (band !== 2'd1) fail("no move to band 1 on hi");

    begin_case("one hi reading does not move", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    glitch_clock = 7;
    time_state(count);
    time_state(count);
    if (count != 17 || dut.state != STATE_CORE_LOCK || band !== 2'd0) fail("a single hi reading moved the trial");

    begin_case("return to the previous band", QUARTER, LOW, IN_WINDOW, IN_WINDOW);
    follow_search(band_trail);
    $display("bands_tried = %0d", band_trail);
    if (band_trail != 10 || dut.state != STATE_CORE_LOCK || band !== 2'd0)
      fail($sformatf("return: bands %0d, state %s, band %0d", band_trail, state_name(dut.state), band));
    reach_lock("return");

    begin_case("return that does not settle", QUARTER, LOW, IN_WINDOW, IN_WINDOW);
    wait (band == 2'd1);
    result[0] = HIGH;
    follow_search(band_trail);
    if (dut.state != STATE_FAILED) fail($sformatf("failed return: state %s", state_name(dut.state)));
    expect_status(8'h74, 8'hf4, "failed return");

    begin_case("lo in band 0", LOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    follow_search(band_trail);
    if (band_trail != 0 || dut.state != STATE_FAILED) fail("lo in band 0 did not fail");
    expect_status(8'h74, 8'hff, "input faster than band 0");

    // a failed state holds its codes and leaves only by restart
    kept_position = dut.position;
    late_mode = PATTERN;
    repeat (20) @(posedge clk_ctrl);
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'd50);
    write_register(ADDR_MODE, 8'd1);
    write_register(ADDR_MODE, 8'd0);
    if (dut.state != STATE_FAILED || dut.position != kept_position) fail("failed state left or code moved");
    expect_status(8'h74, 8'hff, "failed holds");
    write_register(ADDR_MODE, 8'h04);
    expect_state(STATE_PRESET, "restart from failed");
    expect_status(8'h10, 8'hff, "restart clears cal_fail");
    result[0] = IN_WINDOW;
    late_mode = CLOSED_LOOP;
    reach_lock("after restart");
    result[0] = LOW;
    write_register(ADDR_MODE, 8'h04);
    follow_search(band_trail);
    expect_state(STATE_FAILED, "second failure");
    write_register(ADDR_MODE, 8'h06);
    expect_state(STATE_MANUAL, "restart into manual mode");
    write_register(ADDR_MODE, 8'h04);
    wait_state(STATE_FAILED, 40, edges);
    write_register(ADDR_MODE, 8'h05);
    expect_state(STATE_STANDBY, "restart into standby");
    if (pfd_en !== 1'b0) fail("standby after restart: pfd_en");

    begin_case("hi in every band", HIGH, HIGH, HIGH, HIGH);
    follow_search(band_trail);
    if (band_trail != 123 || dut.state != STATE_FAILED) fail($sformatf("slow input: bands %0d", band_trail));
    expect_status(8'h74, 8'hff, "input slower than band 3");

    begin_case("quarter in band 3 keeps it", HIGH, QUARTER, QUARTER, QUARTER);
    follow_search(band_trail);
    if (band_trail != 123 || dut.state != STATE_CORE_LOCK || band !== 2'd3) fail("band 3 with quarter not kept");

    begin_case("lo after a move on hi", HIGH, LOW, IN_WINDOW, IN_WINDOW);
    follow_search(band_trail);
    if (band_trail != 1 || dut.state != STATE_FAILED) fail("lo after a hi move did not fail");

    // watchdogs
    begin_case("band trial watchdog", BOTH, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    count = 0;
    while (dut.state != STATE_FAILED && count < 100) begin
      @(posedge clk_ctrl);
      #10;
      count++;
    end
    $display("band_trial_watchdog_clocks = %0d", count);
    if (count != 40) fail($sformatf("band trial watchdog after %0d clocks", count));
    expect_status(8'h74, 8'hff, "band trial watchdog");

    begin_case("judgement waits for a valid reading", BOTH, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    repeat (22) @(posedge clk_ctrl);
    #10;
    expect_state(STATE_SETTLE, "no reading yet");
    result[0] = IN_WINDOW;
    time_state(count);
    expect_state(STATE_CORE_LOCK, "late valid reading");
    if (count != 2 || band !== 2'd0) fail($sformatf("late judgement after %0d more clocks", count));

    begin_case("core lock watchdog", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    flicker_period = 10;
    wait_state(STATE_CORE_LOCK, 40, edges);
    time_state(count);
    $display("core_lock_watchdog_clocks = %0d", count);
    if (count != 64 || dut.state != STATE_FAILED) fail($sformatf("core lock watchdog after %0d clocks to %s", count, state_name(dut.state)));

    begin_case("fast step watchdog", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    late_mode = CONSTANT;
    late_value = 1'b0;
    wait_state(STATE_FAST_STEP, 60, edges);
    kept_position = dut.position;
    time_state(count);
    $display("fast_step_watchdog_updates = %0d", count);
    if (count != 32 || dut.state != STATE_FAILED) fail($sformatf("fast watchdog after %0d updates to %s", count, state_name(dut.state)));
    if (dut.position != (kept_position + 32 * 8) % 192) fail("fast steps did not all move by 8");

    begin_case("single step watchdog", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    write_register(ADDR_MODE, 8'd2);
    late_mode = PATTERN;
    repeat (8) @(posedge clk_ctrl);
    write_register(ADDR_MODE, 8'd0);
    time_state(count);
    $display("single_step_watchdog_updates = %0d", count);
    if (count != 256 || dut.state != STATE_FAILED) fail($sformatf("single watchdog after %0d updates to %s", count, state_name(dut.state)));

    // loss of lock on vctrl
    begin_case("loss of lock on vctrl", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before the excursion");
    repeat (4) @(posedge clk_ctrl);
    // the lock detector sees each reading one clock after it is sampled
    wait_setup_point();
    forced = HIGH;
    @(posedge clk_ctrl);
    #10;
    if (lock !== 1'b1) fail("lock flag dropped before the hi reading reached the lock detector");
    wait_setup_point();
    forced = -1;
    @(posedge clk_ctrl);
    #10;
    if (lock !== 1'b0) fail("lock flag kept with vctrl out of the window");
    @(posedge clk_ctrl);
    #10;
    if (dut.state != STATE_LOCKED) fail("one hi sample lost lock");
    if (lock !== 1'b1) fail("lock flag did not return");
    expect_status(8'h00, 8'h02, "no loss of lock on one sample");
    kept_position = dut.position;
    kept_band = band;
    wait_setup_point();
    forced = HIGH;
    repeat (2) @(posedge clk_ctrl);
    #10;
    wait_setup_point();
    forced = -1;
    @(posedge clk_ctrl);
    #10;
    expect_state(STATE_PRESET, "two hi samples");
    expect_status(8'h02, 8'h03, "loss of lock flagged");
    if (band !== kept_band) fail("band search did not restart from the kept band");
    kept_position = dut.position;
    wait_state(STATE_SINGLE_STEP, 60, edges);
    if (dut.position != kept_position) fail("code moved during the band search after loss of lock");
    reach_lock("after loss of lock on vctrl");
    expect_status(8'h02, 8'h02, "loss of lock is sticky");
    write_register(ADDR_MODE, 8'h04);
    expect_status(8'h00, 8'h02, "restart clears loss of lock");

    // loss of lock on the position
    begin_case("loss of lock on the position", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before the position excursion");
    repeat (20) @(posedge clk_ctrl);
    #10;
    kept_position = dut.position;
    late_mode = CONSTANT;
    late_value = 1'b0;
    time_state(count);
    $display("position_excursion_updates = %0d", count);
    expect_state(STATE_FAST_STEP, "position excursion");
    if (count < 13 || count > 14) fail($sformatf("position excursion after %0d updates", count));
    expect_status(8'h42, 8'hf2, "loss of lock on the position");
    late_mode = CLOSED_LOOP;
    reach_lock("after the position excursion");

    // vctrl out of the window during acquisition restarts the search and keeps the code
    begin_case("window lost in fast steps", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    wait_state(STATE_FAST_STEP, 60, edges);
    repeat (2) @(posedge clk_ctrl);
    wait_setup_point();
    forced = LOW;
    repeat (2) @(posedge clk_ctrl);
    #10;
    forced = -1;
    @(posedge clk_ctrl);
    #10;
    expect_state(STATE_PRESET, "window lost in fast steps");
    kept_position = dut.position;
    wait_state(STATE_CORE_LOCK, 60, edges);
    time_state(count);
    expect_state(STATE_SINGLE_STEP, "resume after window lost in fast steps");
    if (dut.position != kept_position) fail("code moved before single steps resumed");
    expect_status(8'h00, 8'h02, "no loss of lock flagged before lock");
    reach_lock("after window lost in fast steps");

    begin_case("window lost in single steps", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    wait_state(STATE_SINGLE_STEP, 100, edges);
    wait_setup_point();
    forced = HIGH;
    repeat (2) @(posedge clk_ctrl);
    #10;
    forced = -1;
    @(posedge clk_ctrl);
    #10;
    expect_state(STATE_PRESET, "window lost in single steps");
    reach_lock("after window lost in single steps");

    // standby and its exit
    begin_case("standby exit", HIGH, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before standby");
    kept_cash = dut.cash;
    kept_coin = dut.coin;
    kept_band = band;
    write_register(ADDR_MODE, 8'd1);
    expect_state(STATE_STANDBY, "standby");
    kept_position = dut.position;
    kept_cash = dut.cash;
    kept_coin = dut.coin;
    if (pfd_en !== 1'b0 || preset !== 1'b0 || lock !== 1'b0 || settled !== 1'b0) fail("standby outputs");
    late_mode = PATTERN;
    forced = HIGH;
    repeat (30) @(posedge clk_ctrl);
    #10;
    if (dut.position != kept_position || dut.cash != kept_cash || dut.coin != kept_coin || band !== kept_band)
      fail("standby did not hold code and band");
    late_mode = CLOSED_LOOP;
    forced = -1;
    write_register(ADDR_MODE, 8'd0);
    expect_state(STATE_PRESET, "standby exit");
    if (preset !== 1'b1 || band !== kept_band) fail("standby exit: no preset in the kept band");
    wait_state(STATE_CORE_LOCK, 30, edges);
    if (edges != 19) fail($sformatf("exit trial took %0d clocks", edges));
    time_state(count);
    expect_state(STATE_SINGLE_STEP, "standby exit resumes single steps");
    if (dut.position != kept_position) fail("code moved before single steps resumed");
    reach_lock("after standby");

    begin_case("standby exit outside the window", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before standby");
    write_register(ADDR_MODE, 8'd1);
    result[0] = HIGH;
    write_register(ADDR_MODE, 8'd0);
    follow_search(band_trail);
    $display("bands_tried = %0d", band_trail);
    if (band_trail != 1 || band !== 2'd1 || dut.state != STATE_CORE_LOCK)
      fail($sformatf("exit outside the window: bands %0d", band_trail));
    time_state(count);
    expect_state(STATE_SINGLE_STEP, "resume after the search from the kept band");

    begin_case("core lock watchdog after standby", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before standby");
    write_register(ADDR_MODE, 8'd1);
    flicker_period = 10;
    write_register(ADDR_MODE, 8'd0);
    wait_state(STATE_CORE_LOCK, 30, edges);
    time_state(count);
    if (count != 64 || dut.state != STATE_PRESET || band !== 2'd0)
      fail($sformatf("resume watchdog after %0d clocks to %s", count, state_name(dut.state)));
    flicker_period = 0;
    reach_lock("after the resume watchdog");

    begin_case("standby during the band search", HIGH, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    wait_state(STATE_SETTLE, 10, edges);
    write_register(ADDR_MODE, 8'd1);
    expect_state(STATE_STANDBY, "standby from settle");
    write_register(ADDR_MODE, 8'd2);
    expect_state(STATE_MANUAL, "manual from standby");
    write_register(ADDR_MODE, 8'd1);
    expect_state(STATE_STANDBY, "standby from manual");
    write_register(ADDR_MODE, 8'd0);
    reach_lock("after standby in the search");

    // manual load and the run write
    begin_case("manual load", IN_WINDOW, IN_WINDOW, IN_WINDOW, IN_WINDOW);
    reach_lock("before manual");
    write_register(ADDR_MODE, 8'd2);
    expect_state(STATE_MANUAL, "manual from lock");
    write_register(ADDR_CASH, 8'd140);
    write_register(ADDR_COIN_BAND, 8'h22);
    if (dut.cash != 140 || dut.coin != 3'b011 || band !== 2'd2) fail("manual load");
    if (pfd_en !== 1'b1 || preset !== 1'b0 || lock !== 1'b0) fail("manual outputs");
    late_mode = PATTERN;
    repeat (20) @(posedge clk_ctrl);
    #10;
    if (dut.position != 142) fail("manual mode moved the code");
    late_mode = CONSTANT;
    late_value = 1'b1;
    write_register(ADDR_MODE, 8'd0);
    expect_state(STATE_SINGLE_STEP, "run from manual");
    if (dut.position != 142) fail("the run write moved the code");
    @(posedge clk_ctrl);
    #10;
    if (dut.position != 141) fail("single steps did not start from the loaded code");
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_MODE, 8'd1);
    write_register(ADDR_MODE, 8'd0);
    expect_state(STATE_PRESET, "standby exit after manual");
    write_register(ADDR_MODE, 8'd2);
    expect_state(STATE_MANUAL, "manual from preset");

    if (errors == 0) $display("PASS sequencer");
    else             $display("FAIL sequencer: %0d errors", errors);
    $finish;
  end

endmodule
