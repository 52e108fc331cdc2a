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

  // the running count of the excursion window against the window itself
  always @(negedge clk_ctrl)
    if (!$isunknown(dut.detector.ups) && dut.detector.up_count !== 5'($countones(dut.detector.ups)))
      fail($sformatf("excursion count %0d over a window of %0d ups", dut.detector.up_count,
                     $countones(dut.detector.ups)));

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

  localparam logic [3:0] STATE_RESET       = 4'd0;
  localparam logic [3:0] STATE_PRESET      = 4'd1;
  localparam logic [3:0] STATE_SETTLE      = 4'd2;
  localparam logic [3:0] STATE_CORE_LOCK   = 4'd3;
  localparam logic [3:0] STATE_FAST_STEP   = 4'd4;
  localparam logic [3:0] STATE_SINGLE_STEP = 4'd5;
  localparam logic [3:0] STATE_LOCKED      = 4'd6;
  localparam logic [3:0] STATE_FAILED      = 4'd7;
  localparam logic [3:0] STATE_STANDBY     = 4'd8;
  localparam logic [3:0] STATE_MANUAL      = 4'd9;

  function automatic string state_name(input logic [3:0] value);
    case (value)
      STATE_RESET:       return "reset";
      STATE_PRESET:      return "preset";
      STATE_SETTLE:      return "settle";
      STATE_CORE_LOCK:   return "core_lock";
      STATE_FAST_STEP:   return "fast_step";
      STATE_SINGLE_STEP: return "single_step";
      STATE_LOCKED:      return "locked";
      STATE_FAILED:      return "failed";
      STATE_STANDBY:     return "standby";
      STATE_MANUAL:      return "manual";
      default:           return $sformatf("unknown_%0d", value);
    endcase
  endfunction

  task automatic expect_state(input logic [3:0] expected, input string where);
    if (dut.state !== expected)
      fail($sformatf("%s: state %s, expected %s", where, state_name(dut.state), state_name(expected)));
  endtask

  // clk_ctrl edges until the state reads expected, or -1 after limit edges
  task automatic wait_state(input logic [3:0] expected, input int limit, output int edges);
    edges = 0;
    while (dut.state !== expected) begin
      if (edges >= limit) begin
        edges = -1;
        return;
      end
      @(posedge clk_ctrl);
      #10;
      edges++;
    end
  endtask

  // sequencer transitions seen, listed at the end of the run
  bit seen [16][16];
  logic [3:0] state_before = STATE_RESET;

  always @(posedge clk_ctrl or negedge rst_n) begin
    #1;
    if (!$isunknown(dut.state) && dut.state != state_before) begin
      seen[state_before][dut.state] = 1'b1;
      state_before = dut.state;
    end
  end

  final begin
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++)
        if (seen[from][to]) $display("transition %s -> %s", state_name(4'(from)), state_name(4'(to)));
  end
