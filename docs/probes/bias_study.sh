#!/bin/sh
# The clamp issue's start-up study (docs/front-end.md): tc_bias candidates
# side by side on the schematic cells at ss_cold, tt and ff_hot, zero load.
# Per candidate and corner: VDC's peak from t = 0 and how far VDC moved in
# the fe deck's last 10 us, the fe run's CPU time, and at DC (.op on the
# bias deck) the shunt's current and VPRO with VDC held at 3.55 V and
# tc_bias's current at 1.6 and 3.6 V. Candidates:
#   A       tc_bias of issue 8 (commit 670b44f, netlisted in its tb_bias.spice)
#   B       today's tc_bias (build/spice/tc_bias.spice, `make netlists`)
#   B_nocz  B without CZ, the MIM on the stack's top Z
#   B_mf03  B without CZ and with MF at 0.3/10 um, as A's follower
# Run from the project root after `make netlists benches`; writes
# build/bias_study/ and prints a markdown table. Two runs at a time.
set -eu
out=build/bias_study
rm -rf "$out"; mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
sub() { sed -n '/^\.subckt tc_bias /,/^\.ends/p' "$1"; }
git show 670b44f:benches/tb_bias.spice > "$out/old_tb_bias.spice"
sub "$out/old_tb_bias.spice" > "$out/A.sub"
sub build/spice/tc_bias.spice > "$out/B.sub"
grep -v '^XCZ ' "$out/B.sub" > "$out/B_nocz.sub"
sed 's/^\(XMF .*\) w=1u /\1 w=0.3u /' "$out/B_nocz.sub" > "$out/B_mf03.sub"
for v in A B B_nocz B_mf03; do
    test -s "$out/$v.sub" || { echo "bias_study: no tc_bias subcircuit for $v" >&2; exit 1; }
done
grep -q 'w=0.3u l=10u' "$out/B_mf03.sub" || { echo "bias_study: MF not found in B" >&2; exit 1; }
header() {  # corner -> .lib lines
    case $1 in
        tt) hp=tt; hc=typ; hr=typ; ht=27 ;;
        ss_cold) hp=ss; hc=bcs; hr=wcs; ht=-40 ;;
        ff_hot) hp=ff; hc=wcs; hr=bcs; ht=85 ;;
    esac
    printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerMOShv.lib mos_%s\n.lib cornerCAP.lib cap_%s\n.lib cornerRES.lib res_%s\n.temp %s\n' $hp $hp $hc $hr $ht
}
# A deck: the bench's title, the corner, the bench with its own tc_bias
# replaced by the candidate's, parameters filled in.
deck() {  # bench variant corner vdcf -> stdout
    head -1 "$1"; header "$3"
    awk -v f="$out/$2.sub" 'BEGIN{skip=0} /^\.subckt tc_bias /{skip=1; while ((getline l < f) > 0) print l; next} skip&&/^\.ends/{skip=0; next} !skip' "$1" \
        | tail -n +2 | sed -e 's/{vdd}/5/g' -e 's/{iload}/0/g' -e "s/{vdcf}/$4/g"
}
jobs=""
for v in A B B_nocz B_mf03; do
    for c in ss_cold tt ff_hot; do
        deck benches/tb_fe.spice $v $c 0 > "$out/fe_${v}_$c.sp"
        for d in 1.6 3.55 3.6; do deck benches/tb_bias.spice $v $c $d > "$out/bias_${v}_${c}_$d.sp"; done
        jobs="$jobs fe_${v}_$c"
    done
done
cd "$out"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
ls bias_*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > $(basename {} .sp).out 2>&1'
echo $jobs | tr ' ' '\n' | grep . | xargs -P 2 -I{} sh -c '/usr/bin/time -f "cpu_s = %U" ngspice -b {}.sp > {}.out 2>&1'
fig() {  # file name -> value (the deck's "name = value")
    v=$(sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$1" | tail -1)
    test -n "$v" || { echo "bias_study: $1 printed no $2" >&2; exit 1; }
    echo "$v"
}
echo "| candidate | PSP | corner | vdc_max from t = 0 (V) | VDC moved in the last 10 us (mV) | fe CPU (s) | shunt at 3.55 V, .op (uA) | VPRO at 3.55 V (V) | tc_bias at 1.6 / 3.6 V (nA) |"
echo "|---|---|---|---|---|---|---|---|---|"
for v in A B B_nocz B_mf03; do
    n=$(grep -c '^X.* sg13_hv_[np]mos ' $v.sub)
    for c in ss_cold tt ff_hot; do
        f=fe_${v}_$c.out
        printf '| %s | %s | %s | %.3f | %.1f | %.0f | %.1f | %.3f | %.1f / %.1f |\n' $v $n $c \
            "$(fig $f vdc_max_v)" "$(fig $f dvdc_mv)" "$(fig $f cpu_s)" \
            "$(fig bias_${v}_${c}_3.55.out ishunt_ua)" "$(fig bias_${v}_${c}_3.55.out vpro_v)" \
            "$(fig bias_${v}_${c}_1.6.out ibias_na)" "$(fig bias_${v}_${c}_3.6.out ibias_na)"
    done
done
