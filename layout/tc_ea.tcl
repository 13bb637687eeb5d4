# tc_ea: layout generator for the LDO's error amplifier with its bias
# (tool/ldo.tcl sizes it and writes its record). The floorplan and wiring
# are layout/flat_cell.tcl's, drawn from the sizes file's tc_ea record: a
# well per PMOS bulk net, the NMOS in a p+ ring on VSS, each MIM unit a
# block of its own, all in rows inside a p+ ring on VSS. The input pair
# (the record's pair, MP1A MP2A MP2B MP1B) stands in one line in that
# order in an n-well of its own on its source T, its halves as instances of
# tc_ea_unit_MP1 and tc_ea_unit_MP2, which checks/centroid.py judges
# (make centroid). The NMOS block stands right east of the pair's well
# with MN1, MN2, ML and MX at its west end, so that the pair's drains D1
# and X run on short tracks in one row: X is the output, and its
# capacitance sets the LDO loop's second pole.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tc_ea.tcl
# TOWCAP_SIZES names the sizes file (default build/sizes.tcl) and
# TOWCAP_BUILD the build folder (default build); the script writes
# <build>/mag/tc_ea.mag with its PCells (tc_ea_*.mag) and
# <build>/gds/tc_ea.gds.

source [file join [file dirname [file normalize [info script]]] flat_cell.tcl]

namespace eval tc_ea {
    # The cell's ports (signoff/towcap.toml), and the net of the substrate,
    # which every NMOS body must be.
    variable spec [dict create cell tc_ea ports {VDC VREF TAP GATE NB VSS} sub_net VSS pair 1]
}

towcap_layout::run tc_ea [list towcap_flat::generate $tc_ea::spec]
quit -noprompt
