`timescale 1ps/1ps
`ifndef PROGRAM_CASH
`include "loop_program.vh"
`endif
`ifndef START_OUTSIDE_EDGES
`define START_OUTSIDE_EDGES 0
`endif
module loop_cosim_tb;

  localparam int INPUT_PERIOD = 1250;
  localparam int PERIODS = 120;
  localparam int LOCK_POINT = 128;

  logic clk_ctrl = 1'b0;
  logic clk_therm = 1'b0;
  logic late = 1'b0;
  logic vc_hi = 1'b0;
  logic vc_lo = 1'b0;
  logic vc_quarter = 1'b0;
  wire  sel_even0, sel_even1, sel_even2, sel_even3, sel_even4, sel_even5;
  wire  sel_odd0, sel_odd1, sel_odd2, sel_odd3, sel_odd4, sel_odd5;
  wire  therm0, therm1, therm2, therm3, therm4, therm5, therm6, therm7;
  wire  therm8, therm9, therm10, therm11, therm12, therm13, therm14, therm15;
  wire  band0, band1, preset, pfd_en, trim0, trim1, trim2, trim3, lock, settled;
  wire  relock_shown;

  loop_cosim bench (.*);

  int cycle = 0;
  always begin
    #(INPUT_PERIOD);
    cycle++;
    clk_ctrl  <= (cycle % 8) < 4;
    clk_therm <= ((cycle + 7) % 8) < 4;
  end

  // the window comparator reads outside the window over the first control clocks, as at a bench start
  initial begin
    if (`START_OUTSIDE_EDGES > 0) begin
      vc_lo = 1'b1;
      repeat (`START_OUTSIDE_EDGES) @(posedge clk_ctrl);
      #(5 * INPUT_PERIOD);
      vc_lo = 1'b0;
    end
  end

  // zero-latency bang-bang decision about six input cycles into the period
  always @(posedge clk_ctrl) begin
    #(5 * INPUT_PERIOD);
    late <= bench.dut.position >= LOCK_POINT;
  end

  int errors = 0;
  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL %s", message);
  endtask

  int edges = 0;
  always @(posedge clk_ctrl) edges++;

  int trace_file, fields, lines, loaded_at, run_edge, cash_changes_after_run;
  longint edge_time, last_time;
  int cash, coin, position, decision, locked, is_settled;
  int last_cash, last_position, last_decision;
  bit held_program;

  initial begin
    held_program = `PROGRAM_RUN_AT > PERIODS;
    repeat (PERIODS) @(posedge clk_ctrl);
    #(2 * INPUT_PERIOD);

    if ({band1, band0} !== 2'(`PROGRAM_BAND)) fail($sformatf("band %b%b", band1, band0));
    if (preset !== 1'b0 || pfd_en !== 1'b1) fail("preset or pfd_en wrong after the program");
    if (held_program && lock !== 1'b0) fail("lock asserted with the code held");
    if (!held_program && (lock !== 1'b1 || settled !== 1'b1)) fail("no lock or settled at the end of the run");
`ifndef PROGRAM_SETTLE_AFTER
    if (relock_shown !== 1'b0) fail("relock shown without a settle program");
`endif

    trace_file = $fopen(`PROGRAM_TRACE, "r");
    if (trace_file == 0) begin
      fail("trace file missing");
    end else begin
      lines = 0;
      loaded_at = -1;
      run_edge = -1;
      last_time = -1;
      cash_changes_after_run = 0;
      while (!$feof(trace_file)) begin
        fields = $fscanf(trace_file, "%d %d %d %d %d %d %d\n", edge_time, cash, coin, position, decision, locked, is_settled);
        if (fields <= 0) break;
        lines++;
        if (fields != 7) fail($sformatf("trace line %0d has %0d fields", lines, fields));
        if (edge_time <= last_time) fail($sformatf("trace line %0d goes back in time", lines));
        if (position != (cash + coin) % 192) fail($sformatf("trace line %0d: position is not cash + coin", lines));

        if (loaded_at < 0 && cash == `PROGRAM_CASH && coin == `PROGRAM_COIN) loaded_at = lines;
        if (loaded_at > 0 && lines > loaded_at && lines <= `PROGRAM_RUN_AT
            && (cash != `PROGRAM_CASH || coin != `PROGRAM_COIN))
          fail($sformatf("code moved at edge %0d before the run write", lines));
        if (!held_program && lines > `PROGRAM_RUN_AT) begin
          if (position != (last_position + (decision ? 191 : 1)) % 192)
            fail($sformatf("edge %0d: position %0d after %0d with late %0d", lines, position, last_position, decision));
          if (cash != last_cash) cash_changes_after_run++;
        end
        last_time = edge_time;
        last_cash = cash;
        last_position = position;
      end
      $fclose(trace_file);

      $display("trace_lines = %0d", lines);
      $display("loaded_at_edge = %0d", loaded_at);
      $display("cash_changes_after_run = %0d", cash_changes_after_run);
      if (lines != edges) fail($sformatf("%0d trace lines for %0d edges", lines, edges));
      // with the run write on the first edge, as the loop bench starts, the first trace line holds the load
      if (loaded_at < 0 || (`PROGRAM_RUN_AT > 1 ? loaded_at >= `PROGRAM_RUN_AT : loaded_at != 1))
        fail("code not loaded before the run write");
      if (cash_changes_after_run != 0) fail("cash changed while dithering at the lock point");
      if (held_program && last_position != (`PROGRAM_CASH + `PROGRAM_COIN) % 192) fail("held code moved");
    end

    if (errors == 0) $display("PASS loop_cosim");
    else             $display("FAIL loop_cosim: %0d errors", errors);
    $finish;
  end

endmodule
