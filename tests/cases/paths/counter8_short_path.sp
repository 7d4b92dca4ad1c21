* counter8 from clk through clock_gate, _46_ and _20_ to _46_/D, built apart from the path bench
.lib "{models}" tt
{includes}
.temp 25
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-15

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clk rises through 0.9 V at 2.5 and 7.5 ns and falls at 5 ns, 0.1 ns from 20% to 80%
vclk clk 0 pulse(0 1.8 2.416667n 0.166667n 0.166667n 2.333333n 5n)
* _46_ stores 1 at the first edge and 0 at the second
vd d46 0 pwl(0 1.8 6n 1.8 6.166667n 0)

xgate clk vpwr vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2

* the launching flop and the seven other flops on gclk, which store 0
x46 gclk d46 vpwr vgnd vgnd vpwr vpwr q0 sky130_fd_sc_hd__dfrtp_4
x40 gclk vgnd vpwr vgnd vgnd vpwr vpwr q40 sky130_fd_sc_hd__dfrtp_4
x41 gclk vgnd vpwr vgnd vgnd vpwr vpwr q41 sky130_fd_sc_hd__dfrtp_4
x42 gclk vgnd vpwr vgnd vgnd vpwr vpwr q42 sky130_fd_sc_hd__dfrtp_4
x43 gclk vgnd vpwr vgnd vgnd vpwr vpwr q43 sky130_fd_sc_hd__dfrtp_4
x44 gclk vgnd vpwr vgnd vgnd vpwr vpwr q44 sky130_fd_sc_hd__dfrtp_4
x45 gclk vgnd vpwr vgnd vgnd vpwr vpwr q45 sky130_fd_sc_hd__dfrtp_4
x47 gclk vgnd vpwr vgnd vgnd vpwr vpwr q47 sky130_fd_sc_hd__dfrtp_4

* count[0]: the inverter of the path, nand2 _21_ and nor2 _38_ on their B pins, and the port load
x20 q0 vgnd vgnd vpwr vpwr d0 sky130_fd_sc_hd__inv_1
x21 vpwr q0 vgnd vgnd vpwr vpwr y21 sky130_fd_sc_hd__nand2_1
x38 vgnd q0 vgnd vgnd vpwr vpwr y38 sky130_fd_sc_hd__nor2_1
cport q0 0 5f

* _46_/D, on a copy of the flop with its clock low
xcapture vgnd d0 vpwr vgnd vgnd vpwr vpwr qcapture sky130_fd_sc_hd__dfrtp_4

.control
set num_threads=1
tran 4.87p 10n 0 4.87p
meas tran arrival trig v(clk) val=0.9 rise=2 targ v(d0) val=0.9 rise=1 td=7.4n
echo "short.arrival = $&arrival"
quit
.endc
.end
