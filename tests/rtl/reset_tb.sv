`timescale 1ps/1ps
module reset_tb;

`include "dll_ctrl_harness.svh"

  localparam int OUTPUT_BITS = 46;

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int checks = 0;

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {reg_rdata, sel_even, sel_odd, therm, band, preset, pfd_en, trim, lock, settled};
  endfunction

  // every readback address, since reg_rdata follows reg_addr
  task automatic sample_outputs();
    logic [OUTPUT_BITS-1:0] value;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      value = outputs();
      for (int k = 0; k < OUTPUT_BITS; k++)
        if ($isunknown(value[k])) unknown_seen[k] = 1'b1;
      checks++;
    end
    reg_addr = ADDR_POSITION;
  endtask

  int unknown_count;

  initial begin
    // asynchronous assertion with no clock running
    clocks_on = 1'b0;
    #5 rst_n = 1'b0;
    #10 sample_outputs();
    if (preset !== 1'b1 || pfd_en !== 1'b0) fail("preset and pfd_en not in reset state");
    if (sel_even !== 6'b1 || sel_odd !== 6'b1 || therm !== 16'b0 || lock !== 1'b0 || settled !== 1'b0)
      fail("code or flags not reset");

    // clocks with reset held over the first edge, then released just after an edge
    clocks_on = 1'b1;
    @(posedge clk_ctrl);
    #10 sample_outputs();
    #10 rst_n = 1'b1;
    // the synchroniser holds reset for two edges, then the band 0 trial presets for two
    for (int n = 0; n < 12; n++) begin
      @(posedge clk_ctrl);
      #10 sample_outputs();
      if (preset !== (n < 4) || pfd_en !== (n >= 4) || band !== 2'd0)
        fail($sformatf("edge %0d after release: preset %b pfd_en %b band %0d", n + 1, preset, pfd_en, band));
      @(posedge clk_therm);
      #10 sample_outputs();
    end
    if (preset !== 1'b0 || pfd_en !== 1'b1) fail("preset or pfd_en wrong after reset");
    if (band !== 2'b0 || trim !== 4'b0) fail("band or trim not zero after reset");

    // a second reset in mid-run
    wait_setup_point();
    rst_n = 1'b0;
    #10 sample_outputs();
    if (preset !== 1'b1 || pfd_en !== 1'b0 || therm !== 16'b0) fail("mid-run reset not applied");
    @(posedge clk_ctrl);
    #10 rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk_ctrl);
      #10 sample_outputs();
    end

    unknown_count = $countones(unknown_seen);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_count);
    if (unknown_count != 0) fail($sformatf("unknown output bits %b", unknown_seen));
    if (errors == 0) $display("PASS reset");
    else             $display("FAIL reset: %0d errors", errors);
    $finish;
  end

endmodule
