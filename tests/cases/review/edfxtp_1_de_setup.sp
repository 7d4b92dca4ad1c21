* review case 3: Q response as DE falls before CLK with Q=0 and D=1, edfxtp_1 tt 25C 1.8V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__edfxtp_1.spice"
.temp 25
.option method=gear reltol=1e-3

xdut clk d de 0 0 vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
vvpwr vpwr 0 1.8
cq q 0 2f

* CLK 50% points at 1 ns (loads Q=0), 3.5 ns (fall) and 6 ns (the edge under test)
* D rises at 2 ns, after the first edge's hold. DE falls at 6 ns - t.
* Every input has a 0.04 ns 20-80% slew, so each ramp is 66.667 ps end to end.
vclk clk 0 pwl(0 0 0.96667n 0 1.03333n 1.8 3.46667n 1.8 3.53333n 0 5.96667n 0 6.03333n 1.8)
vd d 0 pwl(0 0 1.96667n 0 2.03333n 1.8)
vde de 0 pwl(0 1.8 5.96667n 1.8 6.03333n 0)

.control
set num_threads=1

* t from -100 ps to 400 ps in 10 ps steps, then 1 ps and 0.005 ps steps up to
* the edge where Q stops loading the 1. The finest sweep only brackets that edge,
* whose exact place moves with the solver tolerances.
* Loop vectors live in the const plot, so they survive each tran and destroy.
* The ramp goes in as a vector because $& text keeps only six digits.
compose ramp values 0 1.8 0 1.8 0 0
compose first values -100 230 230.95
compose pitch values 10 1 0.005
compose count values 50 10 10
let sweep = 0
while sweep le 2
  let first_ps = first[sweep]
  let pitch_ps = pitch[sweep]
  let last_index = count[sweep]
  echo sweep = $&sweep pitch_ps = $&pitch_ps
  let index = 0
  while index le last_index
    let t_ps = first_ps + index * pitch_ps
    let ramp[2] = 6n - t_ps * 1p - 33.333p
    let ramp[4] = 6n - t_ps * 1p + 33.333p
    alter @vde[pwl] = ramp
    tran 1p 8.05n 0 4.87p
    meas tran before find v(q) at=5.9n
    meas tran peak max v(q) from=6n to=8n
    meas tran final find v(q) at=8n
    let above = v(q) gt 0.9
    meas tran crossed max above from=6n to=8n
    if crossed gt 0
      meas tran rise_at when v(q)=0.9 rise=1 td=6n
      let delay_ps = (rise_at - 6n) / 1p
      echo t_ps = $&t_ps before = $&before peak = $&peak final = $&final crossed = 1 delay_ps = $&delay_ps
    else
      echo t_ps = $&t_ps before = $&before peak = $&peak final = $&final crossed = 0 delay_ps = none
    end
    destroy all
    let index = index + 1
  end
  let sweep = sweep + 1
end
quit
.endc
.end
