// Four-stage shift register of plain D flip-flops. It is the small design
// of the path check until the counter can be mapped onto our own library.

module shift4 (
    input  wire clk,
    input  wire d,
    output wire q
);

    reg [3:0] stages;

    always @(posedge clk)
        stages <= {stages[2:0], d};

    assign q = stages[3];

endmodule
