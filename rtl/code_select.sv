(* keep_hierarchy *)
module code_select (
  input  logic        down,
  input  logic [27:0] code_if_up,
  input  logic [27:0] code_if_down,
  output logic [27:0] code_next
);

  // Synthesis keeps this module whole, so late meets only this 2:1 select and is never folded into
  // the decode ahead of it, where it would arrive too late at the slow corner.
  assign code_next = down ? code_if_down : code_if_up;

endmodule
