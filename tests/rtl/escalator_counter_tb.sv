`timescale 1ns/1ps
module escalator_counter_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       down = 1'b0;
  logic       hold = 1'b0;
  logic       fast = 1'b0;
  logic       load_cash = 1'b0;
  logic       load_coin = 1'b0;
  logic [7:0] load_cash_value = '0;
  logic [1:0] load_coin_value = '0;
  logic [7:0] cash, position, position_if_up, position_if_down, cash_if_up, cash_if_down;
  logic [2:0] coin;

  escalator_counter dut (.*);

  always #5 clk = ~clk;

  // reference model
  int model_cash = 0;
  int model_coin = 0;
  int errors = 0;
  int carries = 0;
  int borrows = 0;
  int wraps_up = 0;
  int wraps_down = 0;
  int coin_moves = 0;

  function automatic int wrap(input int value);
    return ((value % 192) + 192) % 192;
  endfunction

  function automatic logic [2:0] units(input int count);
    return 3'((1 << count) - 1);
  endfunction

  task automatic model_step(input bit step_down, output int next_cash, output int next_coin);
    next_cash = model_cash;
    next_coin = model_coin;
    if (!step_down) begin
      if (model_coin < 3) next_coin = model_coin + 1;
      else                next_cash = wrap(model_cash + 1);
    end else begin
      if (model_coin > 0) next_coin = model_coin - 1;
      else                next_cash = wrap(model_cash - 1);
    end
  endtask

  task automatic check(input string where);
    if (cash !== 8'(model_cash) || coin !== units(model_coin) || position !== 8'(wrap(model_cash + model_coin))) begin
      errors++;
      if (errors <= 10)
        $display("FAIL %s: cash %0d coin %b position %0d, model cash %0d coin %0d",
                 where, cash, coin, position, model_cash, model_coin);
    end
  endtask

  // one clock with the given controls; the model follows the same controls
  task automatic apply(input bit step_down, input bit do_hold, input bit do_fast,
                       input bit do_load_cash, input bit do_load_coin,
                       input int new_cash, input int new_coin, input string where);
    int next_cash, next_coin, expect_up, expect_down, up_cash, up_coin, down_cash, down_coin;

    down = step_down;
    hold = do_hold;
    fast = do_fast;
    load_cash = do_load_cash;
    load_coin = do_load_coin;
    load_cash_value = 8'(new_cash);
    load_coin_value = 2'(new_coin);

    if (do_load_cash || do_load_coin) begin
      up_cash = do_load_cash ? new_cash : model_cash;
      up_coin = do_load_coin ? new_coin : model_coin;
      down_cash = up_cash;
      down_coin = up_coin;
    end else if (do_hold) begin
      up_cash = model_cash;
      up_coin = model_coin;
      down_cash = model_cash;
      down_coin = model_coin;
    end else if (do_fast) begin
      up_cash = wrap(model_cash + 8);
      down_cash = wrap(model_cash - 8);
      up_coin = model_coin;
      down_coin = model_coin;
    end else begin
      model_step(1'b0, up_cash, up_coin);
      model_step(1'b1, down_cash, down_coin);
    end

    #1;
    expect_up = wrap(up_cash + up_coin);
    expect_down = wrap(down_cash + down_coin);
    if (position_if_up !== 8'(expect_up) || position_if_down !== 8'(expect_down)) begin
      errors++;
      if (errors <= 10)
        $display("FAIL %s: candidates %0d/%0d, model %0d/%0d", where,
                 position_if_up, position_if_down, expect_up, expect_down);
    end

    next_cash = step_down ? down_cash : up_cash;
    next_coin = step_down ? down_coin : up_coin;

    if (!do_load_cash && !do_load_coin && !do_hold && !do_fast && next_cash != model_cash) begin
      if (!step_down) begin
        carries++;
        if (model_coin != 3) begin
          errors++;
          $display("FAIL %s: carry from coin %0d", where, model_coin);
        end
        if (model_cash == 191) wraps_up++;
      end else begin
        borrows++;
        if (model_coin != 0) begin
          errors++;
          $display("FAIL %s: borrow from coin %0d", where, model_coin);
        end
        if (model_cash == 0) wraps_down++;
      end
    end
    if (!do_hold && !do_fast && !do_load_coin && !do_load_cash && next_coin != model_coin) coin_moves++;

    @(posedge clk);
    model_cash = next_cash;
    model_coin = next_coin;
    #1;
    check(where);
  endtask

  int bias;
  bit step_down;
  int roll;

  initial begin
    #1 rst_n = 1'b0;
    @(posedge clk);
    #1 rst_n = 1'b1;
    check("reset");

    // every state, one step each way
    for (int c = 0; c < 192; c++)
      for (int k = 0; k < 4; k++)
        for (int d = 0; d < 2; d++) begin
          apply(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, c, k, "load");
          apply(d[0], 1'b0, 1'b0, 1'b0, 1'b0, 0, 0, "exhaustive step");
        end
    if (errors == 0) $display("PASS counter exhaustive single steps from all 768 states");

    // wrap both ways
    apply(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 191, 3, "load");
    apply(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 0, 0, "wrap up");
    if (cash !== 8'd0 || coin !== 3'b111) begin errors++; $display("FAIL wrap up: cash %0d coin %b", cash, coin); end
    apply(1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 0, 0, "load");
    apply(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 0, 0, "wrap down");
    if (cash !== 8'd191 || coin !== 3'b000) begin errors++; $display("FAIL wrap down: cash %0d coin %b", cash, coin); end
    apply(1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 188, 2, "load");
    apply(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 0, 0, "fast wrap up");
    if (cash !== 8'd4 || coin !== 3'b011) begin errors++; $display("FAIL fast wrap up: cash %0d coin %b", cash, coin); end
    apply(1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 0, 0, "fast wrap down");
    if (cash !== 8'd188 || coin !== 3'b011) begin errors++; $display("FAIL fast wrap down: cash %0d coin %b", cash, coin); end

    // hold against either direction
    apply(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 57, 1, "load");
    for (int n = 0; n < 8; n++) apply(n[0], 1'b1, n[1], 1'b0, 1'b0, 0, 0, "hold");
    if (cash !== 8'd57 || coin !== 3'b001) begin errors++; $display("FAIL hold: cash %0d coin %b", cash, coin); end

    // separate cash and coin loads
    apply(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 140, 0, "load cash only");
    apply(1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 0, 3, "load coin only");
    if (cash !== 8'd140 || coin !== 3'b111) begin errors++; $display("FAIL partial loads: cash %0d coin %b", cash, coin); end
    if (errors == 0) $display("PASS counter wrap, fast step, hold and load");

    // random walk with drifting bias so the cash wraps both ways
    apply(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 100, 0, "load");
    for (int n = 0; n < 100000; n++) begin
      bias = ((n / 5000) % 2 == 0) ? 70 : 30;
      if ((n / 5000) % 4 == 3) bias = 50;
      step_down = ($urandom % 100) >= bias;
      roll = $urandom % 1000;
      if (roll < 20)       apply(step_down, 1'b1, 1'b0, 1'b0, 1'b0, 0, 0, "random hold");
      else if (roll < 30)  apply(step_down, 1'b0, 1'b1, 1'b0, 1'b0, 0, 0, "random fast");
      else if (roll < 33)  apply(step_down, 1'b0, 1'b0, 1'b1, 1'b1, $urandom % 192, $urandom % 4, "random load");
      else                 apply(step_down, 1'b0, 1'b0, 1'b0, 1'b0, 0, 0, "random step");
    end
    $display("random walk: carries = %0d borrows = %0d coin_moves = %0d wraps_up = %0d wraps_down = %0d",
             carries, borrows, coin_moves, wraps_up, wraps_down);
    if (wraps_up == 0 || wraps_down == 0 || carries == 0 || borrows == 0) begin
      errors++;
      $display("FAIL random walk did not wrap both ways");
    end

    if (errors == 0) $display("PASS escalator_counter");
    else             $display("FAIL escalator_counter: %0d errors", errors);
    $finish;
  end

endmodule
