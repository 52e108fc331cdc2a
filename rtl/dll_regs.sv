module dll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic [7:0] cash,
  input  logic [1:0] coin_count,
  input  logic [7:0] position,
  input  logic [1:0] band,
  input  logic       lock,
  input  logic       loss_of_lock,
  input  logic       cal_fail,
  input  logic       settled,
  input  logic [3:0] state,
  input  logic       manual,

  output logic [1:0] mode,
  output logic [1:0] mode_next,
  output logic       restart,
  output logic [3:0] trim,
  output logic       load_cash,
  output logic       load_coin,
  output logic [7:0] load_cash_value,
  output logic [1:0] load_coin_value,
  output logic [1:0] load_band_value
);

  localparam logic [2:0] ADDR_MODE      = 3'd0;
  localparam logic [2:0] ADDR_TRIM      = 3'd1;
  localparam logic [2:0] ADDR_CASH      = 3'd2;
  localparam logic [2:0] ADDR_COIN_BAND = 3'd3;
  localparam logic [2:0] ADDR_STATUS    = 3'd4;
  localparam logic [2:0] ADDR_POSITION  = 3'd5;

  localparam logic [1:0] MODE_RUN = 2'd0;

  logic write_mode, write_trim, write_cash, write_coin_band;

  assign write_mode      = reg_we && reg_addr == ADDR_MODE;
  assign write_trim      = reg_we && reg_addr == ADDR_TRIM;
  assign write_cash      = reg_we && reg_addr == ADDR_CASH;
  assign write_coin_band = reg_we && reg_addr == ADDR_COIN_BAND;

  // mode 3 is reserved and leaves the mode as it is
  assign mode_next = (write_mode && reg_wdata[1:0] != 2'd3) ? reg_wdata[1:0] : mode;
  assign restart   = write_mode && reg_wdata[2];

  // code preset, in the manual state only, so a failed state keeps its codes
  // out-of-range cash (192 and up) or coin (above 3) rejects the whole write
  assign load_cash       = write_cash && manual && reg_wdata < 8'd192;
  assign load_coin       = write_coin_band && manual && reg_wdata[2:0] <= 3'd3;
  assign load_cash_value = reg_wdata;
  assign load_coin_value = reg_wdata[1:0];
  assign load_band_value = reg_wdata[5:4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= MODE_RUN;
      trim <= '0;
    end else begin
      mode <= mode_next;
      if (write_trim) trim <= reg_wdata[3:0];
    end
  end

  // readback
  always_comb begin
    case (reg_addr)
      ADDR_MODE:      reg_rdata = {6'b0, mode};
      ADDR_TRIM:      reg_rdata = {4'b0, trim};
      ADDR_CASH:      reg_rdata = cash;
      ADDR_COIN_BAND: reg_rdata = {2'b0, band, 2'b0, coin_count};
      ADDR_STATUS:    reg_rdata = {state, settled, cal_fail, loss_of_lock, lock};
      ADDR_POSITION:  reg_rdata = position;
      default:        reg_rdata = '0;
    endcase
  end

endmodule
