* Second review of the plan, case 1: the shunt with VPRO still at 0 V clamps VDC
* near 1 V, below the LDO's 1.6 V. Run: cd docs/probes && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b case1_shunt_vpro0.sp
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
* shunt sg13_hv_pmos 20/1 um (design review R6), source VDC, gate VPRO = 0, drain VSS
xsh 0 0 vdc vdc sg13_hv_pmos w=20u l=1u ng=4 m=1
idc 0 vdc 50u
.control
set num_threads=1
op
print v(vdc)
alter idc dc = 20u
op
print v(vdc)
.endc
.end
