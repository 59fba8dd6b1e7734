* Slice recovery from full overdrive
.include $ROOT/spice/slice.spice
.include $ROOT/benches/reference.spice

* supply and bias
vavdd avdd 0 {vdd}
xbias avdd vbn 0 bias

* ladder from the Kelvin-sensed bench reference
xref refp refps refn refns bench_reference
xladder refp refps refn refns tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder

* clock at 1 GHz, rising edges at 0.5 ns and every 1 ns after
vclk clks 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk clks clk 50

* input ramp through tap 15, set in the control block
vin15 vin15s 0 pulse(0.75 1.01 1.8n 565p 30p 3n 10n)
rin15 vin15s vin15 50
xslice15 vin15 tap15 clk t15 vbn avdd 0 slice
xenc15 t15 0 cparasitic c=10f

.nodeset v(xbias.nb)=0.28 v(xbias.pb)=0.6 v(xbias.su)=0

.control
save clk vin15 tap15 xslice15.outp xslice15.outn

* find tap 15 at the operating point
op
let tapv = v(tap15)
setplot const
let threshold = op1.tapv
let slew = 0.46e9
let edge = 2.5e-9

* Level the ramp off 11 mV above the tap, the Nyquist tone's own peak over tap 15.
* A ramp that keeps rising overdrives the preamp back and hides most of the loss.
let top = threshold + 0.011
let large_worst = 0
let small_worst = 0
let saturated_worst = 0
let crossing = edge - 250e-12

* cross the tap at four phases of the clock, from 250 mV and from 10 mV below
repeat 4
  foreach depth 0.25 0.01
    setplot const
    let window = crossing - 100e-12
    let low = threshold - $depth
    let start = crossing - $depth / slew
    let rise = ($depth + 0.011) / slew
    alter @vin15[pulse] = [ $&low $&top $&start $&rise 30p 3n 10n ]
    tran 1p 3.2n
    let difference = v(xslice15.outp) - v(xslice15.outn)
    let overdrive = v(vin15) - v(tap15)
    meas tran input_at when overdrive=0 rise=1 td=$&window
    meas tran output_at when difference=0 rise=1 td=$&input_at
    meas tran output_before find difference at=$&start
    let recovery = 1e12 * (output_at - input_at)
    let saturated = 1e3 * output_before
    echo "crossing $&crossing s from $depth V below: $&recovery ps"

    * keep the worst figures in the constants plot
    set recovery_value = $&recovery
    set saturated_value = $&saturated
    setplot const
    if $depth gt 0.1
      let large_worst = max(large_worst, $recovery_value)
      let saturated_worst = min(saturated_worst, $saturated_value)
    else
      let small_worst = max(small_worst, $recovery_value)
    end
  end
  let crossing = crossing + 100e-12
end

let recovery_ps = large_worst
let recovery_small_ps = small_worst
let recovery_excess_ps = recovery_ps - recovery_small_ps
let saturated_mv = saturated_worst
print recovery_ps recovery_small_ps recovery_excess_ps saturated_mv
.endc
.end
