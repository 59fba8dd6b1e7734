Rollcheck converter at the Nyquist tone
.include $ROOT/benches/reference.spice
.include $ROOT/spice/rollcheck.spice
.include $ROOT/spice/encoder_cosim.spice
.include $ROOT/benches/converter_sources.spice

* Tone at 31/64 of the clock, -0.5 dBFS, through 50 ohm
.param tone_frequency={31/64/period} tone_amplitude=0.151 tone_offset=0.86 tone_degrees=23
vtone tone_source 0 sin({tone_offset} {tone_amplitude} {tone_frequency} 0 0 {tone_degrees})
rtone tone_source vin 50

* Test mode after nine clocks of warm-up, for 120 clocks
* DOUT keeps its own path in test mode, so the record and the kept codes
* come from the same clocks.
.param test_start={9*period+0.2n} stop={test_start+122*period}
vtest test_source 0 pwl(0 0 {test_start} 0 {test_start+clock_edge} {dvdd})
rtest test_source test 50

xconverter vin refp refps refn refns clk rst_n test dclk dout3 dout2 dout1 dout0
+ tout3 tout2 tout1 tout0 tstb avdd dvdd 0 rollcheck

.tran 5p {stop}
.control
save v(clk) v(tone_source) v(rst_n) v(test) v(dclk) v(tstb) v(xconverter.clkd) v(xconverter.xarray.tap8)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(tout3) v(tout2) v(tout1) v(tout0)
+ v(xconverter.t1) v(xconverter.t2) v(xconverter.t3) v(xconverter.t4) v(xconverter.t5)
+ v(xconverter.t6) v(xconverter.t7) v(xconverter.t8) v(xconverter.t9) v(xconverter.t10)
+ v(xconverter.t11) v(xconverter.t12) v(xconverter.t13) v(xconverter.t14) v(xconverter.t15)

* Keep the truncation error tolerance at its default of 7
* ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE
* devices, which took 75% more CPU time here without moving a figure beyond
* its noise. The encoder's bridges still set breakpoints at their edges.
set xtrtol=7
run

* Name the columns for the post script
let vsrc = v(tone_source)
let clkd = v(xconverter.clkd)
let tap8 = v(xconverter.xarray.tap8)
let t1 = v(xconverter.t1)
let t2 = v(xconverter.t2)
let t3 = v(xconverter.t3)
let t4 = v(xconverter.t4)
let t5 = v(xconverter.t5)
let t6 = v(xconverter.t6)
let t7 = v(xconverter.t7)
let t8 = v(xconverter.t8)
let t9 = v(xconverter.t9)
let t10 = v(xconverter.t10)
let t11 = v(xconverter.t11)
let t12 = v(xconverter.t12)
let t13 = v(xconverter.t13)
let t14 = v(xconverter.t14)
let t15 = v(xconverter.t15)
set wr_singlescale
set wr_vecnames
wrdata converter.txt clk vsrc rst_n test dclk clkd tstb tap8 dout3 dout2 dout1 dout0 tout3 tout2 tout1 tout0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
.endc
.end
