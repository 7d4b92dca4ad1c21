// Eight-bit counter whose clock is gated by one integrated clock gate

module counter8 (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       enable,
    output wire [7:0] count
);

    wire gated_clk;
    reg  [7:0] value;

    // The clock gate is instantiated here, so Yosys keeps it as a library cell.
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

    always @(posedge gated_clk or negedge reset_b)
        if (!reset_b)
            value <= 8'd0;
        else
            value <= value + 8'd1;

    assign count = value;

endmodule
