v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_fe: the front end from the 5 V peak ({vdd}) 1 MHz source, all nodes from 0 V: tc_cin, tc_rect, tc_shunt, tc_bias and CDC}  -300 -420 0 0 0.3 0.3 {}
T {(74 cap_cmim of 30 x 30 um, 100 pF at tt), a DC sink {iload} on VDC in place of the LDO (architecture section 4, bench fe).}  -300 -395 0 0 0.3 0.3 {}
T {vdc_max_v and hv_vds_max_v over the whole run from t = 0 (design review R17); vdc_min_v, idc_ua, ishunt_ua, ibias_na, vpro_v and}  -300 -370 0 0 0.3 0.3 {}
T {eff_rect_pct in the last 5 us; t_up_us where VDC first passes 1.6 V. Zero-volt sources measure the rectifier's, the shunt's and tc_bias's currents.}  -300 -345 0 0 0.3 0.3 {}
C {xschem/tc_cin.sym} 0 0 0 0 {name=xcin}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=acp}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=rin}
C {xschem/tc_rect.sym} 200 100 0 0 {name=xr}
C {lab_pin.sym} 140 80 0 0 {name=l3 sig_type=std_logic lab=rin}
C {lab_pin.sym} 140 120 0 0 {name=l4 sig_type=std_logic lab=acm}
C {lab_pin.sym} 260 80 0 0 {name=l5 sig_type=std_logic lab=vdcr}
C {gnd.sym} 260 120 0 0 {name=l6 lab=GND}
C {xschem/tc_shunt.sym} 600 100 0 0 {name=xsh}
C {lab_pin.sym} 600 20 0 0 {name=l7 sig_type=std_logic lab=vdc}
C {lab_pin.sym} 540 100 0 0 {name=l8 sig_type=std_logic lab=vpro}
C {lab_pin.sym} 600 180 0 0 {name=l9 sig_type=std_logic lab=shs}
C {xschem/tc_bias.sym} 900 100 0 0 {name=xb}
C {lab_pin.sym} 900 20 0 0 {name=l10 sig_type=std_logic lab=vdcb}
C {lab_pin.sym} 840 100 0 0 {name=l11 sig_type=std_logic lab=vpro}
C {gnd.sym} 900 180 0 0 {name=l12 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=xcdc
model=cap_cmim
w=30u
l=30u
m=74
spiceprefix=X
}
C {lab_pin.sym} 1100 70 0 0 {name=l13 sig_type=std_logic lab=vdc}
C {gnd.sym} 1100 130 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -280 400 0 0 {name=CONTROL only_toplevel=true
value="
* The floating source; zero-volt sources for the rectifier's, the
* shunt's and tc_bias's currents; the sink \{iload\} on VDC needs voltage,
* as a load does (an ideal DC sink would pull the uncharged CDC below
* ground at the start); vml measures it.
vs acp acm sin(0 \{vdd\} 1e6)
vmr vdcr vdc 0
vmsh shs 0 0
vmb vdc vdcb 0
bload vdc ld i = \{iload\} * tanh(max(v(vdc), 0) / 0.1)
vml ld 0 0
* 5 pA at 5 V on each of the floating source's nodes: they hang on
* capacitors alone while every switch is off, where the step control gives
* up. Only there: a leak on every node (.option rshunt) would hold up
* tc_bias's nA nodes and make the figures depend on the instance count
* (docs/review.md, issue 14).
racp acp 0 1e12
racm acm 0 1e12
rrin rin 0 1e12
.option gmin=1e-15
.control
set num_threads=1
* Only the vectors that the measures below read: 16 of 817, 118 MB to 24 MB
* a run with the same figures (docs/review.md, issue 14).
save v(vdc) v(vpro) v(acp) v(acm) v(rin) v(xr.h) v(xr.w1) v(xr.w2) v(vdcr) v(xr.wd) i(vmr) i(vmsh) i(vmb) i(vs) i(vml)
tran 2n 150u 0 10n
meas tran vdc_max_v max v(vdc)
meas tran vdc_min_v min v(vdc) from=145u to=150u
meas tran vdc_avg avg v(vdc) from=145u to=150u
* How far VDC still moved over the last 10 us: the deck runs until the
* clamp has settled, since at zero load VDC reaches it from below.
meas tran vdc_avg1 avg v(vdc) from=135u to=140u
let dvdc_mv = (vdc_avg - vdc_avg1) * 1000
meas tran t_up when v(vdc)=1.6 cross=1
meas tran idc_a avg i(vmr) from=145u to=150u
meas tran ish_a avg i(vmsh) from=145u to=150u
meas tran ib_a avg i(vmb) from=145u to=150u
meas tran vpro_v avg v(vpro) from=145u to=150u
let pin = -(v(acp) - v(acm)) * i(vs)
meas tran pin_w avg pin from=145u to=150u
let t_up_us = t_up * 1e6
let idc_ua = idc_a * 1e6
let ishunt_ua = ish_a * 1e6
let ibias_na = ib_a * 1e9
let pld = v(vdc) * i(vml)
meas tran pld_w avg pld from=145u to=150u
let eff_rect_pct = pld_w / pin_w * 100
let hv_vds_max_v = vecmax(abs(v(vdc)))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.h) - v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.h) - v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w1) - v(rin))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w1) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w2) - v(acm))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.w2) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(vdcr) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.wd) - v(xr.h))))
let hv_vds_max_v = max(hv_vds_max_v, vecmax(abs(v(xr.wd) - v(vdcr))))
echo \\"vdc_max_v = $&vdc_max_v\\"
echo \\"vdc_min_v = $&vdc_min_v\\"
echo \\"t_up_us = $&t_up_us\\"
echo \\"idc_ua = $&idc_ua\\"
echo \\"ishunt_ua = $&ishunt_ua\\"
echo \\"ibias_na = $&ibias_na\\"
echo \\"vpro_v = $&vpro_v\\"
echo \\"eff_rect_pct = $&eff_rect_pct\\"
echo \\"hv_vds_max_v = $&hv_vds_max_v\\"
echo \\"dvdc_mv = $&dvdc_mv\\"
echo \\"vdc_avg_v = $&vdc_avg\\"
.endc
"}
