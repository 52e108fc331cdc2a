module escalator_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       down,
  input  logic       hold,
  input  logic       fast,
  input  logic       load_cash,
  input  logic       load_coin,
  input  logic [7:0] load_cash_value,
  input  logic [1:0] load_coin_value,
  output logic [7:0] cash,
  output logic [2:0] coin,
  output logic [7:0] position,
  output logic [7:0] position_if_up,
  output logic [7:0] position_if_down,
  output logic [7:0] cash_if_up,
  output logic [7:0] cash_if_down
);

  localparam int unsigned CASH_SPAN = 192;

  function automatic logic [7:0] wrap_add(input logic [7:0] value, input logic [3:0] amount);
    logic [8:0] sum;
    sum = {1'b0, value} + {5'b0, amount};
    return (sum >= 9'(CASH_SPAN)) ? 8'(sum - 9'(CASH_SPAN)) : sum[7:0];
  endfunction

  function automatic logic [7:0] wrap_subtract(input logic [7:0] value, input logic [3:0] amount);
    return (value < {4'b0, amount}) ? 8'(9'(CASH_SPAN) + {1'b0, value} - {5'b0, amount})
                                    : value - {4'b0, amount};
  endfunction

  function automatic logic [1:0] coin_count(input logic [2:0] units);
    return {1'b0, units[0]} + {1'b0, units[1]} + {1'b0, units[2]};
  endfunction

  function automatic logic [2:0] coin_units(input logic [1:0] count);
    return ~(3'b111 << count);
  endfunction

  // candidate next states
  logic       loading, jumping, stepping;
  logic [2:0] coin_up, coin_down;

  assign loading  = load_cash || load_coin;
  assign jumping  = !loading && !hold && fast;
  assign stepping = !loading && !hold && !fast;

  // carry only from a full coin, borrow only from an empty one
  assign cash_if_up   = load_cash              ? load_cash_value
                      : jumping                ? wrap_add(cash, 4'd8)
                      : (stepping && coin[2])  ? wrap_add(cash, 4'd1)
                      :                          cash;
  assign cash_if_down = load_cash              ? load_cash_value
                      : jumping                ? wrap_subtract(cash, 4'd8)
                      : (stepping && !coin[0]) ? wrap_subtract(cash, 4'd1)
                      :                          cash;

  assign coin_up   = load_coin              ? coin_units(load_coin_value)
                   : (stepping && !coin[2]) ? {coin[1:0], 1'b1}
                   :                          coin;
  assign coin_down = load_coin              ? coin_units(load_coin_value)
                   : (stepping && coin[0])  ? {1'b0, coin[2:1]}
                   :                          coin;

  assign position         = wrap_add(cash, {2'b0, coin_count(coin)});
  assign position_if_up   = wrap_add(cash_if_up, {2'b0, coin_count(coin_up)});
  assign position_if_down = wrap_add(cash_if_down, {2'b0, coin_count(coin_down)});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cash <= '0;
      coin <= '0;
    end else begin
      cash <= down ? cash_if_down : cash_if_up;
      coin <= down ? coin_down : coin_up;
    end
  end

endmodule
