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
python3 - "$out/vreg.txt" <<'EOF'
import sys
t, v = [], []
for line in open(sys.argv[1]):
    f = line.split()
    if len(f) >= 2:
        t.append(float(f[0])); v.append(float(f[1]))
if not t or t[-1] < 299e-6:
    sys.exit("ldo_step: the run ended early")
def at(x):
    return min(range(len(t)), key=lambda i: abs(t[i] - x))
def edge(t0, t1):
    i0, i1 = at(t0), at(t1)
    before = v[at(t0 - 1e-6)]
    settled = v[i1]
    seg = v[i0:i1]
    dev = [x - settled for x in seg]
    peak = max(abs(x) for x in dev)
    swings, last = 0, 0
    for k in range(1, len(dev) - 1):
        if (dev[k] - dev[k - 1]) * (dev[k + 1] - dev[k]) < 0 and abs(dev[k]) > 0.1 * peak:
            if last == 0 or (dev[k] > 0) != (last > 0):
                swings += 1
                last = dev[k]
    return before, min(seg), max(seg), settled, swings
b, lo, hi, s, n = edge(100e-6, 199e-6)
print(f"undershoot_mv = {(b - lo) * 1e3:.2f}")
print(f"swings_up = {n}")
print(f"vreg_30u_v = {s:.4f}")
b, lo, hi, s, n = edge(200e-6, 299e-6)
print(f"overshoot_mv = {(hi - b) * 1e3:.2f}")
print(f"swings_down = {n}")
print(f"vreg_1u_v = {s:.4f}")
EOF
