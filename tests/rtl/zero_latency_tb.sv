`timescale 1ps/1ps
module zero_latency_tb;

`include "dll_ctrl_harness.svh"

  int position_before, position_after, weight, even_phase, odd_phase;
  logic [15:0] therm_before;
  int update_latency, therm_edges, low, high, cash_changes, first_settled, first_lock;
  logic [7:0] cash_start;

  // one update against the zero-latency expectation
  task automatic checked_update(input logic decision);
    wait_setup_point();
    late = decision;
    position_before = dut.position;
    therm_before = therm;
    @(posedge clk_ctrl);
    #10;
    position_after = (position_before + (decision ? 191 : 1)) % 192;
    reference(position_after, weight, even_phase, odd_phase);
    if (dut.position != position_after)
      fail($sformatf("position %0d after %0d with late %0d", dut.position, position_before, decision));
    if (weight != 0 && sel_odd !== 6'(1 << ((odd_phase - 1) / 2)))
      fail($sformatf("position %0d: odd select %b at the clk_ctrl edge", position_after, sel_odd));
    if (weight != 16 && sel_even !== 6'(1 << (even_phase / 2)))
      fail($sformatf("position %0d: even select %b at the clk_ctrl edge", position_after, sel_even));
    if (therm !== therm_before) fail("thermometer moved at the clk_ctrl edge");
    @(posedge clk_therm);
    #10;
    if (therm !== thermometer(weight))
      fail($sformatf("position %0d: thermometer %b at the next clk_therm edge", position_after, therm));
  endtask

  // the single-step watchdog ends a run without lock after 256 updates, so long random runs
  // are split and reloaded through manual mode
  task automatic reload_code();
    logic [7:0] kept_cash;
    logic [7:0] kept_coin;
    kept_cash = dut.cash;
    kept_coin = 8'($countones(dut.coin));
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, kept_cash);
    write_register(ADDR_COIN_BAND, kept_coin);
    write_register(ADDR_MODE, 8'd0);
  endtask

  initial begin
    reset_dut();

    // start from position 100 in an odd interval
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'd99);
    write_register(ADDR_COIN_BAND, 8'd1);
    write_register(ADDR_MODE, 8'd0);

    repeat (6) checked_update(1'b0);

    // latency of a reversal, counted in clk_ctrl edges and then clk_therm edges
    wait_setup_point();
    late = 1'b1;
    position_before = dut.position;
    therm_before = therm;
    update_latency = 0;
    forever begin
      @(posedge clk_ctrl);
      #10;
      if (dut.position != position_before + 1) break;
      update_latency++;
      if (update_latency > 4) break;
    end
    therm_edges = 0;
    forever begin
      @(posedge clk_therm);
      #10;
      therm_edges++;
      if (therm != therm_before || therm_edges > 4) break;
    end
    $display("update_latency = %0d", update_latency);
    $display("therm_edges_after_update = %0d", therm_edges);
    if (update_latency != 0) fail("late acted after an extra update");
    reference(position_before - 1, weight, even_phase, odd_phase);
    if (therm_edges != 1 || therm !== thermometer(weight))
      fail("thermometer did not follow at the first clk_therm edge");

    repeat (6) checked_update(1'b1);
    for (int n = 0; n < 400; n++) begin
      if (n % 100 == 0) reload_code();
      checked_update($urandom % 2);
      if (dut.state != STATE_SINGLE_STEP && dut.state != STATE_LOCKED)
        fail($sformatf("random run left single steps for %s", state_name(dut.state)));
    end
    if (errors == 0) $display("PASS zero latency: selects at the clk_ctrl edge, thermometer at the next clk_therm edge");

    // alternating late at a fixed point: one-step dither inside the coin
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'd126);
    write_register(ADDR_COIN_BAND, 8'd1);
    write_register(ADDR_MODE, 8'd0);
    cash_start = dut.cash;
    low = 191;
    high = 0;
    cash_changes = 0;
    first_settled = -1;
    first_lock = -1;
    for (int n = 1; n <= 10000; n++) begin
      update(n % 2 == 0);
      if (dut.position < low) low = dut.position;
      if (dut.position > high) high = dut.position;
      if (dut.cash != cash_start) cash_changes++;
      if (settled && first_settled < 0) first_settled = n;
      if (lock && first_lock < 0) first_lock = n;
    end
    $display("alternating_position_range = %0d", high - low);
    $display("alternating_cash_changes = %0d", cash_changes);
    $display("first_settled_update = %0d", first_settled);
    $display("first_lock_update = %0d", first_lock);
    if (high - low != 1 || cash_changes != 0) fail("alternating late is not a one-step dither with the cash held");
    // each flag rises one clock after the update that completes its count
    if (first_settled != 9 || first_lock != 17) fail("settled or lock not one clock after 8 and 16 updates");

    // closed loop with the decision flipping between 127 and 128, from 126 (1.5 steps away)
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'd126);
    write_register(ADDR_COIN_BAND, 8'd0);
    write_register(ADDR_MODE, 8'd0);
    cash_start = dut.cash;
    low = 191;
    high = 0;
    cash_changes = 0;
    for (int n = 1; n <= 10000; n++) begin
      update(dut.position >= 128);
      if (n > 2 && dut.position < low) low = dut.position;
      if (n > 2 && dut.position > high) high = dut.position;
      if (dut.cash != cash_start) cash_changes++;
    end
    $display("closed_loop_positions = %0d..%0d", low, high);
    $display("closed_loop_cash_changes = %0d", cash_changes);
    if (low != 127 || high != 128 || cash_changes != 0) fail("closed loop does not dither one step at the carry");
    if (!lock || !settled) fail("no lock in the closed loop");

    // lock needs vctrl inside the window, read one clock after its sample
    vc_hi = 1'b1;
    update(dut.position >= 128);
    vc_hi = 1'b0;
    update(dut.position >= 128);
    if (lock || !settled) fail("lock held with vctrl at the slow limit");
    update(dut.position >= 128);
    if (!lock) fail("lock did not return with vctrl in the window");

    if (errors == 0) $display("PASS zero_latency");
    else             $display("FAIL zero_latency: %0d errors", errors);
    $finish;
  end

endmodule
