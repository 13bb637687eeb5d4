# The shunt clamp tc_shunt (architecture section 1): one sg13_hv_pmos from
# VDC to VSS, gate on VPRO. Its size here is provisional: the clamp sweep
# at every corner (architecture section 3, step 2; design review R6) is not
# written yet, and pending row unbuilt:cells:tc_shunt says so. The size
# lets the cell be drawn and checked (drc, lvs, pex) and its planted gate
# fault be caught; a probe of 2026-12-20 (tt, ss_cold, ff_hot) put the
# clamp of this size at VPRO + 0.75 to 0.89 V.

namespace eval ::towcap::shunt {
    variable provisional {device sg13_hv_pmos instance MSH w_um 2.0 l_um 1.0 ng 10}
}

# The shunt's sizes: {device instance w_um l_um ng}, its finger checked
# against the kit's range (design review R3).
proc ::towcap::shunt::sizes {} {
    variable provisional
    ::towcap::subvt::check_finger [dict get $provisional device] [dict get $provisional instance] \
        [dict get $provisional w_um] [dict get $provisional l_um]
    return $provisional
}
