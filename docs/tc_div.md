# tc_div: the LDO's feedback divider

Six diode-connected sg13_lv_pmos from VSENSE to VSS with the tap two units
above VSS (VSENSE/3), after the LDO of *A fully integrated mains AC-DC
interface with capacitive step-down*, Section IV, whose feedback is six
diode-connected subthreshold PMOS. Each unit sits in its own n-well with its
bulk on its own source (design review R5), in a common-centroid array of two
rows (layout/tc_div.tcl). Speed-up capacitors come with tc_ldo.

All figures below are from runs of 2026-12-20 on this machine, at the
sizes the tool chose then; each names its run.

## Sizing

`tclsh tool/towcap.tcl size` fits nothing itself: it reads
tool/data/subvt_fit.tcl (from `tclsh tool/towcap.tcl fit`; for the divider,
one diode-connected finger 1 um wide at each of seven lengths from 2 to 6 um,
13 operating points from 140 to 260 mV at each locked corner; the same file
holds the rectifier's hv fingers and their on-resistance, described in
docs/rectifier-study.md and docs/review.md, issue 7). It takes the
finger and count whose current at its worst corner is the highest inside
the own row div_current (25 nA) divided by a margin of 1.2, since more
current settles the tap faster. Result: one 1.0/3.5 um finger a unit, two
units a device (m = 2), worst corner ff_hot.

Each fitted figure was checked at tt against a second simulation
(`tclsh tool/towcap.tcl check-fit`, also run by `make test`): the log slope
(gm + gds)/I at 250 mV, 31.86 /V fitted against 31.34 /V from the model's
derivatives; four fingers at 150 mV, 0.3373 nA against 0.3364 nA, and at
250 mV, 8.185 nA against 8.165 nA; Vth 0.340 V against 0.353 V by the
maximum-gm extrapolation at 50 mV. The fit's worst residual over its range
is 6.5% (ff_hot, where 260 mV nears moderate inversion), under 2.3%
elsewhere.

## Current at VSENSE = 1.2 V, every corner

| corner | tool, nA | .op of the schematic, nA | extracted layout (signoff), nA |
|---|---|---|---|
| tt | 0.832 | 0.834 | 0.834 |
| ss_cold | 0.00598 | 0.00594 | 0.00594 |
| ss_hot | 1.459 | 1.462 | 1.462 |
| ff_cold | 0.392 | 0.393 | 0.393 |
| ff_hot | 19.29 | 19.99 | 19.99 |
| sf | 1.901 | 1.919 | 1.919 |
| fs | 0.381 | 0.381 | 0.381 |

Tool: `tclsh tool/towcap.tcl size`. Schematic: `make opcheck` (the tool's
opcheck on build/spice/tc_div.spice, worst error 3.64% at ff_hot, limit
20%). Extracted: `signoff run signoff/towcap.toml`, rows div_current (worst
19.99 nA at ff_hot, limit 25 nA) and div_op_agreement (worst 3.63% at
ff_hot, limit 20%). The current spans 3.5 decades, from 6 pA at ss_cold to
20 nA at ff_hot; the LDO's settling at ss_cold has to live with 6 pA (see
the second review's case 2 in docs/review.md).

## Tap

On the extracted cell the tap sits within 0.0022% of VSENSE/3 at every
corner (signoff row div_tap, limit 0.5%), as six equal units in their own
wells must. Over 40 fixed-seed mismatch samples at tt the error spans
-0.53% to +0.73% (row div_tap_mc, limit 2%), with a sample standard
deviation of 0.29%; the tool's threshold-only estimate from the kit's
Pelgrom coefficient is 0.24% (`tclsh tool/towcap.tcl size`,
div.sigma_tap_pct), which leaves out the kit's width, length and mobility
mismatch.

## Design review R9: the bottom unit's W times 8

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| VREG shift, mV | 130.5 | 100.2 | 158.3 | 100.0 | 175.3 | 131.7 | 130.0 |

From `tclsh tool/towcap.tcl size` (div.CORNER.vreg_shift_x8_mv): the stack
solved for the VSENSE that holds the tap at 0.4 V. Every corner exceeds the
60 mV margin (tests/size.test, size-r9-CORNER). At tt, ngspice with the tap
held by a high-gain source gives 130.1 mV (size-r9-sim), and 2 n Vt ln 8
gives the same within 3% (size-r9-hand).

## Layout

46.98 x 12.96 um, 608.9 um2 (signoff figure tc_div.area_um2), 88.6 fF of
wiring capacitance. Clean in the kit's KLayout DRC, LVS-matched (6 devices,
3 ports), extracted by signoff; the centroid check (`make centroid`) finds
all six devices' gate centroids within 0.0000 um of each other.

Not extracted: the n-well capacitance and the well-to-substrate diodes,
which Magic does not extract on this kit (design review R12).
