* The LDO's quiescent current by branch (docs/ldo.md), tc_ldo's schematic at
* zero load with VDC at 3.6 V, at .op as the iq bench takes it. The corner's
* model lines come from corner.sp in the run folder:
*   mkdir -p build/probes && cd build/probes && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   printf '.lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n.temp 27\n' > corner.sp &&
*   PDK=ihp-sg13g2 ngspice -b ../../docs/probes/ldo_iq_branches.sp
.include corner.sp
.include ../spice/tc_ldo.spice
xdut vdc vref vreg vreg 0 tc_ldo
vdd vdc 0 3.6
vref vref 0 0.4
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let iq_na = -i(vdd) * 1e9
let ref_na = (@n.xdut.xea.xmpb1.nsg13_hv_pmos[ids] + @n.xdut.xea.xmpa.nsg13_hv_pmos[ids]) * 1e9
let tail_na = @n.xdut.xea.xmpt.nsg13_hv_pmos[ids] * 1e9
let adaptive_na = (@n.xdut.xea.xma.nsg13_hv_pmos[ids] + @n.xdut.xea.xmap.nsg13_hv_pmos[ids] + @n.xdut.xea.xmac.nsg13_hv_pmos[ids]) * 1e9
let drive_na = @n.xdut.xea.xmd.nsg13_hv_pmos[ids] * 1e9
let bleed_na = @n.xdut.xmbl.nsg13_hv_nmos[ids] * 1e9
let div_na = @n.xdut.xdiv.xm1.nsg13_lv_pmos[ids] * 1e9
let pass_na = @n.xdut.xmpp.nsg13_hv_pmos[ids] * 1e9
echo "iq_na = $&iq_na"
echo "ref_na = $&ref_na"
echo "tail_na = $&tail_na"
echo "adaptive_na = $&adaptive_na"
echo "drive_na = $&drive_na"
echo "bleed_na = $&bleed_na"
echo "div_na = $&div_na"
echo "pass_na = $&pass_na"
.endc
.end
