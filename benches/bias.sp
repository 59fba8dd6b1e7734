* Bias start-up from fast and slow supply ramps

* fast ramp, 10 ns
vfast fast 0 pwl(0 0 10n {vdd})
xbiasfast fast vbnfast 0 bias
vdrainfast drainfast 0 dc 0.35
xt1f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt2f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt3f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt4f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt5f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt6f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt7f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt8f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt9f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt10f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt11f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt12f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt13f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt14f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt15f drainfast vbnfast 0 0 sg13_lv_nmos w=40u l=1u ng=40

* slow ramp, 100 us
vslow slow 0 pwl(0 0 100u {vdd})
xbiasslow slow vbnslow 0 bias
vdrainslow drainslow 0 dc 0.35
xt1s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt2s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt3s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt4s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt5s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt6s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt7s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt8s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt9s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt10s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt11s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt12s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt13s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt14s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40
xt15s drainslow vbnslow 0 0 sg13_lv_nmos w=40u l=1u ng=40

.control
save fast slow vbnfast vbnslow xbiasfast.su @vdrainfast[i] @vdrainslow[i]
tran 20n 102u

* settle times against the final value
let last = length(time) - 1
let currentfast = -@vdrainfast[i]
let currentslow = -@vdrainslow[i]
let finalfast = currentfast[last]
let finalslow = currentslow[last]
let outfast = abs(currentfast - finalfast) gt 0.05 * finalfast
let outslow = abs(currentslow - finalslow) gt 0.05 * finalslow
let settlefast = vecmax(time * outfast)
let settleslow = vecmax(time * outslow)

* supply at 95 percent
let supply = fast[last]
let lowfast = fast lt 0.95 * supply
let lowslow = slow lt 0.95 * supply
let readyfast = vecmax(time * lowfast)
let readyslow = vecmax(time * lowslow)

let startupfast = 1e9 * (settlefast - readyfast)
let startupslow = 1e9 * (settleslow - readyslow)
* a current settled before the supply counts as zero
let startupfast = startupfast * (startupfast gt 0)
let startupslow = startupslow * (startupslow gt 0)
let startup_ns = startupfast
if startupslow gt startupfast
  let startup_ns = startupslow
end

* final tail currents, the lower of the two ramps
let tailfast_ua = 1e6 * finalfast / 15
let tailslow_ua = 1e6 * finalslow / 15
let tail_ua = tailfast_ua
if tailslow_ua lt tailfast_ua
  let tail_ua = tailslow_ua
end

* fail a reference that did not start
* Settling is timed against each run's own final current, so a reference
* that stays off reads as settled at once. A tail under half the design
* 200 uA, or two ramps that end more than 5% apart, counts as no start-up
* and reads as the whole run.
let spread = 2 * abs(finalfast - finalslow) / (abs(finalfast) + abs(finalslow) + 1e-12)
let started = (tail_ua ge 100) * (spread le 0.05)
if started eq 0
  let startup_ns = 1e9 * time[last]
end
let tail_spread_pct = 100 * spread
let vbn_v = vbnfast[last]

* start-up node, near VSS once the branch is off
let startup_node_mv = 1e3 * v(xbiasfast.su)[last]
print startupfast startupslow startup_ns tailfast_ua tailslow_ua tail_ua tail_spread_pct started vbn_v startup_node_mv
.endc
.end
