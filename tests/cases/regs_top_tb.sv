// ==============================================================================
// regs_top_tb.sv : APB4 script player around the flattened dll_top
// ==============================================================================
`timescale 1ns / 1ps

// Each line of +script is "op address data" in hex. Op w writes, r reads and
// prints "r address data", c waits address cycles of hk_clk and p prints
// "p band trim irq bias_enable". The analog inputs are held low.
module regs_top_tb;

    logic                   hk_clk  = 1'b0;
    logic                   rst_n   = 1'b0;
    logic                   psel    = 1'b0;
    logic                   penable = 1'b0;
    logic                   pwrite  = 1'b0;
    logic [`ADDR_WIDTH-1:0] paddr   = '0;
    logic [31:0]            pwdata  = '0;
    logic [3:0]             pstrb   = '0;
    wire                    pready, pslverr, irq, bias_enable;
    wire  [31:0]            prdata, trim;
    wire  [6:0]             band;

    integer      script, count;
    logic [7:0]  op;
    logic [31:0] address, data;
    string       name;

    dll_top dut (
        .hk_clk      (hk_clk),
        .por_n       (rst_n),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .pprot       (3'd0),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .pstrb       (pstrb),
        .pready      (pready),
        .prdata      (prdata),
        .pslverr     (pslverr),
        .irq         (irq),
        .sample      (8'd0),
        .det         (1'b0),
        .ref_div     (1'b0),
        .vctrl_low   (1'b0),
        .vctrl_high  (1'b0),
        .cmd_ack     (1'b0),
        .wrs_ack     (1'b0),
        .bias_enable (bias_enable),
        .band        (band),
        .trim        (trim)
    );

    always #20 hk_clk = ~hk_clk;

    // ------------------------------------------------------------------------
    // APB4 transfer
    // ------------------------------------------------------------------------
    task automatic transfer(input logic write, input logic [31:0] where, inout logic [31:0] word);
        @(negedge hk_clk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = where[`ADDR_WIDTH-1:0];
        pwdata  = word;
        pstrb   = 4'hf;
        @(negedge hk_clk);
        penable = 1'b1;
        while (!pready) @(negedge hk_clk);
        if (pslverr) $display("x %08h %08h", where, word);
        if (!write) word = prdata;
        @(negedge hk_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Script
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("script=%s", name)) $fatal(1, "no +script");
        script = $fopen(name, "r");
        if (script == 0) $fatal(1, "cannot open %s", name);

        repeat (4) @(negedge hk_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge hk_clk);

        while (!$feof(script)) begin
            count = $fscanf(script, "%c %h %h\n", op, address, data);
            if (count != 3) $fatal(1, "unparsed script line");
            case (op)
                "w": transfer(1'b1, address, data);
                "r": begin
                    transfer(1'b0, address, data);
                    $display("r %08h %08h", address, data);
                end
                "c": repeat (address) @(negedge hk_clk);
                "p": $display("p %02h %08h %0d %0d", band, trim, irq, bias_enable);
                default: $fatal(1, "unknown op %c", op);
            endcase
        end
        $display("done");
        $finish;
    end

endmodule
