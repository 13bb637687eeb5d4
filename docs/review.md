# TOWCAP review table

Each finding of the design review of the plan (R1 to R15 and the second
round), each case of the second review, and each part built so far, with
the test or run that shows it handled, or the part and issue that will.
"Open" means nothing here shows it yet.

## Design review of the plan

| id | finding | shown by | state |
|---|---|---|---|
| R1 | The fully cross-coupled bridge conducts backwards behind Cin | the rectifier study (`tclsh tool/towcap.tcl rect-study`, docs/rectifier-study.md, 2026-12-20): the plain bridge (variant a) delivers -0.1 to 0.0 uA with VDC held at 1.6 V or 2.5 V at every corner and stops at 1.10 to 1.20 V with no load; tc_rect takes variant c (a diode-connected hv PMOS after the high-side switches), which delivers 63.2 to 84.6 uA at 1.6 V; Cin is sized from the study's delivered/ideal ratio (`tclsh tool/towcap.tcl size`, tests/rect.test); on the extracted cells the rect bench's row rect_idc at every corner (signoff) | shown |
| R2 | Nothing pulls VREG down at zero load or at start-up | locked rows vreg_peak, cold_start and the bleed in tc_ldo (pending rows towcap:spec:vreg_peak, towcap:spec:cold_start) | open: LDO not built |
| R3 | lv fingers outside the model's range | tests/subvt.test, subvt-range-1 to -8 (just inside and just outside each W and L bound of sg13_lv_pmos, the error names the instance) and subvt-range-hv; the fit runs at the finger the divider uses (subvt-unfitted refuses any other); the schematic's ng and m are the layout's fingers and units (xschem-committed) | shown for tc_div |
| R4 | .op cannot give VDC, and a latch sits at its unstable point | tool/opcheck.tcl refuses to compare a node the bench forces (tests/opcheck.test, opcheck-forced); the divider's opcheck holds VSENSE and compares only the tap and the current; VDC against the reg transient comes with tc_top (pending row unbuilt:checks:vdc_prediction) | shown for tc_div; VDC open |
| R5 | A divider in one shared n-well regulates at 0.84 V | each unit drawn in its own n-well with bulk on its own source (layout/tc_div.tcl, LVS in signoff); subvt.tcl errors on nonzero Vsb (tests/subvt.test, subvt-vsb, subvt-vsb-neg); every deck the tool writes loads cornerMOSlv and cornerMOShv (tests/fit.test, fit-deck-models); the tap ratio bench on the extracted divider at every corner (signoff row div_tap) | shown for tc_div |
| R6 | VPRO sized at the wrong corner | `tclsh tool/towcap.tcl size` sweeps the shunt at every corner with that corner's surplus (tool/shunt.tcl) and bounds VPRO from above at the corner of the highest clamp VSG, ss_cold at every width tried; tests/shunt.test, shunt-window-order, finds that corner with the corners in either order; docs/front-end.md gives the window per corner | shown |
| R7 | Only the end loads are checked | locked rows vreg_dc_low/high and pm at six loads (pending rows towcap:spec:vreg_dc_*, towcap:spec:pm) | open: LDO not built |
| R8 | The zero-load clamp stresses hv devices beyond the kit's rating | the fe bench measures every rectifier node pair and VDC from t = 0 (hv_vds_max_v; stretch row fe_stress): 4.77 to 4.80 V on the extracted cells (make, 2026-12-20 23:48), set by the start-up overshoot and the rectifier's own nodes; pending row unmet:stretch:stress_hv; the reg bench's measure comes with tc_top | measured, not met |
| R9 | The divider fault as written cannot be caught | divider half: the tool predicts the VREG shift for the bottom unit's W times 8 at every corner (`tclsh tool/towcap.tcl size`, div.CORNER.vreg_shift_x8_mv) and tests/size.test, size-r9-CORNER, asserts each exceeds 60 mV; size-r9-hand checks it against 2 n Vt ln 8. The fault itself (fails = spec:vreg_high) comes with tc_ldo (pending row unbuilt:faults:divider_tap_missized) | divider half shown |
| R10 | lv MOS capacitors leak through the gate | only MIM and hv MOS capacitors in the block: with tc_ldo and tc_top, whose capacitors are not drawn yet | open |
| R11 | Ripple uses most of the +-60 mV window | compensation referenced to VDC and CDC from a ripple budget, with tc_ldo (stretch row ripple) | open |
| R12 | The divider's speed-up capacitors set a ratio error | the capacitors come with tc_ldo (issue 2 leaves them out of tc_div); see also the second review's case 2 below | open |
| R13 | signoff run may not fit CI | timings below, and the run table of issue 14: the whole `.ci/run` takes 21 min 55 s on 2 cores with the LDO's benches on merged netlists; the 101 whole-block transients get 26 CPU-s a run, 69 PSP instances at the 10 ns step | recorded; the whole block's runs budgeted, not yet run |
| R14 | iq measured where the EA's supply is lowest | locked row iq at VDC 1.6 and 3.6 V (pending row towcap:spec:iq) | open: LDO not built |
| R15 | Cin and shunt fault depend on the rectifier | the rectifier study: with variant c the zero-load VDC without a shunt is 4.33 to 4.58 V, above 3.6 V at every corner, while the comparator-gated variant b self-limits at 2.98 to 3.27 V (so its shunt would idle and its fault could not fail); the rect bench's vdc_open_v on the extracted cells at every corner (signoff, figure rect.vdc_open_v). With the shunt, the clamp holds 3.08 to 3.60 V at 150 us (fe bench), so a narrower shunt lifts VDC; the fault entry waits for fe_vdc_max to pass on the unfaulted design (pending row unbuilt:faults:shunt_width_cut) | rectifier half shown; fault not entered |

### Second round of the design review (R16 to R20)

| id | finding | shown by | state |
|---|---|---|---|
| R16 | A fixed 100 nA error amplifier cannot hold 45 deg from about 1 to 30 uA | the adaptive bias comes with tc_ea and tc_ldo; the rectifier's target counts its 1.3 uA (tool/rect.tcl, target) | open: LDO not built |
| R17 | tc_bias had no share of iq and cannot hold VPRO at start-up | tc_bias (tool/bias.tcl) is fed from a specific-current reference and drives VPRO through a follower that sinks on demand (MF, 1/10 um). Its whole current at DC on the extracted cells: 4.6 to 14.5 nA over the corners at 1.6 and 3.6 V (bias_current), 5.9 to 12.5 nA at tt from -15 to 60 degC (bias_current_temp), at most 17.0 nA over 40 samples (bias_current_mc); VDC from t = 0 at most 3.534 V at the corners and 3.510 V over 40 samples (fe_vdc_max, fe_vdc_max_mc); `make` of 2026-12-21 11:46 | met |
| R18 | The shunt width fault may not fail | tests/shunt.test, shunt-r18-cut (the tool's prediction), and the [[fault]] shunt_width_cut (tests/faults/shunt_width_cut.patch): the shunt cut to 5 of its 20 fingers after sizing, tc_bias left as it is, fails spec:bias_clamp, the DC clamp row: 7.24 uA at ss_cold with VDC held at 3.55 V, at least 17 (`make` of 11:46) | caught |
| R19 | The bench reference chatters at the front end's design point | the rectifier's half: Cin is sized for 30 uA plus the LDO's adaptive bias (about 1.3 uA) plus the soft start's charge of CREG (about 2.4 uA), 34 uA, with VDC's mean set 1.6 V plus half the ripple on CDC (tool/rect.tcl, `size`; tests/rect.test, rect-ripple-hand, rect-size-meets-target); the own row rect_idc (34 uA or more with VDC held at 1.6 V) on the extracted cells at every corner (signoff). fe_vdc_min on the extracted cells with a 34 uA sink: 1.751 V or more at every corner (make, 2026-12-20 23:48). The bench VREF with hysteresis comes with the reg bench | front end shown |
| R20 | The CI budget breaks once faults move to the whole block | the front end's faults run on their cheapest checks: cin_spacing_cut on drc, guard_ring_removed on the guard ring check, shunt_gate_open on lvs, shunt_width_cut on the bias bench's `.op` (spec:bias_clamp), no transient (signoff/towcap.toml); fe_shunt_off runs at ff_hot only; fe_vdc_max over 40 samples runs on merged netlists (run table below) | shown for the front end |

### Third round of the design review (R21 to R27)

| id | finding | shown by | state |
|---|---|---|---|
| R21 | The clamp acts 40 us late: VDC overshoots at every corner | fe_vdc_max and fe_vdc_max_mc on the extracted cells from t = 0: 3.16 to 3.53 V at the corners, 3.17 to 3.51 V over 40 samples (`make` of 11:46); the start-up study of docs/front-end.md (docs/probes/bias_study.sh: issue 8's tc_bias, today's, and today's without CZ and with issue 8's follower), which shows Z and VPRO reaching their settled values from below | met |
| R22 | A whole-block transient costs 4 times what R13 assumed | the run table and the budget below (issue 14): the fe run measured at 29.6 to 42.6 CPU-s a run, the cost per PSP instance and time point measured on two benches, the 20 ns step refused, only measured vectors saved. Issue 15: tc_bias down from 88 to 39 PSP instances merged; the fe deck stays at 150 us, since at zero load VDC reaches its clamp from below and at 100 us still rose 38 mV in 10 us at ss_cold (docs/front-end.md); it prints how far VDC moved in its last 10 us (at most 7.8 mV) | budget set; fe deck kept at the length its settling needs |
| R23 | A DC clamp read from a transient's end passes a clamp that is too weak | the bias bench at `.op` with VDC held: bias_clamp (29.0 uA at least at 3.55 V, every corner) and bias_clamp_mc (68.3 uA, 40 samples), with bias_ref_alive and bias_ref_alive_mc (a reference branch 0.80 and 0.70 nA at least) so that a dead reference fails; the second simulation `tclsh tool/towcap.tcl fe-clamp` (tests/fe_clamp.test) compares the fe bench's settled VDC with the clamp from these operating points (at tt, run of 12:10: DC clamp 3.2857 V, fe 3.2832 V, 2.5 mV apart; at most 50) | shown |
| R24 | The budget counted devices, but the extracted netlist holds fingers | `tclsh tool/towcap.tcl merge CELL` (`make merged`) and tests/merge.test; signoff simulates the merged netlists of every drawn cell, tc_shunt and tc_bias too since issue 15 took the fe and bias benches' global rshunt out; hv MOS capacitors under the MIM are not drawn yet | merge shown; MOS capacitors open |
| R25 | The soft start that the 34 uA interface pays for cannot also settle by 100 us | fe_vdc_min sinks 34 uA, the floor of the interface current (1.751 V at ss_cold, at least 1.6; `make` of 11:46); the tool does not yet compute the interface current from the amplifier's adaptive bias and CREG over the shortest soft start, which comes with tc_top's soft start | floor shown; the tool's figure open |
| R26 | 45 CPU-s a run does not fit 60 minutes | the run table below: every row, its runs and their measured CPU-s; the per-run budget of a whole-block run and the PSP instances it allows; each figure's tolerance as R26 names it | shown |
| R27 | Every steady figure of the front end was read before tc_bias settled | tc_bias's current, VPRO and the shunt's current at 1.6, 2.81, 3.55 and 3.6 V come from the bias bench's `.op` (rows bias_*); the fe transient gives only VDC's peak, t_up and the trough with ripple; fe_shunt_off stays as the transient's view and reads 22.5 nA at ff_hot where issue 8's 150 us read gave 1.46 nA, in line with bias_off_30 at DC (244.6 nA) | shown; bias_off_30 not met |

### R13: run times on this machine

Filled from the runs named here; CI has 2 cores and allows 120 minutes.

Runs of 2026-12-20 on this machine; "2 cores" means the run was held to two
of the machine's eight cores with `taskset -c 0,1`, as CI has.

| run | cores | time |
|---|---|---|
| `tclsh tool/towcap.tcl fit` (7 lengths x 7 corners x 14 operating points) | 1 (one ngspice at a time) | 10 s |
| `signoff run signoff/towcap.toml` with tc_div laid out (drc 14 s and spec 23 s of it; spec is 7 corners of tb_div and divop plus 40 mismatch samples) | 2 | 25 s |
| `make check-model` (24 transients at the mains and one on chip) | 1 (one ngspice at a time) | 5 s |
| `tclsh tool/towcap.tcl study` (24 transients) | 1 | 4 s |
| `make test` before the model (issue 2's tree) | 2 | 13 s |
| `make test` with tests/model.test (check-model on the tree and under its fault) | 2 | 39 s |
| `.ci/run` on a clean clone with an empty HOME, issue 2's tree | 2 | 43 s |
| the same | 8 | 30 s |
| `.ci/run` on a clean clone with an empty HOME, with the model (spec 47 s and faults 10 s of the signoff run) | 2 | 109 s |
| `tclsh tool/towcap.tcl rect-study --jobs 4` (21 decks of four 100 us copies, variants a to c; variant b's stopped runs rerun under the next set of options, up to five sets; not in CI) | 4 | 14 min (18:38 to 18:52) |
| `tclsh tool/towcap.tcl rect-study --jobs 6` (28 decks, variants a to d; the same reruns) | 6 | 8 to 10 min (19:53 to 20:01; after the body-bias change 20:15 to 20:25) |
| `signoff run signoff/towcap.toml` with tc_div, tc_cin and tc_rect (spec 111 s: 7 rect transients of three 100 us copies on the extracted cells, the divider's benches and the guard check; faults 35 s) | 8 | 148 s |
| `.ci/run` on a clean clone with an empty HOME, issue 7's tree before rect_pred_agreement (make test, then make: spec 371 s and faults 35 s of the signoff run) | 2 | 491 s |
| `make test` with issue 7's tests (334 tests) | 2 | 57 s |
| `make` with tc_shunt sized and tc_bias drawn (sizes, 28 shunt sweeps, netlists, benches, layout, signoff: spec 275 s of 15 fe transients of 150 us, 14 bias transients, the rect, div and guard benches; faults 33 s) | 8 | 5 min 25 s |
| `.ci/run` on a clean clone with an empty HOME, issue 8's tree (make test, 413 tests; then make: spec 947 s and faults 36 s of the signoff run) | 2 | 19 min 0 s |
| `make test` with issue 8's tests (413 tests) | 8 | 118 s |
| `.ci/run` on a clean clone with an empty HOME, issue 7's tree with rect_pred_agreement (make test, then make: spec 276 s, drc 16 s and faults 21 s of the signoff run) | 2 | 369 s |
| `.ci/run` on a clean clone with an empty HOME, issue 7's final tree (341 tests; spec 298 s, drc 22 s and faults 26 s of the signoff run) | 2 | 408 s |
| `.ci/run` on a clean clone with an empty HOME, with tc_shunt and its fault (356 tests; spec 347 s, drc 24 s and faults 26 s of the signoff run) | 2 | 473 s |
| `.ci/run` on a clean clone with an empty HOME, issue 9's tree (470 tests; spec 470 s, faults 264 s of the signoff run), held to six of the eight cores with `taskset -c 2-7` while the two-core run below used the other two | 6 | 838 s |
| `.ci/run` on a clean clone with an empty HOME, issue 9's tree two commits earlier (the same code; only the docs and the open list's reasons changed since), held to two cores with `taskset -c 0,1` (470 tests; spec 1204 s, drc 21 s and faults 237 s of the signoff run) | 2 | 1551 s (25 min 51 s) |
| `make` with the merged netlists (issue 14: sizes, netlists, benches, layout, merged, signoff: spec 191 s, faults 213 s) | 8 | 7 min 15 s (06:58 to 07:05) |
| `.ci/run` on a clean clone with an empty HOME, issue 14's first commit a1a6316, held to two cores with `taskset -c 0,1` while docs/probes/run_costs.sh used two others (497 tests passed; 2 cases of tests/ldo_layout.test were skipped there, as in every clean clone since issue 9, because they waited for the sub-cells' layouts; they now draw them, and a clean clone runs 499; make test 133 s, make 1182 s: spec 959 s, drc 24 s, faults 217 s of the signoff run) | 2 | 1315 s (21 min 55 s) |
| docs/probes/run_costs.sh on the 425 decks of the 07:05 run, two at a time (`taskset -c 2,3`) | 2 | 1867 CPU-s, 21 min (07:37 to 07:58) |
| `make` with tc_bias rebuilt (issue 15: sizes, netlists, benches, layout, merged, signoff: spec 503 s, faults 530 s), shared with two probes | 8 | about 20 min (11:46 to 12:06) |
| `.ci/run` on a clean clone of 81526f3 (issue 15) with an empty HOME, `taskset -c 0,1` (514 tests passed and the listed miss; make 2250 s: spec 1783 s, faults 459 s) | 2 | 42 min 13 s |

The first transients in CI are the rect bench's: 7 runs (one a corner), each
of three 100 us copies of the extracted tc_cin and tc_rect, about 100 s
each on one core. The faults add none: cin_spacing_cut reruns drc and
guard_ring_removed the guard check. The reg transient, which sets most of
the R13 budget, comes with tc_top and is to be timed on its extracted
netlist first.

## Second review of the plan

Cases found by reading the plan; each was run in the shortest form that
shows it, at one corner, with the deck committed under docs/probes/.

| case | what | run and figure | state |
|---|---|---|---|
| 1 | VPRO and VREF have no source on an isolated die, so the block can lock up at start | docs/probes/case1_shunt_vpro0.sp (tt): an sg13_hv_pmos shunt of 20/1 um with its gate still at 0 V holds VDC at 1.044 V when the rectifier gives 50 uA and 0.887 V at 20 uA, below the LDO's 1.6 V, so a VPRO made from VDC or VREG may never rise. The case holds. | VPRO half shown: tc_bias is powered from VDC alone; with VDC held at 1.6 V the shunt under its VPRO draws 0.72 nA or less at every corner (row bias_shunt_off, extracted cells), and in the fe bench VDC passes 1.6 V 2.7 to 11.7 us after the source starts (row fe_t_up). VREF from the die and the reg cold start come with tc_top (pending row unbuilt:cells:tc_top) |
| 2 | The mismatch rows can read the speed-up capacitors' ratio instead of the divider's | docs/probes/case2_tap_settling.sp (tt): the divider as sized here with its two bottom units 0.7 times as wide, under 1 pF and 2 pF: tap error +3.24% at DC, but the transient reads 0.4090 V (+2.25%) at 200 us and 0.4108 V (+2.69%) at 300 us. A sample out of the window at DC can pass inside 300 us. The case holds; at ss_cold the divider's current is 140 times lower and the drift far slower. | partly handled: the divider's own DC mismatch row div_tap_mc (40 samples at tt, DC, on the extracted cell) reads the divider's ratio with no capacitor; the regdc mismatch run of the LDO at loads 0 and 30 uA (40 samples at tt, 1.14 to 1.26 V) is not built yet and stands in the reason of pending row unbuilt:cells:tc_ldo |
| 3 | The ADC can meet its whole specification and still misread VDC by 10% or more | arithmetic, no simulation: a ramp sized for 1.2 V in 256 clocks with the MIM capacitor 10% high reaches 1.2/1.1 = 1.09 V, so every VDC above 3 x 1.09 = 3.27 V reads 255; 10% low reads 3.0 V as 2.7 V. INL and DNL against a fitted line do not see gain. The case holds. | not built yet: the rule (a total error limit in LSB over all corners and the full 0 to 1.2 V range, met by calibrating the ramp against VREF with spare counts) is in the reason of pending row unbuilt:adc:cells |

## Parts, by issue

### The capacitive step-down model (issue 3)

The model of *A fully integrated mains AC-DC interface with capacitive
step-down*, Section III (tool/model.tcl), its check against ideal-diode
ngspice transients (tool/modelcheck.tcl, `make check-model`), its study
(docs/model-study.md) and its planted fault. Figures are from runs of
2026-12-20.

| item | shown by | state |
|---|---|---|
| the model at one point against a hand calculation (230 V RMS, 50 Hz, 1 nF, 3.3 V: VOD 203.783 V, ICin 64.020 uA, Pout 211.27 uW, charge balance 64.394 uA; a swapped Vout sign moves VOD by 3.2%) | tests/model.test, model-hand and model-hand-cli, to 0.1%; the drop form by model-drop-hand (56 uA) | shown |
| the numeric integral and the closed form agree | tests/model.test, model-closed (Vout/Vp 0 to 0.99, within 1e-9); check-model (c) at 0.3, 0.6, 0.9 to nine digits | shown |
| inputs out of the domain give an error and no output | tests/model.test: Vout at Vp and just below, just below 0 V and at 0 V, Cin at 0 and at 1 aF, f at 0 and below, Vrms at 0, garbled, octal-looking, hex, out-of-range numbers; the command line prints nothing on stdout (model-cli-*, sweep-cli-bad-entry) | shown |
| the paper's model within 3% of the transient where it applies | check-model (a): worst -2.64% at 2 nF, 15 V inside Vout/Vp <= 0.0522; the domain is set by construction from the closed forms, so (a) follows from the charge balance's agreement (+0.021% worst, limit 0.5%) | shown |
| Pout linear in Cin at fixed Vout | check-model (b), at 3.3 V over 0.25 to 2 nF: intercept 0.0015%, residual 0.00005% of the largest Pout, bounds 0.1% each; each bound just inside and just past in tests/model.test (linear-*) | shown |
| the transient's settling | the window is periods 3 to 5, after the first negative peak at 0.75 period, printed by check-model; the first and last period agree within 0.1% at every point (judged); tests/model.test, window-after-settling, deck-window | shown |
| an ngspice failure is a failure | tests/model.test: an ngspice that exits 1, one that prints nothing, one that prints nan, each fails check-model with exit 1 | shown |
| the planted fault (VOD over the whole half period) | tests/model.test, check-model-fault (3 misses, exit 1); signoff's [[fault]] model_whole_half_period (faults: 1 of 1 passed in `signoff run`) | shown |
| the issue's claim that the whole half period differs by more than 40% at Vout/Vp = 0.3, 0.6 and 0.9 | by the closed forms and check-model's own lines: -7.9% at 0.3, -76% at 0.6, -1481% at 0.9. The claim holds at 0.6 and 0.9 only; the check's tolerance of 1e-4% catches all three | noted |
| the plan's "low by 30 to 60%" for the paper's model on chip | the study: low by 19% at VDC 1.6 V to 49% at 3.6 V (Vout/Vp 0.32 to 0.72), transients -17.9% at 0.3 and -47.4% at 0.7. The plan's figure is not what these runs give; the plan is outside this repository | noted |

### Review of the model code

One helper read tool/model.tcl, tool/modelcheck.tcl and the new commands
and ran them on copies, hunting for errors the check would not catch. Its
findings and what was done:

| finding | done |
|---|---|
| the transient took its peak from the model, so a wrong sqrt(2) passed check-model | the deck makes its own peak, `.param vpeak = {sqrt(2) * VRMS}`; tests/model.test, deck-peak; the model's peak is also held by model-hand |
| 010 was read as octal 8 V, 0x10 as 16 F, " 3" accepted | inputs are plain decimal numbers only, a leading zero is decimal; model-leading-zero and model-not-decimal-* |
| 1e400 or overflowing figures printed inf with exit 0 | inputs outside 1e-30 to 1e30 and figures that are not finite are errors naming the input; model-huge, model-just-in-range, model-just-past-range |
| comments said 3.3 V was the paper's output voltage and 1 nF its design point | reworded: 3.3 V is the paper's regulated output taken as Vout, and the paper gives no Cin |
| the charge balance's deviation had one sign in check-model and the other in the study | both are now figure / transient - 1, stated in check-model's output |
| the worst in-domain deviation was printed under a name that did not say so | model.worst_in_domain_dev_pct |
| the drop term of the charge balance was never simulated | check-model (d): a fixed 0.3 V in series with each diode on chip, 56.00 uA against 55.91 uA (+0.15%, limit 0.5%); deck-drop |
| a killed ngspice failed with an empty reason | tool/spice.tcl names the exit status when ngspice prints no error line |

### The rectifier and Cin (issue 7)

The rectifier study (docs/rectifier-study.md), the hv fits, the sizing of
Cin and the rectifier, the cells tc_cin and tc_rect (schematics, Magic
generators on layout/lib.tcl), the guard-ring check, the rect bench and
its own rows, and the two planted faults. Figures are from runs of
2026-12-20 on this machine; each row names its run.

| item | shown by | state |
|---|---|---|
| hv subthreshold and switch fits at every corner | `tclsh tool/towcap.tcl fit` (98 operating points, 36 s): sg13_hv_nmos 5/0.45 um and sg13_hv_pmos 5/0.40 and 1/0.40 um, the fingers of tc_rect, with I0, Vth, n and the on-resistance of one finger at \|Vgs\| 1.6 V, \|Vds\| 50 mV (559 and 1834 ohm at tt for the two switch fingers); worst residual 1.3% | shown |
| each new fitted figure against a second simulation at tt | `tclsh tool/towcap.tcl check-fit`: log slope 28.14 against 28.29 /V (nmos 5/0.45), 26.07 against 26.13 /V (pmos 5/0.40); four fingers' current within 0.3%; Vth 0.631 against 0.672 V and 0.605 against 0.633 V by the maximum-gm extrapolation (a different definition; tolerance 20%); on-resistance of four fingers 139.7 against 135.2 ohm and 458.5 against 442.5 ohm from the model's 1/gds at Vds = 0 (tolerance 10%); PASS | shown |
| R3 for every new finger | tests/subvt.test and tests/fit.test (a finger outside the hv range names the instance); tests/rect.test, rect-xschem-finger-range (MD at 0.35 um) | shown |
| the variants at every corner: a, b and c as the issue names them, and d, the kit's Schottky in c's place | `tclsh tool/towcap.tcl rect-study --jobs 6` (28 decks of four 100 us copies, 20:15 to 20:25; variant b's stopped runs rerun under up to five option sets; 2 of b's 7 corners never ran through and are reported as failed) | shown; b incomplete |
| the switches' wells in variant c | a read-through of the first study found each switch's well held at the higher of VDC and its input, while its drain is H, one MD drop above VDC: the off switch's drain junction forward-biased every half period. Each pair now selects the input and H (tool/rect.tcl, xschem/tc_rect.sch, layout/tc_rect.tcl); the study was run again; drc, lvs and pex pass on the new wiring | shown |
| the choice of variant c | docs/rectifier-study.md, "The choice: c": blocks at every corner, zero-load VDC 4.33 to 4.58 V above the clamp (R15), no bias, every run through; at 30 uA its rectifier efficiency is 75.1 to 82.1% against b's 84.6 to 88.9% and d's 89.5 to 91.8%, but against d only 1.2 to 2.7% more source power, with the same 3 units of Cin, and its layout stays inside what signoff checks (a Schottky needs an extraction of the project's own) | shown |
| efficiency against a hand calculation | tests/rect.test, rect-efficiency-hand: variant c at tt, VDC / (VDC + MD's square-law drop of 0.75 V + the switches' drops), against the study's record (bound 5%) | shown |
| Cin sized from the charge balance with drops times the measured ratio, at the worst corner, ripple included | `tclsh tool/towcap.tcl size`: ratio 0.77 (ss_cold) to 0.85 (ff_hot); 2.89 units needed at ss_cold; 3 units of 30 x 30 um, 4.06 pF at tt, 2700 um2 of MIM; tests/rect.test, rect-ripple-hand, rect-predicted-hand, rect-cmim-hand, rect-size-worst-order (both orders), rect-size-meets-target | shown |
| the switches sized from the on-resistance fit | tests/rect.test, rect-switch-just-past (35.6 mV at 3 fingers against 30 mV: 4 taken), rect-switch-sized (4 and 8), rect-switch-worst-order (ss_hot both ways), rect-drops-hand | shown |
| the tool's predicted current against the extracted cells | the rect bench's post script `tclsh tool/towcap.tcl rect-pred --signoff` and the own row rect_pred_agreement (within 5%): +0.38% at tt (44.33 uA predicted, 44.17 uA on the extracted cells), +0.18 to +0.82% over the 7 corners (`make`'s signoff run at 20:30, 2026-12-20); tests/rect.test, rect-pred-* (a missing, figureless, garbled or zero log, a source peak other than 5 V, no signoff variables: each fails) | shown |
| delivered current at VDC 1.6 V, every corner (R19's 34 uA) | own row rect_idc on the extracted tc_cin and tc_rect: 37.75 uA (ss_cold) to 50.97 uA (ff_hot), tt 44.17 uA (`make`'s signoff run at 20:30) | met |
| zero-load VDC without a shunt (R15) | the rect bench's vdc_open_v on the extracted cells: 4.23 (ss_cold) to 4.49 V (ff_hot), tt 4.36 V; printed, judged by no row until the fe bench | shown |
| efficiency at 30 uA on the extracted cells | the rect bench's eff_rect_pct: 69.2% (ss_cold) to 79.4% (ff_hot), tt 74.8%; printed, judged by no row (the locked efficiency row is the whole block's) | shown |
| hv stress of the unclamped rectifier | stretch row rect_stress: 4.79 to 4.82 V against 3.3 V, missed at every corner; the bench's gate figure hv_vg_max_v is the same, 4.79 to 4.82 V; pending row unmet:stretch:stress_hv carries the analysis | unmet (stretch) |
| tc_cin | layout/tc_cin.tcl: 3 kit cap_cmim units spaced by MIM.b (0.60 um); drc, lvs (one device of m = 3) and pex pass in `signoff run`; 3819.2 um2; tests/cin_layout.test (16 cases) | shown |
| tc_rect | layout/tc_rect.tcl: variant c, n+ ring in each of the wells W1, W2 and WD, closed p+ ring on VSS; drc, lvs (11 devices) and pex pass in `signoff run`; 651.7 um2; tests/rect_layout.test (13 cases, other sizes drawn and refused) | shown |
| layout/lib.tcl | the primitives of tc_div, tc_cin and tc_rect in one namespace; tc_div's GDS equal to the one before the move (flattened XOR, all layers empty); `duplicates --change` lists no block shared by two generators | shown |
| the guard-ring check | checks/guard_ring.py (KLayout Python, shared GDS reading in checks/gds_input.py), `make guard-ring`, and signoff's own bench guard with row rect_guard_ring (passes on tc_rect); tests/guard_ring.test (31 cases on GDS files tests/cases/guard_ring_cases.py writes: a gap of one grid step, a device outside, one grid step past and inside, no VSS, a short, no Metal1, no Cont, pairs in both orders, missing and garbled inputs, the extracted netlist's ports) | shown |
| fault cin_spacing_cut | signoff [[fault]] (fails = drc): MIM.b on tc_cin; faults 3 of 3 passed in `signoff run` | shown |
| fault guard_ring_removed | signoff [[fault]] (fails = spec:rect_guard_ring): the check finds no p+ tap; the same patch in tests/rect_layout.test | shown |
| CDC in the bench | a cap_cmim of 74 units in the bench deck, not in a cell yet ("decks with kit devices that are in no layout: rect"); CDC is sized and drawn with tc_top | noted |

### The shunt clamp and the VPRO generator (issue 8)

docs/front-end.md gives the design, the figures and what is not met.

| item | shown by | state |
|---|---|---|
| tc_shunt | sized by the tool's sweep (20 fingers of 10/1 um; tool/shunt.tcl); drc, lvs and pex pass; tests/shunt.test (21 cases: the line by hand, the window by hand, the choice in either order and just past its tie, CDC's ripple check 1 mV either side of 1.6 V, garbled and missing inputs, a sweep whose figure is missing) | shown |
| tc_bias | tool/bias.tcl, xschem/tc_bias.sch (generated), layout/tc_bias.tcl; drc, lvs (83 devices, 3 ports before fingers split) and pex pass; tests/bias.test (13 cases) and tests/bias_layout.test (21 cases) | drawn; bias_current and fe_vdc_max not met |
| fe bench | rows fe_vdc_min, fe_t_up and fe_shunt_off met on the extracted cells at every corner they name; fe_vdc_max not met (start-up overshoot); stretch fe_stress not met | measured |
| predicted zero-load VDC | own row rect_open_agreement: the shunt sizing's prediction against the rect bench's open copy, −2.0 to −2.8% at every corner | shown |
| hand calculation | the clamp at tt from the sweep's subthreshold slope and the bench's VPRO: 3.359 V by hand against a 3.330 V trough (docs/front-end.md) | shown |
| fault shunt_gate_open | caught by lvs, as in issue 7's tree | shown |
| fault shunt_width_cut | tool test shunt-r18-cut only; no [[fault]] entry while its row fails unfaulted | open |

### The LDO (issue 9)

docs/ldo.md gives the design, the figures and what is not met. Runs of
2026-12-21 on this machine; "make" is the full run of 05:01 (extracted
cells), "sim" a `signoff sim` of one bench.

| id | finding | shown by | state |
|---|---|---|---|
| R2 | Nothing pulls VREG down at zero load or at start-up | tc_ea holds the pass gate at VDC until its bias charges SG (ML off, MD pulls the gate up), and VREFS follows SG through MSS (soft start); the bleed MBL on VREG, a mirror of the bias, 15 to 47 nA (schematic .op, tt, ss_cold, ff_hot). A probe of issue 9 (schematic, tt, VDC ramped to 3.6 V in 10 us; its deck is replaced by the start bench of issue 20): VREG peaked at 1.208 V, was 1.208 V at 95 us, and dipped to 1.171 V on a 0 to 30 uA step at 150 us. The reg bench's rows vreg_peak and cold_start come with tc_top (pending) | start-up shown at one corner on the schematic |
| R7 | Only the end loads are checked | rows vreg_dc_low, vreg_dc_high and pm at the six loads and VDC 1.6 and 3.6 V at every corner (signoff/towcap.toml, the locked rows); vreg_dc_low and vreg_dc_high met on the extracted cells, 1.1905 to 1.2111 V (make); pm not met (pending row towcap:spec:pm) | DC shown; pm not met |
| R10 | lv MOS capacitors leak through the gate | tests/ldo.test, ldo-only-hv-and-mim: every device of tc_ea and tc_ldo is sg13_hv_nmos, sg13_hv_pmos or cap_cmim; CREG is 90 cap_cmim units; lvs matches that list | shown |
| R11 | Ripple uses most of the +-60 mV window | the pass gate is referenced to VDC by the diode MD (tool/ldo.tcl), with no capacitor added at the gate (R16); the ripple itself is read by the reg bench (stretch row ripple, pending) | design only |
| R12 | The divider's speed-up capacitors set a ratio error | C1 (VSENSE to TAP) 96 fF and C2 (TAP to VSS) 117 fF = 2 C1 less an estimated 75 fF of the tap's own capacitance (tool/ldo.tcl); bottom plates on VSENSE and VSS, checked by lvs and tests/ldo.test (ldo-speedup-plates, ldo-speedup-ratio and a case one micron either side); pex puts 67 fF of wiring on TAP, near the estimate | shown; the transient ratio is read with tc_top |
| R14 | iq measured where the EA's supply is lowest | row iq at VDC 1.6 and 3.6 V with tc_bias beside tc_ldo (bench iq): 63.9 to 230.5 nA on the extracted cells over the seven corners (make), limit 250 | met |
| R16 | A fixed 100 nA error amplifier cannot hold 45 deg from about 1 to 30 uA | adaptive bias MA, capped by MAL; the pole table (tool/poles.tcl, `tclsh tool/towcap.tcl size`) models the pass above threshold and the sink load; the loop bench on the schematic gives 69 to 87 deg at 10 and 30 uA at tt with VDC 3.6 V and 86 deg at 1.6 V, 10 uA, but -22 deg at 1.6 V, 30 uA with CREG at 48 units; with 90 units and the gate's wiring cut from 98.5 to 47.1 fF the extracted cells give 51 to 74 deg at tt and 36.8 deg at 30 uA, 1.6 V, least 14.2 deg at ss_cold, 30 uA, 1.6 V, and no value at sf, 1.6 V where .op does not converge (`signoff sim loop`, 05:17 to 05:19; pending row towcap:spec:pm) | not met at 10 and 30 uA |
| R20 | The CI budget breaks once faults move to the whole block | the fault divider_tap_missized runs on vreg_dc_high, a DC row (84 DC sweeps, no transient); the LDO's benches are DC sweeps and AC runs | shown |
| case 2 | The mismatch rows can read the speed-up capacitors' ratio instead of the divider's | own rows vreg_dc_mc_low and vreg_dc_mc_high: regdc at DC over 40 fixed-seed samples at tt, loads 0 and 30 uA, VDC 1.6 and 3.6 V; 1.089 to 1.272 V on the extracted cells, 21 of 160 values outside (.ci/run on a clean clone, 05:20; pending rows) | measured, not met |

| item | shown by | state |
|---|---|---|
| tc_ea | tool/ldo.tcl, xschem/tc_ea.sch (generated), layout/tc_ea.tcl on layout/flat_cell.tcl (tc_bias's generator made general); drc, lvs and pex pass; the pair's centroids coincide (checks/centroid.py, spread 0.0000 um; tests/centroid.test, centroid-tc-ea and an A A B B case that fails); X's wiring 9.95 fF after the floorplan put the pair and the NMOS in one block (40.2 fF before) | shown |
| tc_ldo | layout/tc_ldo.tcl: tc_ea and tc_div as instances, MPP and MBL beside tc_ea's west edge with a direct gate join, C1, C2 and CREG's 90 units; drc, lvs and pex pass; 96 288 um2; TAP on a track of its own (GATE to TAP was 36 fF when packed beside it, 1.5 fF now); the gate's wiring 47.1 fF (98.5 before); tests/ldo_layout.test (11 cases) | shown |
| the loop bench's margin | where the phase rises by more than 10 deg from the crossover to ten times it, the bench prints pm_deg = -90: with the mirror at 4/2 um the bench read 160 deg at 30 uA while a probe transient rang between 1.08 and 1.38 V (docs/ldo.md) | shown |
| second simulation of pm | docs/probes/ldo_pm_lc_tt.sp, the loop broken by 1 GH and 1 kF at tt, 3.6 V, 30 uA on the schematic: 81.4 deg at 3.73 MHz; an earlier design gave 2254 kHz and 81.56 deg by Tian against 2258 kHz and 81.54 deg by the L/C break at 10 uA | shown |
| ugf against the hand calculation | tool/poles.tcl's table against the loop bench at tt on the schematic (mirror at 4/2 um, CREG 24 units): 332.4 against 334.2 kHz at 1.6 V, 100 nA; 13.25 against 6.60 MHz at 3.6 V, 30 uA (2.0 times: the model's three poles do not hold where the open loop had right-half-plane poles) | shown at one point |
| iq against the tool's branch currents | not built: the tool has no model of the LDO's branch currents (pending row unbuilt:sizing:subthreshold) | open |
| fault divider_tap_missized | tests/faults/divider_tap_missized.patch (M6 eight times wider through the tool's per-device widths; schematic, sizes and layout follow); on the schematic VREG rises by 81 to 151 mV over the corners, 1.281 to 1.353 V, against the tool's predicted 100 to 175 mV | caught: faults 5 of 5 passed in `make` of 05:01 (272 s) and in .ci/run of 05:20 (264 s): under the fault VREG at DC is 1.275 to 1.360 V on the extracted cells, all 84 points above 1.26 V |
| R13: run times | `.ci/run` on a clean clone: 25 min 51 s on two cores (spec 1204 s, faults 237 s), 838 s on six; under the 60 minutes. The LDO adds 84 regdc sweeps, 160 mismatch sweeps, 14 iq sweeps and 84 AC runs, and the divider fault 84 regdc sweeps on one core | recorded |

### The LDO's loop, offset and start-up (issue 20)

docs/ldo.md gives the study, the design and the figures. Runs of 2026-12-21
on this machine: "make" is the full `make` of 19:11 to 19:20 on the merged
extracted cells; "sim" a `signoff sim` of one bench.

| id | finding | shown by | state |
|---|---|---|---|
| R11 | Ripple uses most of the +-60 mV window | the pass gate is a diode node referenced to VDC (MD), no capacitor at the gate; its wiring is 11.1 fF (tc_ea's GATE port beside MD, layout/flat_cell.tcl's port_beside; tests/ea_layout.test); the ripple itself is read by the reg bench with tc_top (stretch row ripple, pending) | design only |
| R16 | A fixed 100 nA error amplifier cannot hold 45 deg from about 1 to 30 uA | the adaptive tail, now low-passed (MAC, MAN, CF, MAT, MAP into MA, capped by MAL); row pm on the merged cells: 51.4 to 84.8 deg over the 84 points, 65.4 to 77.2 deg at 30 uA (make); the study's `filtered` candidate shows the filter alone is not enough (X's pole), `xdiode` adds MXL (docs/ldo.md, The study) | met |
| R24 | The budget counted devices, and the area needs MOS capacitors | tc_creg: 36 cap_cmim units over 324 hv NMOS fingers, merged into one MIM and one MOS instance (`make merged`; tests/merge.test, merge-mos-capacitor and merge-mos-capacitor-bulk; tests/creg.test); 34,515 um2 for 163 pF at tt, 1.2 V; tc_ldo 43,410 um2 (at most 45,000); drc, lvs and pex pass (make) | shown |
| R25 | The soft start that the 34 uA interface pays for cannot also settle by 100 us | own rows ldo_t_start (every corner, 0 and 30 uA: 15.6 to 68.0 us) and ldo_t_start_mc (40 samples at tt: 15.9 to 18.0 us) on the start bench (make); the whole-block probe at ss_cold and tt: 12.1 to 34.1 us (docs/probes/block_startup.sh, 19:27 to 19:29). The tool's interface current from CREG over the shortest soft start comes with tc_top | rows met; the tool's figure open |
| R29 | Adaptive bias in the tail sets margin against matching | the mirror at 2/4 um; sigma(VREG) predicted by `tclsh tool/towcap.tcl size` (tool/mismatch.tcl, tests/mismatch.test) at 9.2 to 12.2 mV against 9.6 to 11.3 mV over 40 seeds on the merged cells and 10.0 to 11.5 mV on Magic's netlist (sim regdc -D merged=, 19:22 to 19:26); rows vreg_dc_mc_low and vreg_dc_mc_high met, 1.1587 to 1.2329 V (make); the pole table's filter corner at 0.004 to 0.007 of the mirror's pole at 30 uA at every corner (`size`; tests/poles.test, poles-adaptive-hand) | met |
| R33 | Moving the adaptive current out of the tail brings R16 back | the adaptive current stays in the tail, low-passed; the pole table prints X's pole against the crossover at 30 uA, 6.6 to 18 times (`size`, schematic); MXL keeps X's gain at 15 to 30 where the load is heavy (tests/poles.test, poles-mxl) | shown |
| R36 | The whole-block budget was taken from a per-instance figure | tc_ldo as merged is 45 PSP instances against issue 9's 36 (MXL, MXC, the filter's four, the reset's three and CREG's MOS capacitor, less ML and MRV); at 0.6 to 0.8 CPU-s an instance per 150 us the whole-block run grows by 5 to 7 CPU-s; no leaner bias was found (docs/ldo.md, The study) | not met: 9 instances over |
| R39 | The speed-up capacitors hold the tap's start-up charge | the reset: RST holds TAP (MRT) and X (MRX) at VSS until SG rises, CVR on VREFS, C2 = 2 C1 less the tap's 18 fF on the merged extraction (tests/ldo.test, ldo-reset-targets, ldo-speedup-ratio); start bench at ss_cold, no load: 17.3 us, VREG 1.1897 V at 120 us (make); the whole-block probe at ss_cold: 13.7 us, 1.191 V at 200 us with no load and 34.1 us, 1.168 V with 30 uA (the review read 0.79 V), TAP 0.000 V at 5 us | met on the merged cells; open on silicon: the n-well on TAP, which Magic does not extract, holds VREG 1.7% high a 10 fF at ss_cold for milliseconds (R12's 45 fF: 7.8%), and its value is not known here |
| restart | A restart after an interrupted source, before the block discharges | not specified: start-up is read from all nodes at 0 V; docs/ldo.md, Start-up, writes the restart as failing (issue 28) | open: fails, no bench runs it |
| case 2 | The mismatch rows can read the speed-up capacitors' ratio instead of the divider's | own rows vreg_dc_mc_low and vreg_dc_mc_high read regdc at `.op` over 40 samples at tt, loads 0 and 30 uA, VDC 1.6 and 3.6 V (make) | met |

Findings of the fourth round that other issues take: R28, R32 and R35
(the clamp's DC window), R30, R34, R37 and R38 (the LDO's sizing, the
crossings, the documents' places), R31 (vdc_max_mc with tc_top).

| item | shown by | state |
|---|---|---|
| the study | docs/probes/ldo_study.py, six candidates from issue 9's cells on the benches' own decks, 19:44 to 19:45 (docs/ldo.md) | recorded |
| benches | regdc and iq at `.op` by gmin stepping from a nodeset (a DC sweep lost its point at ss_cold, 30 uA, and agrees within 0.03 mV where it converges); the loop's margin taken in (-180, 180] (it printed 439.5 for 79.5 deg at ff_hot, 10 uA, 1.6 V); the start bench and its two rows | shown |
| second simulation of pm | docs/probes/ldo_pm_lc.sh at the worst point (ss_cold, 3.6 V, no load): 51.32 deg at 72.7 kHz on the merged cells against Tian's 51.35 deg at 72.7 kHz | shown |
| the pole table against the loop bench | `size` at ss_cold, 3.6 V, no load on the schematic: 49.8 deg, crossover 109 kHz, X's pole 254 kHz, the gate's 359 kHz, against the bench's 58.4 deg at 85.0 kHz (the tap's ratio, loaded by the pair's overlap times A1, is 0.23 at 30 kHz where the table holds 1/3) | shown |
| load step | docs/probes/ldo_step.sh at the worst point (figures by docs/probes/step_figures.py, tests/probes.test): a dip of 70.1 (schematic) and 75.5 mV (merged) on 1 to 30 uA, no ringing; on the release VREG moves only to its light-load value (0.07 mV past it) | probed; the step bench comes with tc_top |
| fault divider_tap_missized | faults 6 of 6 passed (make): regdc at `.op` under the fault still fails vreg_dc_high | caught |

**The run table's changed rows** (docs/probes/run_costs.sh on the decks of
`make`, four at a time on a machine also running the study, 19:22 to
19:26):

| rows | bench | corners | at | samples | runs | CPU-s a run | CPU-s |
|---|---|---|---|---|---|---|---|
| vreg_dc_low, vreg_dc_high | regdc (`.op`) | 7 | six loads, VDC 1.6 and 3.6 V | | 84 | 0.37 to 1.03 | 57.1 |
| vreg_dc_mc_low, vreg_dc_mc_high | regdc | tt | 0 and 30 uA, VDC 1.6 and 3.6 V | 40 | 160 | 0.37 to 1.05 | 110.9 |
| iq | iq (`.op`) | 7 | VDC 1.6 and 3.6 V | | 14 | 0.82 to 1.56 | 16.7 |
| pm, gbw (stretch) | loop (AC) | 7 | six loads, VDC 1.6 and 3.6 V | | 84 | 0.45 to 1.96 | 89.5 |
| ldo_t_start | start (120 us at 10 ns) | 7 | 0 and 30 uA | | 14 | 9.54 to 14.72 | 176.6 |
| ldo_t_start_mc | start | tt | 0 | 40 | 40 | 8.95 to 14.88 | 467.5 |

The start bench adds 644 CPU-s, most of it the 40 samples. `make` took
9 min 22 s on eight cores (51 CPU-min). `.ci/run` on a clean clone of
1bf909b with an empty HOME, held to two cores with `taskset -c 0,1`
(19:53 to 20:25): 32 min 5 s, `make test` 297 s (584 tests) and `make`
1627 s (spec 1450 s, faults 170 s); issue 15's tree took 42 min 13 s on
two cores (not measured side by side with this one).

### The re-simulation budget (issue 14)

Runs of 2026-12-21 on this machine (eight cores, shared with other runs
of this session). "make" is the full run of 06:58 to 07:05 on this issue's
tree (SIGNOFF OPEN, faults 5 of 5). Every figure here is the extracted
cells' at seed 1; no mismatch sample unless named.

**The merge.** `tclsh tool/towcap.tcl merge CELL` (tool/merge.tcl; `make
merged`) reads Magic's extraction, which `signoff extract` writes with the
configuration's var merged emptied, and writes build/merged/CELL.spice:
MOS fingers with the same model, gate, bulk and every parameter, and the
same drain and source once the two are put in order (the lesser name first,
ad/as and pd/ps swapped with them), become one instance with m; MIM units
of one size between the same plates, in the same order, likewise; wiring,
resistors and series chains pass through. It refuses a netlist whose MOS
width per net quadruple it changed. signoff holds each merged netlist to the
schematic (lvs of the pex netlist) and to Magic's capacitance (pex: the same
wiring capacitance, as wiring passes through).

| cell | MOS instances, Magic | merged | MIM units, Magic | merged | simulated |
|---|---|---|---|---|---|
| tc_div | 12 | 6 | 0 | 0 | merged |
| tc_cin | 0 | 0 | 3 | 1 | merged |
| tc_rect | 38 | 16 | 0 | 0 | merged |
| tc_shunt | 20 | 2 | 0 | 0 | Magic's (below) |
| tc_bias | 86 | 85 | 2 | 2 | Magic's (below) |
| tc_ea | 31 | 28 | 1 | 1 | merged |
| tc_ldo (with tc_ea and tc_div) | 46 | 36 | 93 | 4 | merged |

tc_shunt keeps 2 instances, not 1: its two end fingers have a larger
junction (3.4 against 1.9 fF of area) and merge only with each other.
tc_bias's 86 are series chains, which do not merge; its rebuild with far
fewer instances belongs to the clamp issue.

Mismatch: the kit draws delvto and factuo per instance with a sigma over
sqrt(m w l), so a merged device has the spread of its fingers' sum; it
draws dw and dl once per instance, so the merged device's width and length
spread is its one finger's, not the mean of m (pessimistic by up to
sqrt(m) in that term; 3 to 4 nm against 0.3 to 10 um here). The samples'
values change with the instance list: vreg_dc_mc_low and _high read 1.124
to 1.287 V, 17 of 160 outside (make), where Magic's netlist gave 1.089 to
1.272 V, 21 outside; div_tap_mc passes at -0.59 to +0.68% (limit 2%).

| item | shown by | state |
|---|---|---|
| the merge's tests | tests/merge.test (27 cases): two equal fingers merge; m adds up; one parameter (ad), the gate, the bulk, the model or the length apart keeps them apart; drain and source swapped merge in either order, with the junctions swapped and the lesser name first, and without the junctions swapped stay apart; a series chain of three does not merge; MIM units merge plate for plate, and not with their plates the other way round or of another size; wiring, resistors and other subcircuits pass through; a finger over two lines; the counts; a bare word among the parameters, three nets on a MOS, a parameter with no value, a name alone, m of 0.5, an empty subcircuit, no .subckt, no .ends, a missing file, a width that is no number, and the command with no cell all fail naming the input; each drawn cell's merged netlist has Magic's MOS width on every quadruple and as many fingers by m, counted by the test's own reader after `make merged` | shown |
| signoff on the merged netlists | make: drc 7 of 7, lvs 14 of 14 (tc_ldo 42 devices as merged), pex 7 of 7; every row that passed before passes | shown |
| the faults | divider_tap_missized rebuilds the merged netlists (`make sizes netlists layout merged`) and is caught on vreg_dc_high as before; the three layout faults redraw the layout only, as their checks read it and signoff extract refuses a layout that does not match its schematic (guard_ring_removed and shunt_gate_open stopped `make merged` so in a trial run) | 5 of 5 caught (make) |

**Equal within tolerance, by runs.** Each pair ran in one job: `signoff
sim signoff/towcap.toml BENCH --corner C --samples 0` on the merged
netlists and the same with `-D merged=` on Magic's, started together
(06:29 to 06:35; the fe runs with tc_shunt and tc_bias on Magic's netlist
at 06:56 to 06:58). Tolerances as the design review's R26 names them: 2 mV
for VDC and VREG figures (and here VPRO), 1% for currents, times and
powers; a margin in degrees to 0.1 deg.

| bench, corner | largest difference, merged less Magic's | within |
|---|---|---|
| rect, tt | idc_ua 44.1665 both; vdc_open_v -0.04 mV; vdc_ld_avg +0.006 mV; hv_vds_max_v +0.02 mV; eff_rect_pct +0.0004 points | yes |
| rect, ss_cold | idc_ua +0.0003%; vdc_open_v -0.05 mV; hv_vds_max_v +0.03 mV | yes |
| fe, tt, every cell merged | zero load: vdc_min_v +2.86 mV, vdc_avg +2.77 mV, VPRO +2.96 mV; 30 uA: VPRO +2.26 mV | no: the cause is below |
| fe, ss_cold, every cell merged | zero load: vdc_min_v +2.19 mV, vdc_avg +2.29 mV; 34 uA: VPRO +5.31 mV | no |
| fe, tt, tc_shunt and tc_bias on Magic's netlist | zero load: every figure equal to the printed digit; 30 uA: vdc_min_v +1.5 mV, vdc_max_v +1.3 mV, VPRO +1.2 mV, idc -0.10%, ibias -0.08%; 34 uA: vdc_avg +1.1 mV, idc +0.11%, ibias +0.21%; t_up within 0.002% | yes, but for the shunt's off current (below) |
| fe, ss_cold, the same | zero load: vdc_min_v -0.6 mV, idc -0.38%, ishunt -0.46%; 34 uA: ibias -0.66%, VDC figures equal; 30 uA: equal within 0.01% | yes, but for the shunt's off current |
| regdc, tt, 12 points | VREG within 0.01 mV (1.19241 to 1.20835 V) | yes |
| iq, tt, VDC 1.6 and 3.6 V | iq_na within 0.0008% (120.49 and 168.71 nA) | yes |
| loop, tt, 12 points | pm_deg within 0.0002 deg, ugf_khz and ea_gbw_khz within 0.0006% | yes |

CPU time of one run, merged against Magic's, each pair re-run side by side
from its signoff folder under /usr/bin/time (06:35 to 06:52, medians of two
to four re-runs; the fe pair as adopted, with tc_shunt and tc_bias on
Magic's netlist, at about 08:05, four decks at once):

| bench, point | PSP instances, merged / Magic's | CPU-s merged | CPU-s Magic's | ratio |
|---|---|---|---|---|
| rect, tt | 16 / 38 in each of 3 copies | 20.2 | 47.5 | 0.43 |
| rect, ss_cold | the same | 20.9 | 43.9 | 0.48 |
| fe, tt, zero load, every cell merged | 103 / 144 | 29.9 | 40.1 | 0.75 |
| fe, tt, 34 uA, every cell merged | 103 / 144 | 27.1 | 43.1 | 0.63 |
| fe, ss_cold, 0 / 34 / 30 uA, every cell merged | 103 / 144 | 28.3 / 30.2 / 28.0 | 39.5 / 37.4 / 36.5 | 0.72 / 0.81 / 0.77 |
| fe, tt, zero load, as adopted | 122 / 144 | 40.7 | 47.1 | 0.86 |
| fe, tt, 34 uA, as adopted | 122 / 144 | 36.2 | 42.8 | 0.85 |
| iq, tt, VDC 1.6 / 3.6 V | 121 / 132 | 23.8 / 22.7 | 28.8 / 28.6 | 0.83 / 0.80 |
| regdc, tt, 12 points | 36 / 46 | 7.1 in all | 11.3 in all | 0.63 |
| loop, tt, 12 points | 36 / 46 | 7.7 in all | 8.9 in all | 0.87 |

The DC and AC runs last under a second, of which loading the models takes
0.25 s.

Every re-run of a saved deck printed its signoff run's figures to the last
digit: ngspice is deterministic here, so the differences are the netlists'.

- **The fe bench's `.option rshunt=1e12`** puts 1 Tohm from every node to
  ground, the PSP instances' inner nodes included: about four a finger at
  VDC, 3 pA each. Merging tc_shunt removes 18 fingers and 0.24 nA of that
  leak (tc_shunt alone at DC with rshunt; without it the two netlists agree
  to 6e-14 A), and tc_bias's one merged pair sits on pA nodes. Without
  rshunt the fe run at tt agrees to 0.09 mV at zero load. Expanding tc_shunt
  alone closes half the gap and tc_bias alone the other half; tc_rect adds
  nothing. So tc_shunt and tc_bias keep Magic's netlist ([[cell]]
  `extracted = ""`) while the fe and bias benches carry rshunt. The same
  probe found tc_bias's VPRO at DC, VDC 2.0 V, 1.82 V with rshunt and 1.27 V
  without: the bench's leak props tc_bias's pA nodes. That is a weakness of
  the front end's benches and of tc_bias, not of the merge; the clamp issue,
  which rebuilds tc_bias and reads its figures from `.op`, is where it is to
  be removed (listed in the closing note of issue 14). It also reaches a
  row: the bias bench's 14 decks of the 07:05 run re-run with rshunt taken
  out (08:20) read tc_bias's current 0.3 to 5.9 nA lower, as the leaks of
  its nodes return through the current probe: at ff_cold and VDC 1.6 V
  18.3 nA against the 24.2 nA that bias_current fails on (limit 20), and at
  3.6 V 14.5 to 17.2 against 15.6 to 18.4 nA; VPRO 1.4 to 26.5 mV higher;
  the shunt's current at 1.6 V at most 0.70 nA against 0.72 (limit 15), at
  3.6 V 10 to 42% lower.
- **The shunt's off current** at 30 and 34 uA is 12 to 400 pA and moves 5
  to 27% (3 to 30 pA) between the netlists, where its limit is 15 nA. At
  that level the run's own tolerance rules: on one netlist, reltol 1e-4
  against the default 1e-3 moves it by a factor of 1.8. No row's verdict
  moves.
- **The loop bench at the other corners** first disagreed: at ff_cold with
  VDC 3.6 V the merged netlist gave no value at 0 and 10 nA and 74.4 deg,
  359 kHz at 100 nA where Magic's gave 71.8 deg, 94 kHz; at sf with VDC 1.6
  V Magic's gave none (`signoff sim ... loop --corner ff_cold,fs,sf`,
  07:05). The deck's operating point did not converge by Newton there, and
  ngspice's transient fallback ended at VREG 0.7 to 1.6 V, wherever the
  instance order led it; where Newton did converge it stopped within its
  tolerance at points that differed by up to 0.45 deg between the two
  netlists (0.37 mV on the pass gate). With `noopiter` in the deck's
  options (benches/tb_loop.sch) every operating point of both netlists is
  found by gmin stepping, at all 84 points of the seven corners: pm_deg
  agrees within 0.0006 deg, ugf within 0.001%, and VREG at the operating
  point equals the regdc bench's within 0.07 mV (07:28 to 07:31). The row pm
  now has a value at every point, 14.2 to 77.2 deg, 10 under 45 (`signoff
  sim signoff/towcap.toml regdc iq loop --samples 0`, 07:36; pending row
  towcap:spec:pm); the stretch row gbw is met at all 14 points, 38.9 to
  79.2 MHz. regdc and iq still leave some first sweep points (VDC 0.3 V) to
  the transient fallback (34 of 84 and 10 of 14 runs in that run); their
  figures are read at the sweep's end, where the sweep has converged point
  by point, and equal Magic's netlist's at tt within 0.01 mV and 0.0008%.

**The maximum step and the saved vectors** (the fe and rect decks on the
merged netlists at tt and ss_cold, each point's variants started together,
06:29 to 06:37; every committed-step copy printed signoff's own figures):

| bench | step | outcome |
|---|---|---|
| fe | 10 ns (committed) | 15 015 to 15 036 time points; 28 to 34 CPU-s a run |
| fe | 20 ns | 5 of 6 points stop with "Timestep too small" (at node acp, 15.9 to 113.9 us); the one that ends (ss_cold, zero load) moves vdc_max_v by +6.17 mV, idc by +1.00%, pin_w by +1.04% and hv_vds_max_v by +6.84 mV: refused |
| rect | 5 ns (committed) | 20 009 time points; 18 to 20 CPU-s |
| rect | 10 ns | 0.52 to 0.60 of the CPU; vdc_open_v -2.17 mV at ss_cold and hv_vds_max_v +2.60 and -10.57 mV: refused |
| rect | 20 ns | stops at tt (77.9 us); at ss_cold hv_vds_max_v +6.62 mV: refused |

No deck takes a longer step. The peaks move by a few mV with the step in
either direction, so they carry that much of the time grid themselves.

Saving only the vectors that the measures read (a `save` line in each
deck's control block: 16 of 817 vectors for fe, 25 of 373 for rect) left
every figure and time-point count the same at all 8 points, cut the
memory of a run from 118.5 to 23.2 to 24.1 MB (fe) and from 81 to 25 MB
(rect), and changed no CPU time beyond the run-to-run spread (0.90 to 1.07
times; one rect deck run twice took 19.8 and 17.7 CPU-s). benches/tb_fe.sch
and benches/tb_rect.sch now save so.

**The run table.** Every row of signoff/towcap.toml and of the locked
file, with the runs that signoff makes for it and their CPU time. The CPU
figures are each run's own: `docs/probes/run_costs.sh` re-ran every deck
of the full run of 07:05 (with the loop bench's decks of the 07:36 run,
after noopiter) under /usr/bin/time, two at a time on two cores (`taskset
-c 2,3`, 07:37 to 07:58), while the two-core .ci/run below used the other
two; each re-run printed its signoff run's figures. Rows that share a bench
share its runs, which are counted once. The whole-block rows have no bench
yet; their runs are counted at the per-run budget set below.

| rows | bench | corners | at | samples | runs | CPU-s a run | CPU-s |
|---|---|---|---|---|---|---|---|
| div_current, div_tap | div | 7 | VSENSE 1.2 V | | 7 | 0.18 to 0.31 | 1.6 |
| div_tap_mc | div | tt | | 40 | 40 | 0.18 to 0.31 | 9.2 |
| div_op_agreement | divop (the tool's opcheck) | 7 | | | 7 | not re-run: a tool command of .op runs | |
| rect_idc, rect_pred_agreement, rect_open_agreement, rect_stress (stretch) | rect (three 100 us copies at 5 ns) | 7 | VDC 1.6 V | | 7 | 16.6 to 21.5 | 138.3 |
| rect_guard_ring | guard (KLayout on the GDS) | none | | | 1 | not re-run | |
| fe_vdc_max, fe_stress (stretch), fe_t_up, fe_vdc_min, fe_shunt_off | fe (150 us at 10 ns) | 7, and ff_hot at 30 uA | 0 and 34 uA | | 15 | 36.4 to 48.2 | 645.8 |
| bias_current, bias_shunt_off | bias (150 us at 50 ns) | 7 | VDC 1.6 and 3.6 V | | 14 | 4.9 to 6.4 | 80.0 |
| vreg_dc_low, vreg_dc_high | regdc (DC sweep of VDC) | 7 | 6 loads, VDC 1.6 and 3.6 V | | 84 | 0.27 to 9.5 | 198.2 |
| vreg_dc_mc_low, vreg_dc_mc_high | regdc | tt | 0 and 30 uA, VDC 1.6 and 3.6 V | 40 | 160 | 0.27 to 1.9 | 146.6 |
| iq | iq (DC sweep, tc_bias beside tc_ldo) | 7 | VDC 1.6 and 3.6 V | | 14 | 0.58 (ff_hot) to 87.3 (fs) | 589.8 |
| pm, gbw (stretch) | loop (.op and two AC runs) | 7 | 6 loads, VDC 1.6 and 3.6 V | | 84 | 0.37 to 0.92 | 57.4 |
| **today's rows** | | | | | **425** | | **1866.9** |
| vreg_low, vreg_high, vreg_peak, vdc_max, cold_start, ripple, efficiency, stress_hv | reg (the whole block, 150 us) | 7 | 0 and 30 uA | | 14 | at most 26 (the budget) | 364 |
| vreg_mc_low, vreg_mc_high | reg | tt | 0 and 30 uA | 40 | 80 | at most 26 | 2080 |
| undershoot, overshoot (stretch) | step (the whole block) | 7 | 1 to 30 uA | | 7 | at most 26 | 182 |
| op_agreement | op | 7 | | | 7 | .op runs, about 1 | 7 |
| area | tc_top's layout | | | | | drc, lvs and pex of tc_top, estimated 60 CPU-s | 60 |

Today's rows take 1867 CPU-s, 934 s on two cores if both stay busy;
the two-core .ci/run measured spec at 959 s (below). iq costs as much as
the fe bench: its DC sweep with tc_bias beside the LDO converges slowly at
ss_cold, sf, fs and tt (35 to 87 CPU-s a run) and in 0.6 to 2.2 at ss_hot
and ff_hot. At fs, ss_cold, sf, tt and ff_cold 4 to 9 of its sweep points
below 1.6 V go through every stepping method to ngspice's transient
fallback, tc_bias's nA nodes being afloat at low VDC; the end points
converge on the sweep. On the fs, 1.6 V deck (08:17, four variants side by
side) noopiter took 0.86 of the time, a 0.05 V sweep step 0.76 and a
1e14 ohm rshunt 0.59, with iq within 0.06%; none is adopted (a global leak
is what the fe bench's rshunt shows not to be trusted). The saving belongs
with tc_bias's rebuild in the clamp issue.

**The whole CI on two cores, projected and measured.** `.ci/run` on a
clean clone of this issue's first commit (a1a6316) with an empty HOME,
held to two cores with `taskset -c 0,1` (07:37 to 08:00): make test 133 s
(which now draws the layouts and merges the netlists for
tests/merge.test), make 1182 s (signoff: spec 959 s, faults 217 s, drc
24 s, lvs 7 s, pex 7 s, partly side by side), 1315 s (21 min 55 s) in
all, against 1551 s (25 min 51 s) for issue 9's tree on Magic's netlists.
Projected from the table: 133 + 934 + 217 = 1284 s, 2.4% under the
measure (signoff's own work and the command benches).

**The whole-block budget.** 60 minutes on two cores are 7200 CPU-s.
Today's .ci/run takes 1315 s of them on both cores, 2630 CPU-s. What the
clamp issue plans adds about 1870 CPU-s if its fe runs cost what they cost
today: 40 fe transients for fe_vdc_max_mc at 43 CPU-s (1720) and the bias
bench's `.op` rows at VDC 1.6, 2.81, 3.55 and 3.6 V, at every corner, four
temperatures and 2 × 40 samples (about 150 `.op` runs, about 1 CPU-s
each, 150). tc_top's drc, lvs and pex add about 60. That leaves
7200 - 2630 - 1870 - 60 = 2640 CPU-s for the 101 whole-block transients:
**26 CPU-s a run** (R26's about 30; 44 CPU-s if the clamp issue's fe
mismatch run is cut to nothing, which it is not).

The cost of a transient goes with PSP instances times time points: 20.6
to 21.0 us an instance and time point on the rect bench (48 instances as
merged, 114 as Magic's, 20 009 points: 19.7 to 20.2 and 47.5 CPU-s), 18.5
to 19.3 us on the fe bench in the quieter pair runs of 06:35 to 06:52 (103
and 144 instances, 15 030 points), and 25.3 us on the fe bench in the
two-core measure above (122 instances, its MIM array, sources and wiring
included). A 150 us whole-block run at the 10 ns step takes about 15 000
time points (the fe bench's count), so 26 CPU-s allow **69 PSP instances**
at 25 us (83 at 21 us). Today's cells as signoff simulates them would be
16 (tc_rect) + 20 (tc_shunt) + 86 (tc_bias) + 36 (tc_ldo) = 158, about 59
CPU-s a run: twice the budget. The budget is met with tc_shunt merged (2,
once the fe and bias benches drop their global rshunt) and tc_bias rebuilt
at 15 instances or fewer (16 + 2 + 15 + 36 = 69): the clamp issue's
targets. CREG and CDC as hv MOS capacitors under the MIM cost one instance
per distinct finger group once merged.

### The clamp from t = 0 (issue 15)

The design review's R17, R18, R21, R22, R23, R25 and R27 rows above name
the rows and runs; docs/front-end.md gives the study, the per-corner table
on the extracted cells, the DC window and the attempts. What changed:

- **tc_bias** rebuilt on a specific-current reference with a four-element
  stack and CZ on the stack's top: 39 hv MOS devices, 39 PSP instances as
  merged (88 before, 65 of them in series chains); 142.95 by 43.13 um
  (450 by 28 um before). Its layout generator parts the NMOS into three
  p+ rings and keeps the reference's mirror gate PG and the pair's gate H
  on tracks of their own (layout/flat_cell.tcl's sub_groups and
  quiet_nets, options that no other cell sets).
- **Benches.** The bias bench reads every steady figure from `.op` with
  VDC held (R23, R27); the fe bench keeps its 150 us (R22: at zero load VDC
  reaches its clamp from below) and prints how far VDC moved in its last
  10 us. Neither puts a leak on every node any more: the fe bench's 1 Tohm
  leaks sit on the floating source's three nodes only. So tc_shunt and
  tc_bias are simulated merged, as every other drawn cell (issue 14's
  finding: the global rshunt held up tc_bias and made figures depend on
  the instance count).
- **Rows.** fe_vdc_max_mc, bias_current_temp, bias_current_mc, bias_off_30,
  bias_clamp, bias_clamp_mc, bias_ref_alive and bias_ref_alive_mc are new;
  bias_current and bias_shunt_off now read `.op`. The fault shunt_width_cut
  is entered on spec:bias_clamp.
- **Second simulation.** `tclsh tool/towcap.tcl fe-clamp` and
  tests/fe_clamp.test: the fe bench's settled zero-load VDC at tt against
  the crossing of the bias bench's shunt current with the sizing's
  rectifier line (run of 12:10 at tt on the schematic cells, the fe deck run for 300 us: the DC clamp at 3.2857 V, the fe bench at 3.2832 V, 2.5 mV apart, against 50 mV allowed; at 150 us the schematic fe read 46 mV low, still settling).
- **Not met:** bias_off_30 at ff_hot (244.6 nA at 2.81 V, at most 15) and
  with it fe_shunt_off (22.5 nA with 30 uA): VPRO's spread from ss to ff at
  one temperature, 0.27 V, exceeds what the window leaves once the clamp
  holds at ss (docs/front-end.md, "The DC window"). The VPRO trim is for
  the next release.

**The run table's new and changed rows** (`docs/probes/run_costs.sh` on
the fe and bias decks of the `make` of 11:46, three at a time, 11:58 to
12:11, on a machine also running the faults of `make` and the study):

| rows | bench | corners | at | samples | runs | CPU-s a run | CPU-s |
|---|---|---|---|---|---|---|---|
| fe_vdc_max, fe_stress (stretch), fe_t_up, fe_vdc_min, fe_shunt_off | fe (150 us at 10 ns) | 7, and ff_hot at 30 uA | 0 and 34 uA | | 15 | 33.8 to 43.7 | 599.2 (645.8 in issue 14) |
| fe_vdc_max_mc | fe | tt | 0 uA | 40 | 40 | 34.9 to 40.9 | 1529.8 |
| bias_current, bias_shunt_off, bias_off_30, bias_clamp, bias_ref_alive | bias (`.op`) | 7 | VDC 1.6, 2.81, 3.55 and 3.6 V | | 28 | 0.56 to 0.86 | 19.3 (80.0 for issue 14's 14 transients) |
| bias_current_temp | bias | tt | VDC 1.6 and 3.6 V, -15, 10, 35 and 60 degC | | 8 | 0.57 to 0.79 | 5.3 |
| bias_current_mc, bias_clamp_mc, bias_ref_alive_mc | bias | tt | VDC 1.6, 3.55 and 3.6 V | 40 | 120 | 0.56 to 0.96 | 87.4 |

The two-core `.ci/run` of 81526f3 took 42 min 13 s (spec 1783 s, where
issue 14's took 959 s; faults 459 s; make test 283 s), within the
60 minutes of architecture section 5 and the 120 that CI allows. The fe
and bias rows together take 2241 CPU-s, against issue 14's 726:
the 40 fe transients of fe_vdc_max_mc are 1530 of them, as issue 14's
budget foresaw (1720 at 43 CPU-s a run). The `.op` rows cost a tenth of
the transients they replace.

**The whole-block budget, again.** tc_bias as merged is 39 PSP instances,
where the budget of issue 14 allowed 15: today's cells as signoff
simulates them are 16 (tc_rect) + 2 (tc_shunt) + 39 (tc_bias) + 36
(tc_ldo) = 93, against the 69 that 26 CPU-s a run allow at 25 us an
instance and time point, about 35 CPU-s a run at today's step, 9 over the budget. The fe run,
whose cells the whole block shares, fell from 43 to 38 CPU-s at the
median as tc_bias went from Magic's 86 instances to 39. The gap is the
reference's 12 devices and the stack's 11: a reference that needs fewer
series devices, or a stack of fewer elements, is the next saving; neither
is found here (docs/front-end.md, the DC window).
