/* shift4 in the form Yosys write_verilog -noattr gives it */

module shift4(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire [3:0] stages;
  sky130_fd_sc_hd__dfxtp_1 _0_ (
    .CLK(clk),
    .D(d),
    .Q(stages[0])
  );
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(clk),
    .D(stages[0]),
    .Q(stages[1])
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(clk),
    .D(stages[1]),
    .Q(stages[2])
  );
  sky130_fd_sc_hd__dfxtp_1 _3_ (
    .CLK(clk),
    .D(stages[2]),
    .Q(stages[3])
  );
  assign q = stages[3];
endmodule
