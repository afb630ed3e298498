// ==============================================================================
// logic_syntax.sv : a module that does not parse, for the synthesis check
// ==============================================================================
module logic_syntax (
    input  logic clk,
    output logic out
);
    always_ff @(posedge clk) out <= ~out
endmodule
