* review case 2: GCLK peak against a fixed-time sample as GATE falls before CLK, dlclkp_2 tt 25C 1.8V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__dlclkp_2.spice"
.temp 25
.option method=gear reltol=1e-3

xdut clk gate 0 0 vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2
vvpwr vpwr 0 1.8
cgclk gclk 0 2f

* CLK rises through 50% at 2 ns and stays high
* Both inputs have 0.04 ns 20-80% slews, so each ramp is 66.667 ps end to end.
vclk clk 0 pwl(0 0 1.96667n 0 2.03333n 1.8)
vgate gate 0 pwl(0 1.8 1.96667n 1.8 2.03333n 0)

.control
set num_threads=1

* GATE 50% point tg before the CLK 50% point, 0 to 300 ps in 10 ps steps,
* then 1 ps steps across the band where the coarse sweep shows a runt pulse.
* Loop vectors live in the const plot, so they survive each tran and destroy.
* The ramp goes in as a vector because $& text keeps only six digits.
compose ramp values 0 1.8 0 1.8 0 0
compose first values 0 140
compose pitch values 10 1
compose count values 30 20
let sweep = 0
while sweep le 1
  let first_ps = first[sweep]
  let pitch_ps = pitch[sweep]
  let last_index = count[sweep]
  echo sweep = $&sweep pitch_ps = $&pitch_ps
  let index = 0
  while index le last_index
    let tg_ps = first_ps + index * pitch_ps
    let ramp[2] = 2n - tg_ps * 1p - 33.333p
    let ramp[4] = 2n - tg_ps * 1p + 33.333p
    alter @vgate[pwl] = ramp
    tran 1p 2.4n 0 4.87p
    meas tran peak max v(gclk) from=2n to=3n
    meas tran sample find v(gclk) at=2.3n
    echo tg_ps = $&tg_ps peak = $&peak sample = $&sample
    destroy all
    let index = index + 1
  end
  let sweep = sweep + 1
end
quit
.endc
.end
