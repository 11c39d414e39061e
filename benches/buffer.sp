input buffer and ladder testbench

.param rsource = 50
.param ibias_bench = 17u
.param cgates = 180f

vsupply vdd 0 {vdd}
vground vss 0 0

* differential input around vincm, full-scale step at 1 ns
vdiff diff 0 dc -0.25 pwl(0 -0.25 1n -0.25 1.05n 0.25)
bplus plus 0 v = {vincm} + v(diff)/2
bminus minus 0 v = {vincm} - v(diff)/2
rplus plus vinp {rsource}
rminus minus vinn {rsource}

* references
vtopref topref 0 {vrefp}
vbotref botref 0 {vrefn}
rtopref topref refp {rsource}
rbotref botref refn {rsource}

ibias ibias vss {ibias_bench}

xbuffer vinp vinn refp refn voutp voutn vtop vbot ibias vdd vss input_buffer
xladder vtop vbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* 60 comparator signal gates of about 3 fF, estimate until slices exist
xgatesp voutp vss cparasitic c={cgates}
xgatesn voutn vss cparasitic c={cgates}

* impedance probes, zero in dc and transient
iprobeout voutp vss dc 0 ac 1
iprobetap t8 vss dc 0 ac 1

.control
set num_threads=1
save v(vdd) v(topref) v(botref) v(diff) v(vinp) v(vinn) v(refp) v(refn) v(voutp) v(voutn) v(vtop) v(vbot) v(t1) v(t8) v(t15) i(vsupply)

* transfer sweep
dc vdiff -0.3125 0.3125 3.125m

* The figures below read the sweep by index: 20 and 180 are -0.25 and 0.25 V,
* 30 and 170 the end thresholds at -7 and 7 LSB, 100 mid-scale and 196 the
* 0.3 V overrange point (vinp 0.35 V). Nothing is printed unless they are.
let sweep = v(diff)
let ok = 0
if length(sweep) = 201
  if abs(sweep[20] + 0.25) < 1u & abs(sweep[30] + 0.21875) < 1u & abs(sweep[100]) < 1u
    if abs(sweep[170] - 0.21875) < 1u & abs(sweep[180] - 0.25) < 1u & abs(sweep[196] - 0.3) < 1u
      let ok = 1
    end
  end
end

* gain and end-tap error
let vod = v(voutp) - v(voutn)
let tapdiff = v(t15) - v(t1)
let gain = (vod[180] - vod[20]) / 0.5
let span_gain = (v(vtop)[100] - v(vbot)[100]) / (v(topref)[100] - v(botref)[100])
let end_top = (vod[170] - tapdiff[170]) / gain * 1000
let end_bottom = (vod[30] + tapdiff[30]) / gain * 1000
let offset = vod[100] / gain * 1000
let end_tap = abs(end_top)
if abs(end_bottom) > end_tap
  let end_tap = abs(end_bottom)
end

* headroom and gate-source voltage at overrange
* the headroom is taken at the signal follower, because the vtop replica's input stops at 0.325 V
let headroom = v(vdd)[196] - v(voutp)[196]
let vgs = v(voutp)[196] - v(vinp)[196]
if v(voutn)[196] - v(vinn)[196] > vgs
  let vgs = v(voutn)[196] - v(vinn)[196]
end
if v(vtop)[196] - v(refp)[196] > vgs
  let vgs = v(vtop)[196] - v(refp)[196]
end
if v(vbot)[196] - v(refn)[196] > vgs
  let vgs = v(vbot)[196] - v(refn)[196]
end

* power and output levels
let power = -i(vsupply)[100] * v(vdd)[100] * 1000
let ibias_ua = @ibias[dc] * 1e6
let cm = (v(voutp)[100] + v(voutn)[100]) / 2
let out_low = v(voutn)[180]
let out_high = v(voutp)[180]
let span = v(vtop)[100] - v(vbot)[100]
let final = vod[180]

if ok = 1
  echo "gain = $&gain"
  echo "span_gain = $&span_gain"
  echo "end_top_error_mv = $&end_top"
  echo "end_bottom_error_mv = $&end_bottom"
  echo "end_tap_error_mv = $&end_tap"
  echo "offset_mv = $&offset"
  echo "headroom_v = $&headroom"
  echo "vgs_v = $&vgs"
  echo "power_mw = $&power"
  echo "ibias_ua = $&ibias_ua"
  echo "out_cm_v = $&cm"
  echo "out_low_v = $&out_low"
  echo "out_high_v = $&out_high"
  echo "span_v = $&span"
end

* output and mid-tap impedance
ac lin 1 1k 1k
let zout = mag(v(voutp))
let ztap = mag(v(t8))
if dc1.ok = 1
  echo "zout_ohm = $&zout"
  echo "tap_resistance_ohm = $&ztap"
end

* full-scale step, settled when within 0.5 mV of the swept final value
tran 2p 6n
let error = abs(v(voutp) - v(voutn) - dc1.final)
let late = time * (error gt 0.5m)
let last_out = vecmax(late)
let settle = (last_out - 1.025n) * 1e9
let tail = error[length(error) - 1]
if dc1.ok = 1 & last_out > 1n & tail < 0.5m
  echo "settle_ns = $&settle"
end
.endc

.end
