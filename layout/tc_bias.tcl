# tc_bias: layout generator for the VPRO generator of TOWCAP (architecture
# section 1; tool/bias.tcl sizes it and writes its record). The floorplan
# and wiring are layout/flat_cell.tcl's, drawn from the sizes file's
# tc_bias record: a well per PMOS bulk net, the NMOS in a p+ ring on VSS,
# each MIM a block of its own, all in rows inside a p+ ring on VSS.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tc_bias.tcl
# TOWCAP_SIZES names the sizes file (default build/sizes.tcl) and
# TOWCAP_BUILD the build folder (default build); the script writes
# <build>/mag/tc_bias.mag with its PCells (tc_bias_*.mag) and
# <build>/gds/tc_bias.gds.

source [file join [file dirname [file normalize [info script]]] flat_cell.tcl]

namespace eval tc_bias {
    # The cell's ports (signoff/towcap.toml), and the net of the substrate,
    # which every NMOS body must be (architecture section 1). The NMOS
    # stand in three p+ rings: in one line, their gates of 10 um would make
    # the cell 14 times as wide as it is high. PG, the reference's mirror
    # gate, and H, the pair's gate, are quiet: their tracks keep a track's
    # space from every other net. Drawn beside the others, PG took 26 fF
    # from H and 16 fF from X; that coupling held the reference at tens of
    # nA for some 40 us after its start, and the fe bench overshot to 3.9 V
    # on the extracted cell (docs/front-end.md).
    variable spec [dict create cell tc_bias ports {VDC VPRO VSS} sub_net VSS pair 0 \
        sub_groups {{MNL_*} {MNT_* MND MNPA} {MNPB MNPC MNPD}} quiet_nets {PG H}]
}

towcap_layout::run tc_bias [list towcap_flat::generate $tc_bias::spec]
quit -noprompt
