`timescale 1ps/1ps

module loop_cosim (
  input  wire clk_ctrl,
  input  wire clk_therm,
  input  wire late,
  input  wire vc_hi,
  input  wire vc_lo,
  input  wire vc_quarter,
  output wire sel_even0,
  output wire sel_even1,
  output wire sel_even2,
  output wire sel_even3,
  output wire sel_even4,
  output wire sel_even5,
  output wire sel_odd0,
  output wire sel_odd1,
  output wire sel_odd2,
  output wire sel_odd3,
  output wire sel_odd4,
  output wire sel_odd5,
  output wire therm0,
  output wire therm1,
  output wire therm2,
  output wire therm3,
  output wire therm4,
  output wire therm5,
  output wire therm6,
  output wire therm7,
  output wire therm8,
  output wire therm9,
  output wire therm10,
  output wire therm11,
  output wire therm12,
  output wire therm13,
  output wire therm14,
  output wire therm15,
  output wire band0,
  output wire band1,
  output wire preset,
  output wire pfd_en,
  output wire trim0,
  output wire trim1,
  output wire trim2,
  output wire trim3,
  output wire lock,
  output wire settled,
  output wire relock_shown
);

`include "loop_program.vh"

  localparam logic [2:0] ADDR_MODE      = 3'd0;
  localparam logic [2:0] ADDR_CASH      = 3'd2;
  localparam logic [2:0] ADDR_COIN_BAND = 3'd3;

  logic        rst_n;
  logic [2:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [5:0]  sel_even, sel_odd;
  logic [15:0] therm;
  logic [1:0]  band;
  logic [3:0]  trim;

  logic init_clock = 1'b0, init_therm = 1'b0, init_done = 1'b0;
  wire  clock = init_done ? clk_ctrl : init_clock;
  wire  clock_therm = init_done ? clk_therm : init_therm;

  dll_ctrl dut (
    .clk_ctrl   (clock),
    .clk_therm  (clock_therm),
    .rst_n      (rst_n),
    .late       (late),
    .vc_hi      (vc_hi),
    .vc_lo      (vc_lo),
    .vc_quarter (vc_quarter),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .sel_even   (sel_even),
    .sel_odd    (sel_odd),
    .therm      (therm),
    .band       (band),
    .preset     (preset),
    .pfd_en     (pfd_en),
    .trim       (trim),
    .lock       (lock),
    .settled    (settled)
  );

  assign sel_even0 = sel_even[0];
  assign sel_even1 = sel_even[1];
  assign sel_even2 = sel_even[2];
  assign sel_even3 = sel_even[3];
  assign sel_even4 = sel_even[4];
  assign sel_even5 = sel_even[5];
  assign sel_odd0  = sel_odd[0];
  assign sel_odd1  = sel_odd[1];
  assign sel_odd2  = sel_odd[2];
  assign sel_odd3  = sel_odd[3];
  assign sel_odd4  = sel_odd[4];
  assign sel_odd5  = sel_odd[5];
  assign therm0  = therm[0];
  assign therm1  = therm[1];
  assign therm2  = therm[2];
  assign therm3  = therm[3];
  assign therm4  = therm[4];
  assign therm5  = therm[5];
  assign therm6  = therm[6];
  assign therm7  = therm[7];
  assign therm8  = therm[8];
  assign therm9  = therm[9];
  assign therm10 = therm[10];
  assign therm11 = therm[11];
  assign therm12 = therm[12];
  assign therm13 = therm[13];
  assign therm14 = therm[14];
  assign therm15 = therm[15];
  assign band0      = band[0];
  assign band1      = band[1];
  assign trim0      = trim[0];
  assign trim1      = trim[1];
  assign trim2      = trim[2];
  assign trim3      = trim[3];


  // register program at time zero
  // the reset, the manual load and the mode write run on a fast local clock before the
  // first control-clock edge arrives, so the code is in place from the start of the run
  int   edge_count = 0;

  task automatic pulse();
    #20 init_clock = 1'b1;
    #10 init_therm = 1'b1;
    #20 init_clock = 1'b0;
    init_therm = 1'b0;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    pulse();
    reg_we = 1'b0;
  endtask

  initial begin
    rst_n = 1'b0;
    pulse();
    pulse();
    rst_n = 1'b1;
    repeat (3) pulse();
    write_register(ADDR_MODE, 8'd2);
    write_register(ADDR_CASH, 8'(`PROGRAM_CASH));
    write_register(ADDR_COIN_BAND, {2'b0, 2'(`PROGRAM_BAND), 1'b0, 3'(`PROGRAM_COIN)});
    pulse();
    if (`PROGRAM_RUN_AT == 0) write_register(ADDR_MODE, 8'd0);
    if (`PROGRAM_RUN_AT == 1) begin
      reg_we = 1'b1;
      reg_addr = ADDR_MODE;
      reg_wdata = 8'd0;
    end
    init_done = 1'b1;
  end

  // the run write is set up before the edge that carries the count PROGRAM_RUN_AT
  always @(posedge clk_ctrl) begin
    if (init_done) begin
      edge_count <= edge_count + 1;
      reg_we <= (`PROGRAM_RUN_AT > 0) && (edge_count + 2 == `PROGRAM_RUN_AT);
      reg_addr <= ADDR_MODE;
      reg_wdata <= 8'd0;
    end
  end

  // relock shown: PROGRAM_SETTLE records from PROGRAM_SETTLE_AFTER on with one cash value, so the
  // bench can end the run there; without PROGRAM_SETTLE_AFTER the run goes to its full length
  logic       shown = 1'b0;
  int         held = 0;
  logic [7:0] held_cash = '0;

  assign relock_shown = shown;

`ifdef PROGRAM_SETTLE_AFTER
  always @(posedge clk_ctrl) begin
    #1;
    if ($time >= `PROGRAM_SETTLE_AFTER) begin
      held = (held > 0 && dut.cash == held_cash) ? held + 1 : 1;
      held_cash = dut.cash;
      if (held >= `PROGRAM_SETTLE) shown = 1'b1;
    end
  end
`endif

  // code trace, one line per clk_ctrl edge after the edge has settled
  int  trace_file;
  time edge_time;

  initial trace_file = $fopen(`PROGRAM_TRACE, "w");

  always @(posedge clk_ctrl) begin
    edge_time = $time;
    #1;
    $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d", edge_time, dut.cash,
              $countones(dut.coin), dut.position, late, lock, settled);
    $fflush(trace_file);
  end

endmodule
