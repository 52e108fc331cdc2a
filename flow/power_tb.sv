`timescale 1ps/1ps
module power_tb;

  localparam int INPUT_PERIOD   = 1250;
  localparam int SAMPLE_CYCLES  = 6;
  localparam int SETTLE_UPDATES = 40;
  localparam int UPDATES        = 256;
  localparam int CASH_START     = 126;
  localparam int BAND           = 1;
  localparam int LOCK_POINT     = 128;
  localparam int FLIP_ODDS      = 16;
  localparam int SEED           = 7;

  localparam logic [2:0] ADDR_MODE      = 3'd0;
  localparam logic [2:0] ADDR_CASH      = 3'd2;
  localparam logic [2:0] ADDR_COIN_BAND = 3'd3;
  localparam logic [2:0] ADDR_STATUS    = 3'd4;
  localparam logic [2:0] ADDR_POSITION  = 3'd5;

  logic        clk_ctrl = 1'b0;
  logic        clk_therm = 1'b0;
  logic        rst_n = 1'b1;
  logic        late = 1'b0;
  logic        vc_hi = 1'b0;
  logic        vc_lo = 1'b0;
  logic        vc_quarter = 1'b0;
  logic [2:0]  reg_addr = ADDR_STATUS;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  wire  [7:0]  reg_rdata;
  wire  [5:0]  sel_even, sel_odd;
  wire  [15:0] therm;
  wire  [1:0]  band;
  wire  [3:0]  trim;
  wire         preset, pfd_en, lock, settled;

  dll_ctrl dut (.*);

  // clk_ctrl is the input divided by 8, clk_therm one input cycle behind it
  int cycle = 0;
  always begin
    #(INPUT_PERIOD);
    cycle++;
    clk_ctrl  <= (cycle % 8) < 4;
    clk_therm <= ((cycle + 7) % 8) < 4;
  end

  int errors = 0;
  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // inputs change where the analog samples them, six input cycles after clk_ctrl
  time edge_time = 0;
  always @(posedge clk_ctrl) edge_time = $time;

  task automatic wait_sample_point();
    if ($time - edge_time >= SAMPLE_CYCLES * INPUT_PERIOD) @(posedge clk_ctrl);
    #(edge_time + SAMPLE_CYCLES * INPUT_PERIOD - $time);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    wait_sample_point();
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(posedge clk_ctrl);
    #10;
    reg_we    = 1'b0;
    reg_addr  = ADDR_STATUS;
    reg_wdata = '0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    reg_addr = address;
    #10;
    value = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  // selects and thermometer of a position, folded as the decoder does
  task automatic expected_code(input int position, output int weight, output int even_input,
                               output int odd_input);
    int interval, remainder;
    interval  = position / 16;
    remainder = position % 16;
    if (interval % 2 == 0) begin
      weight     = remainder;
      even_input = interval / 2;
      odd_input  = interval / 2;
    end else begin
      weight     = 16 - remainder;
      odd_input  = interval / 2;
      even_input = ((interval + 1) % 12) / 2;
    end
  endtask

  // a bang-bang decision at the lock point, flipped now and then as detector noise does
  int seed = SEED;
  int position;
  function automatic logic decide(input int at);
    logic flip;
    flip = ($unsigned($random(seed)) % FLIP_ODDS) == 0;
    return (at >= LOCK_POINT) ^ flip;
  endfunction

  task automatic update(input bit check);
    int weight, even_input, odd_input;
    wait_sample_point();
    late = decide(position);
    @(posedge clk_ctrl);
    position = (position + (late ? 191 : 1)) % 192;
    // the kit's flop models switch a unit delay after the clock
    @(posedge clk_therm);
    #(INPUT_PERIOD);
    if (!check) return;
    expected_code(position, weight, even_input, odd_input);
    if (therm !== 16'((32'd1 << weight) - 1))
      fail($sformatf("position %0d: thermometer %b", position, therm));
    if (weight != 0 && sel_odd !== 6'(1 << odd_input))
      fail($sformatf("position %0d: odd select %b", position, sel_odd));
    if (weight != 16 && sel_even !== 6'(1 << even_input))
      fail($sformatf("position %0d: even select %b", position, sel_even));
    if (lock !== 1'b1) fail($sformatf("position %0d: lock %b", position, lock));
  endtask

  logic [7:0] value;
  int low, high, flips;
  string vcd;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";

    // reset, then a manual load next to the lock point and run mode
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk_ctrl);
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk_ctrl);
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'(CASH_START));
    write_register(ADDR_COIN_BAND, 8'(BAND << 4));
    write_register(ADDR_MODE, 8'd0);
    position = CASH_START;

    // settle into lock
    repeat (SETTLE_UPDATES) update(1'b0);
    read_register(ADDR_POSITION, value);
    if (value != position) fail($sformatf("position %0d after the settle, expected %0d", value, position));
    read_register(ADDR_STATUS, value);
    if (value[0] !== 1'b1 || value[7:4] !== 4'd6) fail($sformatf("not locked after the settle, STATUS %h", value));

    // locked dither, recorded for the power analysis
    $dumpfile(vcd);
    $dumpvars(0, dut);
    low = position;
    high = position;
    for (int n = 0; n < UPDATES; n++) begin
      update(1'b1);
      if (position < low) low = position;
      if (position > high) high = position;
    end
    wait_sample_point();
    $dumpoff;

    read_register(ADDR_POSITION, value);
    if (value != position) fail($sformatf("position %0d at the end, expected %0d", value, position));
    read_register(ADDR_CASH, value);
    $display("updates = %0d", UPDATES);
    $display("positions = %0d..%0d", low, high);
    $display("cash_at_end = %0d", value);
    if (errors == 0) $display("PASS power_tb");
    else             $display("FAIL power_tb: %0d errors", errors);
    $finish;
  end

endmodule
