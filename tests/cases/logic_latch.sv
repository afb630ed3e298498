// ==============================================================================
// logic_latch.sv : an explicit four-bit latch, for the synthesis check
// ==============================================================================
module logic_latch (
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);
    always_latch begin
        if (enable) held <= data;
    end
endmodule
