# tests/faults

Planted bugs: each a patch (for `patch -p1`) that a test or a signoff
[[fault]] applies to a copy of the project, whose first lines say it is a
deliberate test bug. Each comes with the part it guards.

| patch | guards | applied by | must fail |
|---|---|---|---|
| model_whole_half_period.patch | tool/model.tcl, VOD over t1..t2 (Eq. 5) | tests/model.test (check-model-fault) and signoff's [[fault]] model_whole_half_period | `make check-model`, which prints "MISS: vod_integral_vs_closed" |
| cin_spacing_cut.patch | layout/tc_cin.tcl, the MIM units' spacing (MIM.b, 0.60 um) | signoff's [[fault]] cin_spacing_cut (build `make layout`) | drc: the kit's deck reports MIM.b on tc_cin. The patch also turns off the generator's own Magic DRC gate, which would otherwise refuse to write the cell |
| shunt_gate_open.patch | layout/tc_shunt.tcl, the gate's wire to VPRO | tests/shunt_layout.test and signoff's [[fault]] shunt_gate_open (build `make layout`) | lvs:tc_shunt: the gate is off VPRO |
| guard_ring_removed.patch | layout/tc_rect.tcl, the closed p+ ring around the rectifier | tests/rect_layout.test and signoff's [[fault]] guard_ring_removed (build `make layout`) | spec:rect_guard_ring: checks/guard_ring.py finds no closed p+ tap around the cell (pass = 0) |
| divider_tap_missized.patch | tool/size.tcl, the divider's per-device widths (device_w_um): the bottom device M6 at 8 times the sized finger, taken alike by xschem/tc_div.sch, build/sizes.tcl and layout/tc_div.tcl (design review R9) | signoff's [[fault]] divider_tap_missized (build `make sizes netlists layout`) | spec:vreg_dc_high: VREG at DC above 1.26 V; DRC and LVS still pass |
| shunt_width_cut.patch | tool/towcap.tcl's shunt sizing: the chosen 20 fingers cut to a quarter, taken alike by build/sizes.tcl, xschem/tc_shunt.sch and layout/tc_shunt.tcl; tc_bias and its VPRO left as they are (design review R18) | signoff's [[fault]] shunt_width_cut (build `make sizes netlists layout merged`) | spec:bias_clamp: the shunt sinks under 17 uA with VDC held at 3.55 V; DRC and LVS still pass |
