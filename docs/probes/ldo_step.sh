#!/bin/sh
# tc_ldo alone, VDC held, its sink stepped 1 -> 30 uA in 100 ns and back
#   sh docs/probes/ldo_step.sh CORNER VDC schematic|merged
set -eu
corner=$1 vdc=$2 view=$3
. "$(dirname "$0")/ldo_probe.sh"
probe_corner "$corner"
probe_view "$view"
out=build/ldo_step/${corner}_${vdc}_$view
rm -rf "$out"; mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
cat > "$out/step.sp" <<EOF
* tc_ldo load step at $corner, VDC $vdc V, $view
$(probe_models)
xdut vdc vref vreg vreg 0 tc_ldo
vdd vdc 0 $vdc
vref vref 0 0.4
iload vreg 0 pwl(0 1u 100u 1u 100.1u 30u 200u 30u 200.1u 1u)
.option gmin=1e-15 itl1=500
.nodeset v(vreg)=1.2
.control
set num_threads=1
save v(vreg)
tran 5n 300u 0 5n
wrdata vreg.txt v(vreg)
.endc
.end
EOF
(cd "$out" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b step.sp > step.out 2>&1) \
    || { echo "ldo_step: ngspice failed, see $out/step.out" >&2; exit 1; }
python3 "$(dirname "$0")/step_figures.py" "$out/vreg.txt" 100e-6 200e-6 299e-6
