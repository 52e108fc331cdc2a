  localparam int INPUT_PERIOD = 1250;

  localparam logic [2:0] ADDR_MODE      = 3'd0;
  localparam logic [2:0] ADDR_TRIM      = 3'd1;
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
  logic [2:0]  reg_addr = ADDR_POSITION;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [5:0]  sel_even, sel_odd;
  logic [15:0] therm;
  logic [1:0]  band;
  logic        preset, pfd_en, lock, settled;
  logic [3:0]  trim;

  dll_ctrl dut (.*);

  // divide-by-8 clocks, clk_therm one input cycle behind clk_ctrl
  bit clocks_on = 1'b1;
  int cycle = 0;
  always begin
    #(INPUT_PERIOD);
    if (clocks_on) begin
      cycle++;
      clk_ctrl  <= (cycle % 8) < 4;
      clk_therm <= ((cycle + 7) % 8) < 4;
    end
  end

  int errors = 0;
  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  // reset held over the first clk_ctrl edge and released just after an edge
  task automatic reset_dut();
    #1 rst_n = 1'b0;
    @(posedge clk_ctrl);
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk_ctrl);
    #10;
  endtask

  time ctrl_edge_time = 0;
  always @(posedge clk_ctrl) ctrl_edge_time = $time;

  // inputs move about six input cycles into the control period, like the sampled decision
  task automatic wait_setup_point();
    if ($time - ctrl_edge_time >= 5 * INPUT_PERIOD) @(posedge clk_ctrl);
    #(ctrl_edge_time + 5 * INPUT_PERIOD - $time);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] value);
    wait_setup_point();
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(posedge clk_ctrl);
    #10;
    reg_we   = 1'b0;
    reg_addr = ADDR_POSITION;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    reg_addr = address;
    #10;
    value = reg_rdata;
    reg_addr = ADDR_POSITION;
  endtask

  // one update with the given decision, checked just after the clk_ctrl edge
  task automatic update(input logic decision);
    wait_setup_point();
    late = decision;
    @(posedge clk_ctrl);
    #10;
  endtask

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

  function automatic logic [15:0] thermometer(input int weight);
    return 16'((32'd1 << weight) - 1);
  endfunction
