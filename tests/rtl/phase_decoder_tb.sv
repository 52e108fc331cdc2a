`timescale 1ps/1ps
module phase_decoder_tb;

  localparam int INPUT_PERIOD = 1250;

  logic        clk_ctrl = 1'b0;
  logic        clk_therm = 1'b0;
  logic        rst_n = 1'b1;
  logic        down = 1'b0;
  logic [7:0]  position_if_up = 8'd1;
  logic [7:0]  position_if_down = 8'd191;
  logic [5:0]  sel_even, sel_odd;
  logic [15:0] therm;

  phase_decoder dut (.*);

  // divide-by-8 clocks, clk_therm one input cycle behind clk_ctrl
  int cycle = 0;
  always begin
    #(INPUT_PERIOD);
    cycle++;
    clk_ctrl  <= (cycle % 8) < 4;
    clk_therm <= ((cycle + 7) % 8) < 4;
  end

  time ctrl_edge_time = 0;
  time therm_edge_time = 0;
  always @(posedge clk_ctrl)  ctrl_edge_time = $time;
  always @(posedge clk_therm) therm_edge_time = $time;

  int errors = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // outputs move only on their own clock edge
  logic [15:0] therm_before;
  logic [5:0]  even_before, odd_before;
  always @(sel_even or sel_odd) if (rst_n && $time != ctrl_edge_time)
    fail($sformatf("select moved at %0t away from a clk_ctrl edge", $time));
  always @(therm) if (rst_n && $time != therm_edge_time)
    fail($sformatf("thermometer moved at %0t away from a clk_therm edge", $time));

  // reference written from the phase table: interval i uses phases i and i+1
  task automatic reference(input int position, output int odd_weight,
                           output int even_phase, output int odd_phase);
    int interval, remainder;
    interval  = position / 16;
    remainder = position % 16;
    if (interval % 2 == 0) begin
      even_phase = interval;
      odd_phase  = interval + 1;
      odd_weight = remainder;
    end else begin
      odd_phase  = interval;
      even_phase = (interval + 1) % 12;
      odd_weight = 16 - remainder;
    end
  endtask

  function automatic int ones(input logic [15:0] value);
    int count = 0;
    for (int k = 0; k < 16; k++) count += value[k];
    return count;
  endfunction

  function automatic bit one_hot(input logic [5:0] value);
    return !$isunknown(value) && value != 0 && (value & (value - 1)) == 0;
  endfunction

  int position = 0;
  int model_even_input = 0;
  int model_odd_input = 0;
  bit levels_seen [17];
  int select_changes = 0;

  // one control period: present the candidates, take the edge, check selects, then thermometer
  task automatic update(input int next_position, input bit single_step);
    int weight, even_phase, odd_phase, old_weight, even_input, odd_input;

    // candidates change about six input cycles into the period, like late
    #(4 * INPUT_PERIOD);
    down = $urandom % 2;
    if (down) begin
      position_if_down = 8'(next_position);
      position_if_up   = 8'(($urandom % 192));
    end else begin
      position_if_up   = 8'(next_position);
      position_if_down = 8'(($urandom % 192));
    end

    old_weight   = ones(therm);
    therm_before = therm;
    even_before  = sel_even;
    odd_before   = sel_odd;

    reference(next_position, weight, even_phase, odd_phase);
    even_input = even_phase / 2;
    odd_input  = (odd_phase - 1) / 2;
    if (weight != 0)  model_odd_input = odd_input;
    if (weight != 16) model_even_input = even_input;

    @(posedge clk_ctrl);
    #10;
    if (!one_hot(sel_even) || !one_hot(sel_odd))
      fail($sformatf("selects not one-hot at position %0d: %b %b", next_position, sel_even, sel_odd));
    if (sel_even !== 6'(1 << model_even_input) || sel_odd !== 6'(1 << model_odd_input))
      fail($sformatf("position %0d: selects %b %b, expected inputs %0d %0d",
                     next_position, sel_even, sel_odd, model_even_input, model_odd_input));
    if (weight != 0 && sel_odd !== 6'(1 << odd_input))
      fail($sformatf("position %0d: odd mux does not name phase %0d", next_position, odd_phase));
    if (weight != 16 && sel_even !== 6'(1 << even_input))
      fail($sformatf("position %0d: even mux does not name phase %0d", next_position, even_phase));
    if (therm !== therm_before)
      fail($sformatf("position %0d: thermometer moved with the selects", next_position));

    // a select moves only while its mux carries no weight, and only when it gains weight
    if (sel_odd !== odd_before) begin
      select_changes++;
      if (single_step && (old_weight != 0 || weight == 0))
        fail($sformatf("position %0d: odd select moved with odd weight %0d -> %0d", next_position, old_weight, weight));
    end
    if (sel_even !== even_before) begin
      select_changes++;
      if (single_step && (old_weight != 16 || weight == 16))
        fail($sformatf("position %0d: even select moved with even weight %0d -> %0d",
                       next_position, 16 - old_weight, 16 - weight));
    end

    @(posedge clk_therm);
    #10;
    if (therm_edge_time - ctrl_edge_time != INPUT_PERIOD)
      fail("clk_therm is not one input cycle after clk_ctrl");
    if (therm !== 16'((32'd1 << weight) - 1) || ones(therm) != weight)
      fail($sformatf("position %0d: thermometer %b, expected weight %0d", next_position, therm, weight));
    levels_seen[weight] = 1'b1;
    position = next_position;
  endtask

  int target;
  int levels;

  initial begin
    #1 rst_n = 1'b0;
    #10;
    if (sel_even !== 6'b1 || sel_odd !== 6'b1 || therm !== 16'b0) fail("reset code is not position 0");
    repeat (2) @(posedge clk_ctrl);
    #10 rst_n = 1'b1;

    // full circle up and down, crossing every boundary and the wrap
    for (int n = 1; n <= 200; n++) update(n % 192, 1'b1);
    for (int n = 1; n <= 400; n++) update(((position - 1) % 192 + 192) % 192, 1'b1);
    if (errors == 0) $display("PASS decoder sweep 0..191 both directions with wrap");

    // dither across every interval boundary
    for (int i = 0; i < 12; i++) begin
      target = (16 * i + 191) % 192;
      while (position != target) update((position + 1) % 192, 1'b1);
      for (int n = 0; n < 40; n++) begin
        int offset;
        offset = (position - 16 * i + 192 + 96) % 192 - 96;
        if (offset <= -1)     update((position + 1) % 192, 1'b1);
        else if (offset >= 1) update((position + 191) % 192, 1'b1);
        else                  update(($urandom % 2) ? (position + 1) % 192 : (position + 191) % 192, 1'b1);
      end
    end
    if (errors == 0) $display("PASS decoder dither across all 12 boundaries");

    // random single steps, holds and jumps
    for (int n = 0; n < 3000; n++) begin
      case ($urandom % 10)
        0:       update(position, 1'b1);
        1:       update(($urandom % 2) ? (position + 8) % 192 : (position + 184) % 192, 1'b0);
        2:       update($urandom % 192, 1'b0);
        default: update(($urandom % 2) ? (position + 1) % 192 : (position + 191) % 192, 1'b1);
      endcase
    end

    levels = 0;
    for (int w = 0; w <= 16; w++) levels += levels_seen[w];
    $display("weight_levels_seen = %0d", levels);
    $display("select_changes = %0d", select_changes);
    if (levels != 17) fail("not all 17 weight levels were seen");
    if (errors == 0) $display("PASS phase_decoder");
    else             $display("FAIL phase_decoder: %0d errors", errors);
    $finish;
  end

endmodule
