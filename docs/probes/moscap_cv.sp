* tc_creg's MOS capacitor: one sg13_hv_nmos finger, gate on VREG, channel and body at 0
* The corner's model lines come from corner.sp in the run folder:
*   mkdir -p build/probes && cd build/probes && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   printf '.lib cornerMOShv.lib mos_tt\n.temp 27\n' > corner.sp &&
*   PDK=ihp-sg13g2 ngspice -b ../../docs/probes/moscap_cv.sp
* and for ss_cold: printf '.lib cornerMOShv.lib mos_ss\n.temp -40\n' > corner.sp
.include corner.sp
.param w_um = 8.99
.param l_um = 9.31

* tox as the model takes it: toxo 7.4256 nm times the corner's factor
.param tox_m = {7.4256e-9 * sg13g2_hv_nmos_toxo}
xm 0 vreg 0 0 sg13_hv_nmos w={w_um * 1e-6} l={l_um * 1e-6} ng=1 m=1
vreg vreg 0 dc 0 ac 1

* Figures of the parameters, read back as node voltages
vtox tox 0 {tox_m * 1e9}
vcox cox 0 {3.9 * 8.8542e-12 / tox_m * w_um * l_um * 1e3}

.control
set num_threads=1
let k = 0
while k < 14
  alter vreg dc = k * 0.1
  ac lin 1 1e3 1e3
  let mv = k * 100
  let c_ff = -imag(i(vreg)) / (2 * pi * 1e3) * 1e15
  echo "c_{$&mv}mv_ff = $&c_ff"
  if k = 12
    set c_mos = $&c_ff
  end
  let k = k + 1
end
alter vreg dc = 1.2
op
let tox_nm = v(tox)
let cox_hand_ff = v(cox)
let c_ratio = $c_mos / cox_hand_ff
let ig_pa = abs(i(vreg)) * 1e12
echo "c_mos_ff = $c_mos"
echo "tox_nm = $&tox_nm"
echo "cox_hand_ff = $&cox_hand_ff"
echo "c_ratio = $&c_ratio"
echo "ig_pa = $&ig_pa"
.endc
.end
