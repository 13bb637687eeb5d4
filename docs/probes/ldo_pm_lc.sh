#!/bin/sh
# tc_ldo's loop broken by 1 GH and 1 kF at VSENSE: the loop bench's margin again
#   sh docs/probes/ldo_pm_lc.sh CORNER VDC LOAD schematic|merged
set -eu
corner=$1 vdc=$2 load=$3 view=$4
. "$(dirname "$0")/ldo_probe.sh"
probe_corner "$corner"
probe_view "$view"
out=build/ldo_pm_lc/${corner}_${vdc}_${load}_$view
rm -rf "$out"; mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
cat > "$out/lc.sp" <<EOF
* tc_ldo loop broken by L and C at $corner, VDC $vdc V, $load, $view
$(probe_models)
xdut vdc vref vreg vsense 0 tc_ldo
vdd vdc 0 $vdc
vref vref 0 0.4
iload vreg 0 $load
lb vreg vsense 1e9
cb vsense vs 1e3
vs vs 0 dc 0 ac 1
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
ac dec 20 1 1g
let tloop = -v(vreg)/v(vsense)
let tmag = abs(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = \$&pm_deg"
echo "ugf_khz = \$&ugf_khz"
.endc
.end
EOF
(cd "$out" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b lc.sp > lc.out 2>&1) \
    || { echo "ldo_pm_lc: ngspice failed, see $out/lc.out" >&2; exit 1; }
for f in pm_deg ugf_khz; do
    v=$(sed -n "s/^$f = \([-+0-9.eE]*\)\$/\1/p" "$out/lc.out" | tail -1)
    test -n "$v" || { echo "ldo_pm_lc: the run printed no $f, see $out/lc.out" >&2; exit 1; }
    echo "$f = $v"
done
