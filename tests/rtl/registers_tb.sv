`timescale 1ps/1ps
module registers_tb;

`include "dll_ctrl_harness.svh"

  logic [7:0] value;
  logic [5:0] even_kept, odd_kept;
  logic [15:0] therm_kept;
  int weight, even_phase, odd_phase, position_kept, exit_edges;

  task automatic expect_register(input logic [2:0] address, input logic [7:0] expected, input string what);
    read_register(address, value);
    if (value !== expected) fail($sformatf("%s: register %0d reads %h, expected %h", what, address, value, expected));
  endtask

  initial begin
    reset_dut();

    // run mode after reset starts the band search with a preset in band 0
    expect_register(ADDR_MODE, 8'h00, "reset mode");
    expect_register(ADDR_STATUS, 8'h10, "preset state");
    expect_register(ADDR_COIN_BAND, 8'h00, "reset coin and band");
    if (preset !== 1'b1 || pfd_en !== 1'b0) fail("band preset: preset or pfd_en");

    // manual load and readback
    write_register(ADDR_MODE, 8'd2);
    expect_register(ADDR_STATUS, 8'h90, "manual state");
    if (preset !== 1'b0 || pfd_en !== 1'b1) fail("manual mode: preset or pfd_en");
    write_register(ADDR_CASH, 8'd150);
    write_register(ADDR_COIN_BAND, 8'h32);
    expect_register(ADDR_CASH, 8'd150, "manual cash");
    expect_register(ADDR_COIN_BAND, 8'h32, "manual coin and band");
    expect_register(ADDR_POSITION, 8'd152, "manual position");
    if (band !== 2'd3) fail("band output does not follow COIN_BAND");
    @(posedge clk_therm);
    #10;
    reference(152, weight, even_phase, odd_phase);
    if (therm !== thermometer(weight) || sel_odd !== 6'(1 << ((odd_phase - 1) / 2)) || sel_even !== 6'(1 << (even_phase / 2)))
      fail("loaded code not decoded");

    // manual mode holds the code against late
    for (int n = 0; n < 20; n++) update(n % 3 == 0);
    expect_register(ADDR_POSITION, 8'd152, "manual hold");

    // out-of-range writes are rejected whole
    write_register(ADDR_CASH, 8'd192);
    write_register(ADDR_CASH, 8'd255);
    expect_register(ADDR_CASH, 8'd150, "cash 192 and 255 rejected");
    write_register(ADDR_COIN_BAND, 8'h15);
    expect_register(ADDR_COIN_BAND, 8'h32, "coin 5 rejected");
    write_register(ADDR_CASH, 8'd191);
    expect_register(ADDR_POSITION, 8'd1, "position wraps past 191");
    write_register(ADDR_CASH, 8'd150);

    // trim
    write_register(ADDR_TRIM, 8'hfa);
    expect_register(ADDR_TRIM, 8'h0a, "trim");
    if (trim !== 4'ha) fail("trim output");

    // reserved mode 3 and reads beyond the map
    write_register(ADDR_MODE, 8'd3);
    expect_register(ADDR_MODE, 8'd2, "mode 3 ignored");
    expect_register(3'd6, 8'h00, "address 6");
    expect_register(3'd7, 8'h00, "address 7");

    // run: updates move the code from the loaded value
    write_register(ADDR_MODE, 8'd0);
    update(1'b0);
    expect_register(ADDR_POSITION, 8'd153, "first update after run");
    expect_register(ADDR_COIN_BAND, 8'h33, "coin filled by the update");
    // late stays low over the write, so the full coin carries instead of loading
    write_register(ADDR_CASH, 8'd10);
    expect_register(ADDR_CASH, 8'd151, "cash write ignored in run mode");

    // standby keeps the code and band and stops the pump
    write_register(ADDR_MODE, 8'd1);
    position_kept = dut.position;
    even_kept = sel_even;
    odd_kept = sel_odd;
    @(posedge clk_therm);
    #10;
    therm_kept = therm;
    expect_register(ADDR_STATUS, 8'h80, "standby state");
    if (pfd_en !== 1'b0 || preset !== 1'b0) fail("standby: pfd_en or preset");
    for (int n = 0; n < 40; n++) update(n % 2 == 0 || n > 30);
    write_register(ADDR_COIN_BAND, 8'h01);
    write_register(ADDR_CASH, 8'd20);
    if (dut.position != position_kept || sel_even !== even_kept || sel_odd !== odd_kept || therm !== therm_kept || band !== 2'd3)
      fail("standby did not hold the code");

    // run again presets in the kept band, waits for core lock and resumes from the kept code
    write_register(ADDR_MODE, 8'd0);
    if (preset !== 1'b1 || pfd_en !== 1'b0 || band !== 2'd3) fail("standby exit: no preset in the kept band");
    exit_edges = 0;
    while (dut.state != STATE_SINGLE_STEP && exit_edges < 100) begin
      update(exit_edges % 2 == 0);
      exit_edges++;
      if (dut.position != position_kept) fail("code moved before core lock");
    end
    $display("standby_exit_edges = %0d", exit_edges);
    if (exit_edges != 2 + 17 + 17) fail("standby exit did not take preset, settle and core lock");
    if (pfd_en !== 1'b1 || preset !== 1'b0 || band !== 2'd3) fail("pfd_en, preset or band after standby exit");
    update(1'b1);
    if (dut.position != position_kept - 1) fail("run did not resume from the kept code");

    // restart clears lock and settled
    for (int n = 0; n < 20; n++) update(n % 2 == 0);
    expect_register(ADDR_STATUS, 8'h69, "locked status");
    write_register(ADDR_MODE, 8'h04);
    if (lock || settled) fail("restart did not clear lock and settled");
    expect_register(ADDR_MODE, 8'h00, "restart bit clears itself");
    expect_register(ADDR_STATUS, 8'h10, "restart presets");
    if (band !== 2'd0 || preset !== 1'b1) fail("restart did not start the band search from band 0");

    if (errors == 0) $display("PASS registers");
    else             $display("FAIL registers: %0d errors", errors);
    $finish;
  end

endmodule
