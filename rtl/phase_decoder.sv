module phase_decoder (
  input  logic        clk_ctrl,
  input  logic        clk_therm,
  input  logic        rst_n,
  input  logic        down,
  input  logic [7:0]  position_if_up,
  input  logic [7:0]  position_if_down,
  output logic [5:0]  sel_even,
  output logic [5:0]  sel_odd,
  output logic [15:0] therm
);

  typedef struct packed {
    logic [5:0]  sel_even;
    logic [5:0]  sel_odd;
    logic [15:0] therm;
  } code_t;

  // interval = position[7:4], the odd phase of every interval sits on odd input position[7:5]
  // and the even phase moves one input ahead in odd intervals
  function automatic code_t decode(input logic [7:0] position,
                                   input logic [5:0] present_even,
                                   input logic [5:0] present_odd);
    logic [4:0]  odd_weight;
    logic [2:0]  odd_input;
    logic [2:0]  even_input;
    logic [15:0] units;
    code_t       code;

    odd_weight = position[4] ? 5'd16 - {1'b0, position[3:0]} : {1'b0, position[3:0]};
    odd_input  = position[7:5];
    even_input = (position[4] && odd_input == 3'd5) ? 3'd0 : odd_input + {2'b0, position[4]};

    for (int k = 0; k < 16; k++) units[k] = 5'(k) < odd_weight;
    code.therm = units;

    // a mux without weight keeps its select until an update gives it weight
    code.sel_odd  = (odd_weight != 5'd0)  ? 6'(1) << odd_input  : present_odd;
    code.sel_even = (odd_weight != 5'd16) ? 6'(1) << even_input : present_even;
    return code;
  endfunction

  code_t code_if_up, code_if_down, code_next;
  logic [15:0] therm_staged;

  assign code_if_up   = decode(position_if_up, sel_even, sel_odd);
  assign code_if_down = decode(position_if_down, sel_even, sel_odd);

  code_select select (
    .down         (down),
    .code_if_up   (code_if_up),
    .code_if_down (code_if_down),
    .code_next    (code_next)
  );

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      sel_even     <= 6'b000001;
      sel_odd      <= 6'b000001;
      therm_staged <= '0;
    end else begin
      sel_even     <= code_next.sel_even;
      sel_odd      <= code_next.sel_odd;
      therm_staged <= code_next.therm;
    end
  end

  // clk_therm rises one input cycle after clk_ctrl, so no unit is steered through a mux that is switching
  always_ff @(posedge clk_therm or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= therm_staged;
  end

endmodule
