# TOWCAP

TOWCAP sizes a capacitively coupled supply interface on the IHP SG13G2 kit
and proves the sizing on a laid-out block: a 5 V peak, 1 MHz source feeds an
on-chip series MIM capacitor, a rectifier, a shunt clamp and a nanowatt LDO
that gives 1.2 V, for a sensor node on an isolated die. A Tcl tool
(`tool/towcap.tcl`) turns the specification into device sizes, writes them
into xschem schematics and Magic layout generators, drives ngspice, and
compares what it predicted with what ngspice and the extracted layout give.

## The two commands

    make test    the tool's tests, the own checks' tests, check-model on the tree
                 and under its planted fault (tests/all.tcl, "N passed, N failed")
    make         size, schematics, benches, layout, the merged extracted netlists,
                 own checks, then signoff run signoff/towcap.toml

Both do all their own set-up on a fresh machine of this project's kind;
`.ci/run` installs the Debian packages the project calls and runs both.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), which is
installed on the machine and is not part of this repository. `make` ends in
`signoff run signoff/towcap.toml`; only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the open list, signoff/pending, which CI prints: every row there
is a part, view, figure or fault of the specification that is not built or
not met yet. signoff/towcap.limits.toml is the locked specification.

## What is built

| part | where | state |
|---|---|---|
| subthreshold fits of sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos per corner, with the hv switches' on-resistance | tool/fit.tcl, tool/data/subvt_fit.tcl (generated) | built |
| divider tc_div: sizing, schematic, layout, benches | tool/size.tcl, xschem/tc_div.sch, layout/tc_div.tcl, benches/tb_div.sch | built |
| the capacitive step-down model (the mains paper, Section III) and the ideal bridge's charge balance: `model`, `sweep` | tool/model.tcl | built |
| the model against ideal-diode ngspice transients at the mains: `make check-model`, with its planted fault | tool/modelcheck.tcl, tests/faults/model_whole_half_period.patch | built |
| the model study at the mains and on chip: `make study` | docs/model-study.md, docs/model_study_plot.py, docs/model-study.png (generated) | built |
| the rectifier study, four variants (the plain bridge and three ways of reverse blocking) at every corner: `make rect-study` | tool/rect.tcl, tool/data/rect_study.tcl (generated), docs/rectifier-study.md, docs/rect_study_plot.py, docs/rectifier-study.png (generated) | built |
| Cin tc_cin and rectifier tc_rect: sizing (`tclsh tool/towcap.tcl size`), schematics, layout, the rect bench | tool/rect.tcl, xschem/tc_cin.sch, xschem/tc_rect.sch, layout/lib.tcl, layout/tc_cin.tcl, layout/tc_rect.tcl, benches/tb_rect.sch | built |
| the guard-ring check: `make guard-ring`, and signoff's bench guard | checks/guard_ring.py | built |
| shunt clamp tc_shunt: sized by a VSG sweep at every corner against the rectifier's surplus (`tclsh tool/towcap.tcl size`), schematic, layout, its planted gate fault | tool/shunt.tcl, xschem/tc_shunt.sch, layout/tc_shunt.tcl | built |
| VPRO generator tc_bias (issue 15: specific-current reference, four-element stack with CZ, replicas and follower): design, generated schematic, layout, the bias bench at `.op` | tool/bias.tcl, xschem/tc_bias.sch (generated), layout/tc_bias.tcl, benches/tb_bias.sch | built; 39 PSP instances merged, 6165 um2; bias_off_30 not met at ff_hot (244.6 nA at VDC 2.81 V, at most 15): docs/front-end.md |
| the front end from the source: the fe bench, the start-up plot (`make fe-study`), the study of tc_bias candidates (docs/probes/bias_study.sh), the second simulation of the settled clamp (`tclsh tool/towcap.tcl fe-clamp`) | benches/tb_fe.sch, tool/fe.tcl, tests/fe_clamp.test, docs/front-end.md, docs/front_end_plot.py, docs/front-end.png (generated) | built; VDC from t = 0 at most 3.53 V at the corners and 3.51 V over 40 samples |
| the LDO (issue 20): error amplifier tc_ea (bias, common-centroid pair over a long mirror, X's diode MXL, current-mode gate drive through the cascode MXC, low-passed adaptive tail, reset of X and TAP, soft start) and tc_ldo (pass device, tc_div with speed-up capacitors, CREG as tc_creg, bleed): the study that chose it, generated schematics and symbols, layout, the regdc, iq, loop and start benches, the pole table, the divider fault, the load-step and L/C probes | tool/ldo.tcl, tool/poles.tcl, xschem/tc_ea.sch and xschem/tc_ldo.sch (generated), layout/flat_cell.tcl, layout/tc_ea.tcl, layout/tc_ldo.tcl, benches/tb_regdc.sch, benches/tb_iq.sch, benches/tb_loop.sch, benches/tb_start.sch, docs/ldo.md, docs/ldo_bode_plot.py, docs/probes/ldo_study.py, docs/probes/ldo_step.sh, docs/probes/ldo_pm_lc.sh, docs/probes/block_startup.sh | built; docs/ldo.md gives the figures; start-up holds from a fully discharged block, and a restart after an interrupted source fails (LDO document, Start-up) |
| CREG tc_creg: cap_cmim units over hv NMOS capacitors, merged as one MIM and one MOS instance; its C-V probe | tool/creg.tcl, xschem/tc_creg.sch (generated), layout/tc_creg.tcl, docs/probes/moscap_cv.sp, tests/creg.test | built |
| the LDO's offset: sigma(VREG) from the kit's Pelgrom coefficients on ngspice operating points of tc_ldo at tt, printed by `size` | tool/mismatch.tcl, tests/mismatch.test | built |
| the re-simulation budget: Magic's extraction of each cell with identical parallel fingers merged into one instance with m (`make merged`, `tclsh tool/towcap.tcl merge CELL`), which signoff simulates; the run table | tool/merge.tcl, tests/merge.test, docs/review.md (issue 14), docs/probes/run_costs.sh | built; every drawn cell simulated merged since issue 15 |
| everything else of the specification | signoff/pending | not yet |

## Layout of the repository

| folder | holds |
|---|---|
| tool/ | the Tcl tool, one namespace a file |
| xschem/ | cell schematics and symbols; xschem/xschemrc adds the project to the kit's set-up |
| benches/ | xschem benches and the decks netlisted from them (committed; signoff reads them) |
| layout/ | Magic Tcl generators, one per cell |
| checks/ | the project's own layout checks (KLayout Python) |
| signoff/ | the sign-off configuration, the locked specification, the open list |
| tests/ | tcltest files, cases the project writes (tests/cases/), fixtures from elsewhere (tests/fixtures/), planted faults (tests/faults/) |
| docs/ | the review table, reports, probe decks |
