#!/bin/sh
# Whole-block start-up from the source on build/merged/ (after `make merged`)
set -eu
out=build/block_startup
corners="ss_cold tt"
loads="0 30e-6"

rm -rf "$out"; mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
for c in tc_cin tc_rect tc_shunt tc_bias tc_ldo; do
    test -s build/merged/$c.spice || { echo "block_startup: no build/merged/$c.spice (make merged)" >&2; exit 1; }
done

# Corner models and cells
header() {  # corner iload -> stdout
    case $1 in
        tt) hp=tt; hc=typ; hr=typ; ht=27 ;;
        ss_cold) hp=ss; hc=bcs; hr=wcs; ht=-40 ;;
        *) echo "block_startup: unknown corner $1" >&2; exit 1 ;;
    esac
    printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerMOShv.lib mos_%s\n.lib cornerCAP.lib cap_%s\n.lib cornerRES.lib res_%s\n.temp %s\n' $hp $hp $hc $hr $ht
    printf '.param iload=%s\n' "$2"
    for cell in tc_cin tc_rect tc_shunt tc_bias tc_ldo; do printf '.include %s/build/merged/%s.spice\n' "$PWD" $cell; done
}

# One deck a run
runs=""
for c in $corners; do
    for l in $loads; do
        r=${c}_$l
        { head -1 docs/probes/block_startup.sp; header $c $l; tail -n +2 docs/probes/block_startup.sp; } > "$out/$r.sp"
        runs="$runs $r"
    done
done

# Two runs at a time
cd "$out"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
echo $runs | tr ' ' '\n' | grep . | xargs -P 2 -I{} sh -c '/usr/bin/time -f "cpu_s = %U" ngspice -b {}.sp > {}.out 2>&1'

fig() {  # file name -> value
    v=$(sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$1" | tail -1)
    test -n "$v" || { echo "block_startup: $1 printed no $2" >&2; exit 1; }
    echo "$v"
}
echo "| corner | load (uA) | VREG's last entry into 1.2 V +-5% (us) | VREG at 200 us (V) | VDC's peak (V) | tap at 5 us (V) | tap at 200 us (V) | CPU (s) |"
echo "|---|---|---|---|---|---|---|---|"
for r in $runs; do
    f=$r.out
    printf '| %s | %g | %.1f | %.3f | %.3f | %.3f | %.3f | %.0f |\n' "${r%_*}" "$(awk -v l="${r##*_}" 'BEGIN { print l * 1e6 }')" \
        "$(fig $f t_settle_us)" "$(fig $f vreg_end_v)" "$(fig $f vdc_max_v)" \
        "$(fig $f tap_5us_v)" "$(fig $f tap_end_v)" "$(fig $f cpu_s)"
done
