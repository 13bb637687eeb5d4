* block_startup: the merged extracted cells wired as the block, from the source
xcin acp rin tc_cin
xr rin acm vdc 0 tc_rect
xsh vdc vpro 0 tc_shunt
xb vdc vpro 0 tc_bias
xcdc vdc 0 cap_cmim w=30u l=30u m=74
xldo vdc vref vreg vreg 0 tc_ldo

* Floating source
* 5 pA at 5 V on each of its nodes: they hang on capacitors alone while
* every switch is off, where the step control gives up.
vs acp acm sin(0 5 1e6)
racp acp 0 1e12
racm acm 0 1e12
rrin rin 0 1e12

* Bench VREF with hysteresis
bon von 0 v = v(vdc) > 1.8 ? 1 : (v(vdc) < 1.3 ? 0 : v(hm))
rhm von hm 100k
chm hm 0 1p
bref vref 0 v = 0.4 * v(hm)

* Load
bload vreg 0 i = {iload} * tanh(max(v(vreg), 0) / 0.1)

.option gmin=1e-15
.control
set num_threads=1
save v(vreg) v(vdc) v(xldo.tap)
tran 2n 200u 0 10n
meas tran vdc_max_v max v(vdc)
meas tran tap_5us_v find v(xldo.tap) at=5u
let last = length(v(vreg)) - 1
let vreg_end_v = v(vreg)[last]
let tap_end_v = v(xldo.tap)[last]
let outside = (v(vreg) lt 1.14) or (v(vreg) gt 1.26)
let t_settle_us = vecmax(time * outside) * 1e6
echo "t_settle_us = $&t_settle_us"
echo "vreg_end_v = $&vreg_end_v"
echo "vdc_max_v = $&vdc_max_v"
echo "tap_5us_v = $&tap_5us_v"
echo "tap_end_v = $&tap_end_v"
.endc
.end
