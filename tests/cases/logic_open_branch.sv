// ==============================================================================
// logic_open_branch.sv : an incomplete always_comb, for the synthesis check
// ==============================================================================
module logic_open_branch (
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);
    always_comb begin
        if (enable) held = data;
    end
endmodule
