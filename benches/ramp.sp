Rollcheck slow ramp over the full input range
.include $ROOT/benches/reference.spice
.include $ROOT/spice/rollcheck.spice
.include $ROOT/spice/encoder_cosim.spice
.include $ROOT/benches/converter_sources.spice

* Ramp from 0.68 to 1.04 V, 2.8 mV a clock, through 50 ohm
.param ramp_start=8n ramp_end={ramp_start+128*period} stop={ramp_end+8*period}
vramp ramp_source 0 pwl(0 0.68 {ramp_start} 0.68 {ramp_end} 1.04)
rramp ramp_source vin 50
vtest test 0 0

xconverter vin refp refps refn refns clk rst_n test dclk dout3 dout2 dout1 dout0
+ tout3 tout2 tout1 tout0 tstb avdd dvdd 0 rollcheck

.tran 5p {stop}
.control
save v(clk) v(rst_n) v(dclk) v(dout3) v(dout2) v(dout1) v(dout0) v(ramp_source)

* Keep the truncation error tolerance at its default of 7, as the converter
* bench does, because ngspice lowers it to 1 when the deck holds XSPICE devices
set xtrtol=7
run
let vsrc = v(ramp_source)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt clk rst_n dclk dout3 dout2 dout1 dout0 vsrc
.endc
.end
