// Four-stage shift register of plain D flip-flops, the path check of a run that
// builds dfxtp_1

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
