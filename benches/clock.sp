Rollcheck clock buffer driving the slice array
.include $ROOT/benches/reference.spice
.include $ROOT/spice/array_spine.spice

* Supplies, the clock buffer on its own source
vavdd avdd 0 {vdd}
vclock avdd_clock 0 {vdd}

* Clock at 1 GHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclk clk_source clk 50

* Input half an LSB above tap 8, so that no slice sits at balance
vin vin_source 0 0.87
rin vin_source vin 50

* References
xref refp refps refn refns bench_reference

* Bias, clock buffer and array
xbias avdd vbn 0 bias
xclock clk clka clkd avdd_clock 0 clkbuf
xarray vin refp refps refn refns clka_pin vbn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ avdd 0 array_spine

* Array clock pin on its own 0 V source, for the charge of the CLKA load
vclka clka clka_pin 0

* Encoder clock load and its route
* The routed tree's root input and route (18.7 fF at typical, flow testbench)
* and the DCLK buffer's input (3.7 fF) add to the earlier 15 fF estimate for
* the route from the clock buffer to the encoder.
xload_clkd clkd 0 cparasitic c=37.4f

* Encoder data inputs
xload_t1 t1 0 cparasitic c=3f
xload_t2 t2 0 cparasitic c=3f
xload_t3 t3 0 cparasitic c=3f
xload_t4 t4 0 cparasitic c=3f
xload_t5 t5 0 cparasitic c=3f
xload_t6 t6 0 cparasitic c=3f
xload_t7 t7 0 cparasitic c=3f
xload_t8 t8 0 cparasitic c=3f
xload_t9 t9 0 cparasitic c=3f
xload_t10 t10 0 cparasitic c=3f
xload_t11 t11 0 cparasitic c=3f
xload_t12 t12 0 cparasitic c=3f
xload_t13 t13 0 cparasitic c=3f
xload_t14 t14 0 cparasitic c=3f
xload_t15 t15 0 cparasitic c=3f

.save v(xarray.clk1) v(xarray.clk2) v(xarray.clk3) v(xarray.clk4) v(xarray.clk5)
+ v(xarray.clk6) v(xarray.clk7) v(xarray.clk8) v(xarray.clk9) v(xarray.clk10)
+ v(xarray.clk11) v(xarray.clk12) v(xarray.clk13) v(xarray.clk14) v(xarray.clk15)
+ v(clk) v(clkd) v(clka) i(vclock) i(vclka)
.tran 1p 6.3n

* CLKA rise at each slice clock pin in the fifth cycle
.meas tran rise1 when v(xarray.clk1)='vdd/2' rise=1 td=4.2n
.meas tran rise2 when v(xarray.clk2)='vdd/2' rise=1 td=4.2n
.meas tran rise3 when v(xarray.clk3)='vdd/2' rise=1 td=4.2n
.meas tran rise4 when v(xarray.clk4)='vdd/2' rise=1 td=4.2n
.meas tran rise5 when v(xarray.clk5)='vdd/2' rise=1 td=4.2n
.meas tran rise6 when v(xarray.clk6)='vdd/2' rise=1 td=4.2n
.meas tran rise7 when v(xarray.clk7)='vdd/2' rise=1 td=4.2n
.meas tran rise8 when v(xarray.clk8)='vdd/2' rise=1 td=4.2n
.meas tran rise9 when v(xarray.clk9)='vdd/2' rise=1 td=4.2n
.meas tran rise10 when v(xarray.clk10)='vdd/2' rise=1 td=4.2n
.meas tran rise11 when v(xarray.clk11)='vdd/2' rise=1 td=4.2n
.meas tran rise12 when v(xarray.clk12)='vdd/2' rise=1 td=4.2n
.meas tran rise13 when v(xarray.clk13)='vdd/2' rise=1 td=4.2n
.meas tran rise14 when v(xarray.clk14)='vdd/2' rise=1 td=4.2n
.meas tran rise15 when v(xarray.clk15)='vdd/2' rise=1 td=4.2n
.meas tran clock_skew_ps param='1e12*(
+ max(max(max(max(rise1,rise2),max(rise3,rise4)),max(max(rise5,rise6),max(rise7,rise8))),
+ max(max(max(rise9,rise10),max(rise11,rise12)),max(max(rise13,rise14),rise15)))
+ - min(min(min(min(rise1,rise2),min(rise3,rise4)),min(min(rise5,rise6),min(rise7,rise8))),
+ min(min(min(rise9,rise10),min(rise11,rise12)),min(min(rise13,rise14),rise15))))'

* 10-90% CLKA rise at each slice clock pin
.meas tran edge1 trig v(xarray.clk1) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk1) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge2 trig v(xarray.clk2) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk2) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge3 trig v(xarray.clk3) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk3) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge4 trig v(xarray.clk4) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk4) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge5 trig v(xarray.clk5) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk5) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge6 trig v(xarray.clk6) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk6) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge7 trig v(xarray.clk7) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk7) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge8 trig v(xarray.clk8) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk8) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge9 trig v(xarray.clk9) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk9) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge10 trig v(xarray.clk10) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk10) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge11 trig v(xarray.clk11) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk11) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge12 trig v(xarray.clk12) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk12) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge13 trig v(xarray.clk13) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk13) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge14 trig v(xarray.clk14) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk14) val='0.9*vdd' rise=1 td=4.2n
.meas tran edge15 trig v(xarray.clk15) val='0.1*vdd' rise=1 td=4.2n targ v(xarray.clk15) val='0.9*vdd' rise=1 td=4.2n
.meas tran clock_edge_ps param='1e12*
+ max(max(max(max(edge1,edge2),max(edge3,edge4)),max(max(edge5,edge6),max(edge7,edge8))),
+ max(max(max(edge9,edge10),max(edge11,edge12)),max(max(edge13,edge14),edge15)))'

* CLKA fall and the next rise at each slice clock pin
.meas tran fall1 when v(xarray.clk1)='vdd/2' fall=1 td=4.2n
.meas tran fall2 when v(xarray.clk2)='vdd/2' fall=1 td=4.2n
.meas tran fall3 when v(xarray.clk3)='vdd/2' fall=1 td=4.2n
.meas tran fall4 when v(xarray.clk4)='vdd/2' fall=1 td=4.2n
.meas tran fall5 when v(xarray.clk5)='vdd/2' fall=1 td=4.2n
.meas tran fall6 when v(xarray.clk6)='vdd/2' fall=1 td=4.2n
.meas tran fall7 when v(xarray.clk7)='vdd/2' fall=1 td=4.2n
.meas tran fall8 when v(xarray.clk8)='vdd/2' fall=1 td=4.2n
.meas tran fall9 when v(xarray.clk9)='vdd/2' fall=1 td=4.2n
.meas tran fall10 when v(xarray.clk10)='vdd/2' fall=1 td=4.2n
.meas tran fall11 when v(xarray.clk11)='vdd/2' fall=1 td=4.2n
.meas tran fall12 when v(xarray.clk12)='vdd/2' fall=1 td=4.2n
.meas tran fall13 when v(xarray.clk13)='vdd/2' fall=1 td=4.2n
.meas tran fall14 when v(xarray.clk14)='vdd/2' fall=1 td=4.2n
.meas tran fall15 when v(xarray.clk15)='vdd/2' fall=1 td=4.2n
.meas tran next1 when v(xarray.clk1)='vdd/2' rise=2 td=4.2n
.meas tran next2 when v(xarray.clk2)='vdd/2' rise=2 td=4.2n
.meas tran next3 when v(xarray.clk3)='vdd/2' rise=2 td=4.2n
.meas tran next4 when v(xarray.clk4)='vdd/2' rise=2 td=4.2n
.meas tran next5 when v(xarray.clk5)='vdd/2' rise=2 td=4.2n
.meas tran next6 when v(xarray.clk6)='vdd/2' rise=2 td=4.2n
.meas tran next7 when v(xarray.clk7)='vdd/2' rise=2 td=4.2n
.meas tran next8 when v(xarray.clk8)='vdd/2' rise=2 td=4.2n
.meas tran next9 when v(xarray.clk9)='vdd/2' rise=2 td=4.2n
.meas tran next10 when v(xarray.clk10)='vdd/2' rise=2 td=4.2n
.meas tran next11 when v(xarray.clk11)='vdd/2' rise=2 td=4.2n
.meas tran next12 when v(xarray.clk12)='vdd/2' rise=2 td=4.2n
.meas tran next13 when v(xarray.clk13)='vdd/2' rise=2 td=4.2n
.meas tran next14 when v(xarray.clk14)='vdd/2' rise=2 td=4.2n
.meas tran next15 when v(xarray.clk15)='vdd/2' rise=2 td=4.2n

* Shortest high and low time of CLKA over the slices
.meas tran high1 param='fall1 - rise1'
.meas tran high2 param='fall2 - rise2'
.meas tran high3 param='fall3 - rise3'
.meas tran high4 param='fall4 - rise4'
.meas tran high5 param='fall5 - rise5'
.meas tran high6 param='fall6 - rise6'
.meas tran high7 param='fall7 - rise7'
.meas tran high8 param='fall8 - rise8'
.meas tran high9 param='fall9 - rise9'
.meas tran high10 param='fall10 - rise10'
.meas tran high11 param='fall11 - rise11'
.meas tran high12 param='fall12 - rise12'
.meas tran high13 param='fall13 - rise13'
.meas tran high14 param='fall14 - rise14'
.meas tran high15 param='fall15 - rise15'
.meas tran low1 param='next1 - fall1'
.meas tran low2 param='next2 - fall2'
.meas tran low3 param='next3 - fall3'
.meas tran low4 param='next4 - fall4'
.meas tran low5 param='next5 - fall5'
.meas tran low6 param='next6 - fall6'
.meas tran low7 param='next7 - fall7'
.meas tran low8 param='next8 - fall8'
.meas tran low9 param='next9 - fall9'
.meas tran low10 param='next10 - fall10'
.meas tran low11 param='next11 - fall11'
.meas tran low12 param='next12 - fall12'
.meas tran low13 param='next13 - fall13'
.meas tran low14 param='next14 - fall14'
.meas tran low15 param='next15 - fall15'
.meas tran clka_high_ps param='1e12*
+ min(min(min(min(high1,high2),min(high3,high4)),min(min(high5,high6),min(high7,high8))),
+ min(min(min(high9,high10),min(high11,high12)),min(min(high13,high14),high15)))'
.meas tran clka_low_ps param='1e12*
+ min(min(min(min(low1,low2),min(low3,low4)),min(min(low5,low6),min(low7,low8))),
+ min(min(min(low9,low10),min(low11,low12)),min(min(low13,low14),low15)))'

* CLKD rise that follows the fifth CLK fall
.meas tran clkd_rise when v(clkd)='vdd/2' rise=1 td=4.7n
.meas tran clkd_after_clka_ps param='1e12*(clkd_rise - rise8)'

* CLKD rise after the CLK pin
* CLKD follows STAGE1, not CLKA, so a later CLKA rise can't buy CLKD lag.
* DCLK must still rise inside the period after CLK, or DOUT's latency
* counted from CLK grows by one clock at the slow corners only.
.meas tran clk_rise when v(clk)='vdd/2' rise=1 td=4.1n
.meas tran clkd_after_clk_ps param='1e12*(clkd_rise - clk_rise)'

* Clock buffer supply over three whole cycles
.meas tran clock_supply avg i(vclock) from=3.2n to=6.2n
.meas tran clock_ua param='-1e6*clock_supply'

* CLKA load from the charge that the array's clock pin takes on one rise
* CLK rises at 4.2 ns and falls at 4.7 ns, so the window holds one whole
* CLKA rise while CLKA settles within half a period of each CLK edge. The
* load measure fails on a zero divisor when CLKA is not settled low at the
* start and high at the end.
.meas tran clka_charge integ i(vclka) from=4.2n to=4.7n
.meas tran clka_window_start find v(clka) at=4.2n
.meas tran clka_window_end find v(clka) at=4.7n
.meas tran clka_load_ff param='1e15*clka_charge/vdd
+ /((clka_window_start < 0.02*vdd) && (clka_window_end > 0.98*vdd))'

* Buffer supply charge per cycle over the CLKA load's charge
.meas tran charge_ratio param='-clock_supply*1n/(1e-15*clka_load_ff*vdd)'
.end
