# tc_ea: layout generator for the LDO's error amplifier with its bias

source [file join [file dirname [file normalize [info script]]] flat_cell.tcl]

namespace eval tc_ea {
    # The cell's ports (signoff/towcap.toml), the substrate's net, and the
    # floorplan (flat_cell.tcl's generate). At the west edge, where tc_ldo
    # stands the pass device and the divider: the pair with X's NMOS in
    # the bottom row, MXC and MX under MD and MAC in the row above, so
    # that GATE, X and TAP stay within a few um of that edge. The caps
    # stand over the rows' east end.
    variable spec [dict create cell tc_ea ports {VDC VREF TAP GATE NB VSS} sub_net VSS pair 1 \
        well_groups {{MD MAC} {MPB1 MPR_*} {MA MAL MPT MAP MS3 MPS}} \
        sub_groups {{MRT MXC MX} {MNB MNA MS1 MS2 MAN MAT MRN}} \
        rows {{MRT MP1A} {MD}} \
        caps_over {CRST CVR CF CSG} \
        port_beside {GATE MD} \
        quiet_nets {X GATE TAP} \
        short_risers 1]
}

towcap_layout::run tc_ea [list towcap_flat::generate $tc_ea::spec]
quit -noprompt
