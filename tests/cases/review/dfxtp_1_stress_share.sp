* review case 1: pMOS gate-low share against gate-low-with-high-channel share, dfxtp_1 tt 25C 1.8V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.option method=gear reltol=1e-3

xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
vvpwr vpwr 0 1.8
cq q 0 2f

* clock, 10 ns period, 50% points at 10k+5 ns (rise) and 10k ns (fall)
* Edges are 0.04 ns 20-80% slews, so each ramp is 66.667 ps end to end.
vclk clk 0 pulse(0 1.8 4.96667n 66.667p 66.667p 4.93333n 10n)

* data, PRBS7 (x^7+x^6+1, seed 1), one bit per cycle, changing at the clock fall
* The 254 cycles from 10 ns to 2550 ns are two whole periods of the sequence,
* so D is high for 128 of them and changes in 128 (both shares 0.504).
vd d 0 pwl(
+ 0.00000n 0 49.96667n 0 50.03333n 1.8 69.96667n 1.8 70.03333n 0 109.96667n 0
+ 110.03333n 1.8 119.96667n 1.8 120.03333n 0 129.96667n 0 130.03333n 1.8 139.96667n 1.8
+ 140.03333n 0 169.96667n 0 170.03333n 1.8 209.96667n 1.8 210.03333n 0 229.96667n 0
+ 230.03333n 1.8 239.96667n 1.8 240.03333n 0 269.96667n 0 270.03333n 1.8 279.96667n 1.8
+ 280.03333n 0 289.96667n 0 290.03333n 1.8 309.96667n 1.8 310.03333n 0 329.96667n 0
+ 330.03333n 1.8 359.96667n 1.8 360.03333n 0 369.96667n 0 370.03333n 1.8 379.96667n 1.8
+ 380.03333n 0 389.96667n 0 390.03333n 1.8 399.96667n 1.8 400.03333n 0 419.96667n 0
+ 420.03333n 1.8 469.96667n 1.8 470.03333n 0 479.96667n 0 480.03333n 1.8 489.96667n 1.8
+ 490.03333n 0 529.96667n 0 530.03333n 1.8 559.96667n 1.8 560.03333n 0 589.96667n 0
+ 590.03333n 1.8 599.96667n 1.8 600.03333n 0 619.96667n 0 620.03333n 1.8 629.96667n 1.8
+ 630.03333n 0 649.96667n 0 650.03333n 1.8 669.96667n 1.8 670.03333n 0 679.96667n 0
+ 680.03333n 1.8 699.96667n 1.8 700.03333n 0 709.96667n 0 710.03333n 1.8 719.96667n 1.8
+ 720.03333n 0 729.96667n 0 730.03333n 1.8 749.96667n 1.8 750.03333n 0 759.96667n 0
+ 760.03333n 1.8 799.96667n 1.8 800.03333n 0 809.96667n 0 810.03333n 1.8 829.96667n 1.8
+ 830.03333n 0 859.96667n 0 860.03333n 1.8 879.96667n 1.8 880.03333n 0 889.96667n 0
+ 890.03333n 1.8 899.96667n 1.8 900.03333n 0 919.96667n 0 920.03333n 1.8 929.96667n 1.8
+ 930.03333n 0 939.96667n 0 940.03333n 1.8 969.96667n 1.8 970.03333n 0 979.96667n 0
+ 980.03333n 1.8 1009.96667n 1.8 1010.03333n 0 1029.96667n 0 1030.03333n 1.8 1049.96667n 1.8
+ 1050.03333n 0 1069.96667n 0 1070.03333n 1.8 1079.96667n 1.8 1080.03333n 0 1089.96667n 0
+ 1090.03333n 1.8 1099.96667n 1.8 1100.03333n 0 1109.96667n 0 1110.03333n 1.8 1119.96667n 1.8
+ 1120.03333n 0 1129.96667n 0 1130.03333n 1.8 1199.96667n 1.8 1200.03333n 0 1259.96667n 0
+ 1260.03333n 1.8 1269.96667n 1.8 1270.03333n 0 1319.96667n 0 1320.03333n 1.8 1339.96667n 1.8
+ 1340.03333n 0 1379.96667n 0 1380.03333n 1.8 1389.96667n 1.8 1390.03333n 0 1399.96667n 0
+ 1400.03333n 1.8 1409.96667n 1.8 1410.03333n 0 1439.96667n 0 1440.03333n 1.8 1479.96667n 1.8
+ 1480.03333n 0 1499.96667n 0 1500.03333n 1.8 1509.96667n 1.8 1510.03333n 0 1539.96667n 0
+ 1540.03333n 1.8 1549.96667n 1.8 1550.03333n 0 1559.96667n 0 1560.03333n 1.8 1579.96667n 1.8
+ 1580.03333n 0 1599.96667n 0 1600.03333n 1.8 1629.96667n 1.8 1630.03333n 0 1639.96667n 0
+ 1640.03333n 1.8 1649.96667n 1.8 1650.03333n 0 1659.96667n 0 1660.03333n 1.8 1669.96667n 1.8
+ 1670.03333n 0 1689.96667n 0 1690.03333n 1.8 1739.96667n 1.8 1740.03333n 0 1749.96667n 0
+ 1750.03333n 1.8 1759.96667n 1.8 1760.03333n 0 1799.96667n 0 1800.03333n 1.8 1829.96667n 1.8
+ 1830.03333n 0 1859.96667n 0 1860.03333n 1.8 1869.96667n 1.8 1870.03333n 0 1889.96667n 0
+ 1890.03333n 1.8 1899.96667n 1.8 1900.03333n 0 1919.96667n 0 1920.03333n 1.8 1939.96667n 1.8
+ 1940.03333n 0 1949.96667n 0 1950.03333n 1.8 1969.96667n 1.8 1970.03333n 0 1979.96667n 0
+ 1980.03333n 1.8 1989.96667n 1.8 1990.03333n 0 1999.96667n 0 2000.03333n 1.8 2019.96667n 1.8
+ 2020.03333n 0 2029.96667n 0 2030.03333n 1.8 2069.96667n 1.8 2070.03333n 0 2079.96667n 0
+ 2080.03333n 1.8 2099.96667n 1.8 2100.03333n 0 2129.96667n 0 2130.03333n 1.8 2149.96667n 1.8
+ 2150.03333n 0 2159.96667n 0 2160.03333n 1.8 2169.96667n 1.8 2170.03333n 0 2189.96667n 0
+ 2190.03333n 1.8 2199.96667n 1.8 2200.03333n 0 2209.96667n 0 2210.03333n 1.8 2239.96667n 1.8
+ 2240.03333n 0 2249.96667n 0 2250.03333n 1.8 2279.96667n 1.8 2280.03333n 0 2299.96667n 0
+ 2300.03333n 1.8 2319.96667n 1.8 2320.03333n 0 2339.96667n 0 2340.03333n 1.8 2349.96667n 1.8
+ 2350.03333n 0 2359.96667n 0 2360.03333n 1.8 2369.96667n 1.8 2370.03333n 0 2379.96667n 0
+ 2380.03333n 1.8 2389.96667n 1.8 2390.03333n 0 2399.96667n 0 2400.03333n 1.8 2469.96667n 1.8
+ 2470.03333n 0 2529.96667n 0 2530.03333n 1.8 2539.96667n 1.8 2540.03333n 0
+ )

.control
set num_threads=1
tran 1p 2550n 0 4.87p

* stimulus shares over the window
let high = v(d) gt 0.9
meas tran d_high_time integ high from=10n to=2550n
let d_high = d_high_time / 2540n
let low = v(clk) lt 0.9
meas tran clk_low_time integ low from=10n to=2550n
let clk_low = clk_low_time / 2540n
let high = v(q) gt 0.9
meas tran q_high_time integ high from=10n to=2550n
let q_high = q_high_time / 2540n
print d_high clk_low q_high

* per pMOS, named gate:source:drain as the netlist orders them
* low is the share with the gate below VDD/2, stress also needs source or drain above VDD/2.
echo x2 = a_27_47:a_466_413:a_561_413
let low = v(xdut.a_27_47) lt 0.9
let stress = low and ((v(xdut.a_466_413) gt 0.9) or (v(xdut.a_561_413) gt 0.9))
meas tran x2_low_time integ low from=10n to=2550n
meas tran x2_stress_time integ stress from=10n to=2550n
let x2_low = x2_low_time / 2540n
let x2_stress = x2_stress_time / 2540n
let x2_diff = x2_low - x2_stress
print x2_low x2_stress x2_diff

echo x3 = clk:a_27_47:vpwr
let low = v(clk) lt 0.9
let stress = low and ((v(xdut.a_27_47) gt 0.9) or (v(vpwr) gt 0.9))
meas tran x3_low_time integ low from=10n to=2550n
meas tran x3_stress_time integ stress from=10n to=2550n
let x3_low = x3_low_time / 2540n
let x3_stress = x3_stress_time / 2540n
let x3_diff = x3_low - x3_stress
print x3_low x3_stress x3_diff

echo x4 = a_1059_315:vpwr:q
let low = v(xdut.a_1059_315) lt 0.9
let stress = low and ((v(vpwr) gt 0.9) or (v(q) gt 0.9))
meas tran x4_low_time integ low from=10n to=2550n
meas tran x4_stress_time integ stress from=10n to=2550n
let x4_low = x4_low_time / 2540n
let x4_stress = x4_stress_time / 2540n
let x4_diff = x4_low - x4_stress
print x4_low x4_stress x4_diff

echo x5 = d:vpwr:a_381_47
let low = v(d) lt 0.9
let stress = low and ((v(vpwr) gt 0.9) or (v(xdut.a_381_47) gt 0.9))
meas tran x5_low_time integ low from=10n to=2550n
meas tran x5_stress_time integ stress from=10n to=2550n
let x5_low = x5_low_time / 2540n
let x5_stress = x5_stress_time / 2540n
let x5_diff = x5_low - x5_stress
print x5_low x5_stress x5_diff

echo x7 = a_891_413:a_1059_315:vpwr
let low = v(xdut.a_891_413) lt 0.9
let stress = low and ((v(xdut.a_1059_315) gt 0.9) or (v(vpwr) gt 0.9))
meas tran x7_low_time integ low from=10n to=2550n
meas tran x7_stress_time integ stress from=10n to=2550n
let x7_low = x7_low_time / 2540n
let x7_stress = x7_stress_time / 2540n
let x7_diff = x7_low - x7_stress
print x7_low x7_stress x7_diff

echo x8 = a_193_47:a_381_47:a_466_413
let low = v(xdut.a_193_47) lt 0.9
let stress = low and ((v(xdut.a_381_47) gt 0.9) or (v(xdut.a_466_413) gt 0.9))
meas tran x8_low_time integ low from=10n to=2550n
meas tran x8_stress_time integ stress from=10n to=2550n
let x8_low = x8_low_time / 2540n
let x8_stress = x8_stress_time / 2540n
let x8_diff = x8_low - x8_stress
print x8_low x8_stress x8_diff

echo x9 = a_634_159:a_561_413:vpwr
let low = v(xdut.a_634_159) lt 0.9
let stress = low and ((v(xdut.a_561_413) gt 0.9) or (v(vpwr) gt 0.9))
meas tran x9_low_time integ low from=10n to=2550n
meas tran x9_stress_time integ stress from=10n to=2550n
let x9_low = x9_low_time / 2540n
let x9_stress = x9_stress_time / 2540n
let x9_diff = x9_low - x9_stress
print x9_low x9_stress x9_diff

echo x11 = a_466_413:vpwr:a_634_159
let low = v(xdut.a_466_413) lt 0.9
let stress = low and ((v(vpwr) gt 0.9) or (v(xdut.a_634_159) gt 0.9))
meas tran x11_low_time integ low from=10n to=2550n
meas tran x11_stress_time integ stress from=10n to=2550n
let x11_low = x11_low_time / 2540n
let x11_stress = x11_stress_time / 2540n
let x11_diff = x11_low - x11_stress
print x11_low x11_stress x11_diff

echo x12 = a_193_47:a_891_413:a_975_413
let low = v(xdut.a_193_47) lt 0.9
let stress = low and ((v(xdut.a_891_413) gt 0.9) or (v(xdut.a_975_413) gt 0.9))
meas tran x12_low_time integ low from=10n to=2550n
meas tran x12_stress_time integ stress from=10n to=2550n
let x12_low = x12_low_time / 2540n
let x12_stress = x12_stress_time / 2540n
let x12_diff = x12_low - x12_stress
print x12_low x12_stress x12_diff

echo x15 = a_27_47:a_634_159:a_891_413
let low = v(xdut.a_27_47) lt 0.9
let stress = low and ((v(xdut.a_634_159) gt 0.9) or (v(xdut.a_891_413) gt 0.9))
meas tran x15_low_time integ low from=10n to=2550n
meas tran x15_stress_time integ stress from=10n to=2550n
let x15_low = x15_low_time / 2540n
let x15_stress = x15_stress_time / 2540n
let x15_diff = x15_low - x15_stress
print x15_low x15_stress x15_diff

echo x17 = a_1059_315:a_975_413:vpwr
let low = v(xdut.a_1059_315) lt 0.9
let stress = low and ((v(xdut.a_975_413) gt 0.9) or (v(vpwr) gt 0.9))
meas tran x17_low_time integ low from=10n to=2550n
meas tran x17_stress_time integ stress from=10n to=2550n
let x17_low = x17_low_time / 2540n
let x17_stress = x17_stress_time / 2540n
let x17_diff = x17_low - x17_stress
print x17_low x17_stress x17_diff

echo x19 = a_27_47:vpwr:a_193_47
let low = v(xdut.a_27_47) lt 0.9
let stress = low and ((v(vpwr) gt 0.9) or (v(xdut.a_193_47) gt 0.9))
meas tran x19_low_time integ low from=10n to=2550n
meas tran x19_stress_time integ stress from=10n to=2550n
let x19_low = x19_low_time / 2540n
let x19_stress = x19_stress_time / 2540n
let x19_diff = x19_low - x19_stress
print x19_low x19_stress x19_diff
quit
.endc
.end
