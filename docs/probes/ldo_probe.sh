# Shared by docs/probes/ldo_step.sh and ldo_pm_lc.sh: the corner's model
# settings and the netlist of a view. Sourced; sets p c r t and cells.
probe_corner() {  # corner -> p c r t
    case $1 in
        tt) p=tt c=typ r=typ t=27 ;;
        ss_cold) p=ss c=bcs r=wcs t=-40 ;;
        ss_hot) p=ss c=bcs r=wcs t=85 ;;
        ff_cold) p=ff c=wcs r=bcs t=-40 ;;
        ff_hot) p=ff c=wcs r=bcs t=85 ;;
        sf) p=sf c=typ r=typ t=27 ;;
        fs) p=fs c=typ r=typ t=27 ;;
        *) echo "$0: no corner '$1'" >&2; exit 1 ;;
    esac
}
probe_view() {  # schematic|merged -> cells
    case $1 in
        schematic) cells=build/spice/tc_ldo.spice ;;
        merged) cells=build/merged/tc_ldo.spice ;;
        *) echo "$0: the view is schematic or merged, not '$1'" >&2; exit 1 ;;
    esac
    test -s "$cells" || { echo "$0: $cells is missing" >&2; exit 1; }
}
# The deck's model lines
probe_models() {
    printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerMOShv.lib mos_%s\n.lib cornerCAP.lib cap_%s\n.lib cornerRES.lib res_%s\n.temp %s\n.include %s\n' \
        $p $p $c $r $t "$(pwd)/$cells"
}
