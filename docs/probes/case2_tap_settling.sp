* Second review of the plan, case 2: with 1 pF and 2 pF speed-up capacitors the tap
* starts at the capacitors' ratio and drifts to the divider's DC ratio; a divider whose
* two bottom units are 0.7 times as wide (a stand-in for a mismatch sample) is read
* at 200, 300 and 1000 us. Run as case1_shunt_vpro0.sp.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param wb=0.7u
xm1 n1 n1 vs vs sg13_lv_pmos w=1u l=3.5u ng=1 m=2
xm2 n2 n2 n1 n1 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
xm3 n3 n3 n2 n2 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
xm4 tap tap n3 n3 sg13_lv_pmos w=1u l=3.5u ng=1 m=2
xm5 n5 n5 tap tap sg13_lv_pmos w={wb} l=3.5u ng=1 m=2
xm6 0 0 n5 n5 sg13_lv_pmos w={wb} l=3.5u ng=1 m=2
c1 vs tap 1p
c2 tap 0 2p
vs vs 0 dc 1.2 pwl(0 0 1u 1.2)
.control
set num_threads=1
op
let tap_err_dc = (3*v(tap)/v(vs)-1)*100
print tap_err_dc v(tap)
tran 0.5u 1000u
meas tran tap200 find v(tap) at=200u
meas tran tap300 find v(tap) at=300u
meas tran tap1000 find v(tap) at=1000u
.endc
.end
