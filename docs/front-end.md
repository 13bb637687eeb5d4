# The front end: shunt clamp, VPRO generator and the fe and bias benches (issues 8 and 15)

What was built, what was run and what it gave. Figures on the extracted
cells come from `make` (ending in `signoff run signoff/towcap.toml`) of
2026-12-21, 11:46 to 12:06, on 8 cores, with every cell's merged netlist
(tool/merge.tcl); the sizing's figures from `tclsh tool/towcap.tcl size`
of the same tree; the start-up study from `docs/probes/bias_study.sh` and
the plot from `make fe-study`, both on the schematic cells. Not met: the
shunt's current at ff_hot with VDC at the 30 uA ripple peak (rows
bias_off_30 and fe_shunt_off); both stand in signoff/pending with the
analysis below.

## The parts

- **tc_shunt** (tool/shunt.tcl, xschem/tc_shunt.sch, layout/tc_shunt.tcl):
  one sg13_hv_pmos, 20 fingers of 10/1 um, from VDC to VSS, gate on VPRO.
  555.7 um2. Unchanged by issue 15.
- **tc_bias** (tool/bias.tcl, xschem/tc_bias.sch generated from it,
  layout/tc_bias.tcl): 39 hv MOS devices (39 PSP instances as merged:
  the pair's 16 fingers join into two, MPX's three stay apart by their
  junctions) and four MIM capacitors, 142.95 by 43.13 um (6165 um2, 3.3 times as wide as
  high). Issue 8's had 88 PSP instances, 65 of them in series chains, and
  measured 450 by 28 um.
  - A specific-current reference, on the principle of Camacho-Galeano,
    Galup-Montoro and Schneider's "A 2-nW 1.1-V self-biased current
    reference in CMOS technology" (recalled, not re-read here): the
    weak-inversion pair MND, MNPA to MNPD (16 times MND's size) holds X at
    n VT ln 16 across the triode chain MNL of the self-cascode MNT/MNL, which
    sets the current at a multiple of MNL's specific current, with no
    threshold in it. A branch carries 0.80 nA at ss_cold to 1.81 nA at
    ff_hot (VDC 3.55 V): it rises with temperature, as the stack below
    needs. Start-up: CS lifts ZS while VDC rises, MS1 then pulls the mirror
    gate PG down, MS2 drops ZS once H is up; MS3's leakage does the same at
    DC.
  - A stack of four diode-connected chains of sg13_hv_pmos (3, 3, 3 and 2
    devices), each in its own well, fed by MPX (three branches) at Z, with
    CZ (12 by 12 um MIM) from Z to VSS.
  - Two replicas MR1, MR2 (4/1 um) from Z to W2, sunk by MNW; the follower
    MF (1/10 um, gate W2, source VPRO) sinks VPRO's excess exponentially;
    MPF feeds it; CA, CB hold W2 near its fraction of VDC while VDC rises.
  - VPRO = Z - VSG(MR1) - VSG(MR2) + VSG(MF): the replicas put the shunt's
    own threshold into VPRO with the opposite sign.
- **Bench fe** (benches/tb_fe.sch): tc_cin, tc_rect, tc_shunt, tc_bias and
  CDC from the 5 V peak 1 MHz source, all nodes from 0 V, a DC sink {iload}
  on VDC. It prints vdc_max_v and hv_vds_max_v from t = 0; vdc_min_v,
  vdc_avg_v, idc_ua, ishunt_ua, ibias_na, vpro_v and eff_rect_pct over the
  last 5 us of 150 us; dvdc_mv, how far VDC moved between 135 to 140 us and
  145 to 150 us; and t_up_us. Leaks of 1 Tohm sit on the floating source's
  three nodes only (no `.option rshunt`: a leak on every node held up
  tc_bias's nA nodes, docs/review.md, issue 14). Rows: fe_vdc_max,
  fe_vdc_max_mc (40 samples at tt), fe_vdc_min, fe_t_up, fe_shunt_off, and
  fe_stress (stretch).
- **Bench bias** (benches/tb_bias.sch): tc_bias and the shunt at `.op`
  with VDC held at {vdcf}. It prints ibias_na (all tc_bias draws from VDC),
  iref_na (an eighth of it: every branch is a mirror of the reference's),
  vpro_v, ishunt_na and ishunt_ua. Rows: bias_current (1.6 and 3.6 V, every
  corner), bias_current_temp (tt at -15, 10, 35 and 60 degC),
  bias_current_mc, bias_shunt_off (1.6 V), bias_off_30 (2.81 V, ff_hot's
  30 uA ripple peak, held at every corner), bias_clamp and bias_clamp_mc
  (3.55 V, at least 17 uA), bias_ref_alive and bias_ref_alive_mc (a branch
  at 3.55 V, at least 0.25 nA).

## The sizing (architecture section 3, step 2)

`tclsh tool/towcap.tcl size` draws the rectifier's delivered current as a
line through the study's two held points (1.6 and 2.5 V), scaled to the
sized Cin. From it, per corner, it predicts:
- the zero-load VDC without the shunt;
- the surplus at 3.6 V;
- VDC at 30 uA (ripple peak) and at 34 uA (ripple trough) on CDC.

An ngspice DC sweep of the shunt at every corner then gives two voltages:
the VSG that sinks the surplus (the clamp) and the VSG at which the shunt
draws 15 nA (off). VPRO must lie between the 30 uA peak less the off VSG
and 3.6 V less 50 mV less the clamp VSG. The highest clamp VSG is at ss_cold
at every width (design review R6). Of 5, 10, 20 and 40 fingers, 20 is
chosen: 40 widens the worst window by only 5 mV and doubles the gate
capacitance.

| corner | zero-load VDC, no shunt, predicted (V) | rect bench's open copy, extracted (V) | surplus at 3.6 V (uA) | VDC30 peak (V) | VDC34 trough (V) | VPRO window, 20 fingers (V) |
|---|---|---|---|---|---|---|
| tt | 4.262 | 4.363 | 10.97 | 2.526 | 2.125 | 2.162 to 2.910 |
| ss_cold | 4.127 | 4.230 | 7.91 | 2.210 | 1.766 | 1.655 to 2.793 |
| ss_hot | 4.244 | 4.364 | 9.66 | 2.328 | 1.884 | 2.053 to 2.944 |
| ff_cold | 4.274 | 4.361 | 12.28 | 2.694 | 2.329 | 2.242 to 2.882 |
| ff_hot | 4.382 | 4.493 | 14.26 | 2.806 | 2.441 | 2.630 to 3.023 |
| sf | 4.289 | 4.391 | 11.46 | 2.560 | 2.160 | 2.221 to 2.934 |
| fs | 4.226 | 4.335 | 10.38 | 2.492 | 2.091 | 2.103 to 2.887 |

The predicted zero-load VDC without the shunt is checked against the rect
bench's open copy at every corner (own row rect_open_agreement, ±5%): it
reads −2.0 to −2.8%. This closes the front end's half of
unbuilt:checks:vdc_prediction. CDC, 74 units (100 pF at tt), meets the
ripple budget: the worst 34 uA trough is 1.766 V at ss_cold, predicted, and
1.751 V in the fe bench.

## The fe and bias benches on the extracted cells

`make` of 11:46; fe at zero load and with a 34 uA sink, bias at `.op`.

| corner | vdc_max from t = 0, 0 uA (V) | VDC moved in the last 10 us, 0 uA (mV) | shunt at 0 uA (uA) | VPRO at 0 uA (V) | vdc_min at 34 uA (V) | t_up at 0 / 34 uA (us) | tc_bias at VDC 1.6 / 3.6 V (nA) | shunt at 1.6 V (nA) | shunt at 2.81 V (nA) | shunt at 3.55 V (uA) | VPRO at 3.55 V (V) | a reference branch at 3.55 V (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.349 | -5.3 | 14.86 | 2.643 | 2.108 | 3.03 / 7.66 | 7.66 / 10.74 | 1.47 | 3.49 | 254.3 | 2.629 | 1.337 |
| ss_cold | 3.534 | -1.3 | 7.94 | 2.761 | 1.751 | 3.07 / 12.14 | 4.56 / 6.44 | 0.77 | 0.96 | 29.0 | 2.731 | 0.803 |
| ss_hot | 3.495 | -6.4 | 11.62 | 2.786 | 1.877 | 3.03 / 9.70 | 9.47 / 13.18 | 2.24 | 4.60 | 76.1 | 2.779 | 1.642 |
| ff_cold | 3.181 | -1.0 | 19.23 | 2.464 | 2.303 | 3.03 / 6.62 | 5.03 / 7.13 | 0.70 | 2.95 | 822.3 | 2.446 | 0.887 |
| ff_hot | 3.160 | -5.2 | 23.08 | 2.509 | 2.425 | 2.74 / 6.11 | 10.34 / 14.54 | 2.40 | 244.6 | 706.7 | 2.507 | 1.810 |
| sf | 3.262 | -5.2 | 17.17 | 2.557 | 2.142 | 3.01 / 7.61 | 7.50 / 10.53 | 1.39 | 6.27 | 473.1 | 2.549 | 1.311 |
| fs | 3.442 | -5.0 | 12.52 | 2.731 | 2.073 | 3.04 / 8.12 | 7.83 / 10.97 | 1.55 | 2.70 | 107.8 | 2.712 | 1.366 |

Over 40 fixed-seed mismatch samples at tt (same run): VDC's peak from
t = 0 3.171 to 3.510 V (fe_vdc_max_mc), VDC moving -7.8 to -0.3 mV in the
last 10 us; at VDC 3.55 V the shunt 68.3 to 551.8 uA (bias_clamp_mc), VPRO
2.484 to 2.785 V, a reference branch 0.70 to 2.12 nA (bias_ref_alive_mc);
tc_bias's current 3.9 to 12.1 nA at 1.6 V and 5.7 to 17.0 nA at 3.6 V
(bias_current_mc). tc_bias's current at tt over temperature
(bias_current_temp), at 1.6 / 3.6 V: 5.87 / 8.28 nA at -15 degC, 6.95 /
9.76 at 10, 7.99 / 11.19 at 35, 8.97 / 12.54 at 60.

- **Met on the extracted cells:** fe_vdc_max (3.534 V at most), fe_vdc_max_mc
  (3.510), fe_vdc_min (1.751 V at least), fe_t_up (12.14 us at most),
  bias_current (14.54 nA), bias_current_temp (12.54), bias_current_mc
  (17.01), bias_shunt_off (2.40 nA), bias_clamp (29.0 uA at least),
  bias_clamp_mc (68.3), bias_ref_alive (0.80 nA) and bias_ref_alive_mc
  (0.70); iq with tc_bias beside the LDO stays met (225.2 nA at most).
- **Not met:** bias_off_30, 244.6 nA at ff_hot (the six other corners 0.96
  to 6.3 nA), and its transient view fe_shunt_off, 22.5 nA at ff_hot with
  the 30 uA sink. Analysis under "The DC window" below.
- **The deck's length:** 150 us. At zero load VDC reaches its clamp from
  below (the stack's top Z rises on CZ); on the extracted cells every
  corner and sample moves 7.8 mV or less in the last 10 us at 150 us. A
  100 us deck on the schematic cells, CZ then at 8 um, still rose 38 mV in
  its last 10 us at ss_cold (probe run of 11:16), and with CZ at 12 um the
  schematic cells are slower still (the study below). A shorter deck would
  read vdc_max before VDC has reached it, so the deck is not shortened; this is a weakness of the
  design for the whole-block budget (R22), named in docs/review.md.

## Start-up study

![start-up](front-end.png)

`make fe-study` runs the fe bench's deck on the schematic cells at ss_cold,
tt and ff_hot, at 0 and 34 uA, and plots VDC, VPRO and the shunt's current
at zero load from t = 0 (docs/front_end_plot.py).

The rule (design review R21): a node of the VPRO path that lags may only
lag towards clamping; no start-up current may lift VPRO or the stack above
its settled value. Issue 8's tc_bias broke it: its reference's start-up ran
hundreds of nA into the stack, VPRO rode to 3.6 to 4.2 V and VDC peaked at
4.17 to 4.42 V.

`docs/probes/bias_study.sh` (run of 11:53 to 12:03, schematic cells, zero
load, two runs at a time on a machine busy with `make`; PSP counts the
schematic's MOS devices, 39 for B, as its merged extraction has; 83 for A,
whose extraction had 86 and whose count in the issue is 88) puts
the candidates side by side:

| candidate | PSP | corner | vdc_max from t = 0 (V) | VDC moved in the last 10 us (mV) | fe CPU (s) | shunt at 3.55 V, .op (uA) | VPRO at 3.55 V (V) | tc_bias at 1.6 / 3.6 V (nA) |
|---|---|---|---|---|---|---|---|---|
| A | 83 | ss_cold | 4.138 | -13.4 | 114 | 168.4 | 2.586 | 6.3 / 11.7 |
| A | 83 | tt | 4.264 | -22.5 | 106 | 700.4 | 2.430 | 4.8 / 7.7 |
| A | 83 | ff_hot | 4.390 | -31.7 | 66 | 1744.0 | 2.199 | 2.5 / 4.3 |
| B | 39 | ss_cold | 3.235 | 55.9 | 35 | 29.0 | 2.731 | 4.6 / 6.4 |
| B | 39 | tt | 3.268 | 16.5 | 35 | 254.4 | 2.629 | 7.7 / 10.7 |
| B | 39 | ff_hot | 3.074 | 6.6 | 34 | 706.9 | 2.507 | 10.3 / 14.6 |
| B_nocz | 39 | ss_cold | 3.609 | -0.1 | 35 | 29.0 | 2.731 | 4.6 / 6.4 |
| B_nocz | 39 | tt | 3.586 | -0.0 | 34 | 254.4 | 2.629 | 7.7 / 10.7 |
| B_nocz | 39 | ff_hot | 3.533 | -0.0 | 34 | 706.9 | 2.507 | 10.3 / 14.6 |
| B_mf03 | 39 | ss_cold | 3.670 | -0.0 | 35 | 25.5 | 2.738 | 4.6 / 6.4 |
| B_mf03 | 39 | tt | 3.720 | -0.0 | 34 | 210.4 | 2.657 | 7.7 / 10.7 |
| B_mf03 | 39 | ff_hot | 3.717 | -0.0 | 34 | 588.0 | 2.555 | 10.1 / 14.6 |

- **A** is issue 8's tc_bias. Its peak comes from the reference's start-up,
  which lifts the stack; at DC its VPRO is 0.4 V low at ff_hot.
- **B** is today's. Its reference also runs high for some 20 us after its
  start (a specific-current reference converges slowly from above: its
  loop gain stays near 1 there), but CZ slows Z's rise, so that Z, and
  with it VPRO, reaches its settled value from below (R21). MF at 1/10 um
  sinks the shunt's gate current while VDC rises. On the schematic cells
  VDC is still rising at 150 us (56 mV in the last 10 us at ss_cold): the
  schematic has no wiring, and without the extracted couplings the
  reference's start-up charges Z more slowly. Its peak at 150 us is
  therefore not its peak; the DC clamp (VPRO at 3.55 V and the shunt's
  29 uA at ss_cold) bounds where it ends. On the extracted cells, which
  signoff simulates, VDC moves 6.4 mV at most in the last 10 us.
- **B_nocz** is B without CZ: the stack follows the reference's excess and
  VDC overshoots.
- **B_mf03** is B_nocz with issue 8's follower (0.3/10 um), which cannot
  sink the shunt's gate current as VDC rises: VPRO rides up further.

Two findings on the way, from probe runs of this session on the schematic
and on the extracted cell (a Python harness under build/, not kept):
- The first layout of B overshot to 3.65 to 4.03 V on the extracted cell
  (`make` of 11:22), where the schematic gave 3.50 V at most. Taking the
  wiring capacitances out one kind at a time located it: between nodes, PG
  (the reference's mirror gate) took 26 fF from H and 16 fF from X, and
  that coupling held the reference at tens of nA for some 40 us. The
  generator now keeps PG and H on tracks of their own, a track's space from
  every other net (layout/tc_bias.tcl, quiet_nets), and CZ went from 8 to
  12 um: 3.16 to 3.53 V.
- A start-up clamp released by a ready signal (the issue's first candidate)
  was not needed once Z could only rise from below; it is not built.

## The DC window: why bias_off_30 is not met at ff_hot

With VDC held at 2.81 V the shunt must draw at most 15 nA, and at 3.55 V
at least 17 uA. A DC sweep of the shunt alone at each corner (probe run of
09:34, deck not kept) gives VSG at 15 nA and at 17 uA; VPRO must lie between 2.81 V
less the first and 3.55 V less the second:

| corner | VPRO window (V) |
|---|---|
| tt | 2.446 to 2.886 |
| ss_cold | 2.255 to 2.760 |
| ss_hot | 2.535 to 2.908 |
| ff_cold | 2.357 to 2.868 |
| ff_hot | 2.633 to 3.013 |
| sf | 2.471 to 2.913 |
| fs | 2.421 to 2.860 |

A VPRO fixed over the corners would have to lie in 2.633 to 2.760 V. The
replicas remove the shunt's own threshold, which leaves a window 0.37 to
0.51 V wide at each temperature; but VPRO is a sum of threshold voltages
(four stack elements, less two replicas, plus the follower), and from ss to
ff at one temperature it moves 0.27 V, against the windows' 0.38 V at
85 degC between ss_hot's top and ff_hot's bottom. The reference's current,
rising with temperature, holds VPRO's temperature slope at the windows'
(+1.7 mV/K); a current higher at ff than at ss would take up the process
part, and no lean reference here gives one. The best centring on the
schematic misses by 0.03 V (probe runs of 10:30 to 11:10); the design is
centred so that the clamp holds everywhere (bias_clamp, fe_vdc_max), and
the shunt draws 245 nA at ff_hot at 2.81 V. Attempts, all on the schematic
cells in probe runs of this session:
1. Issue 8's tc_bias: at DC VPRO 2.20 V at ff_hot, the shunt 51 uA at
   2.81 V.
2. A stack of three 8-device elements on an ideal current, the same at
   every corner, under one replica: ss_hot passes up to about 11.5 nA and
   ff_hot from about 12 nA, so no single current passes both.
3. Issue 8's beta-multiplier reference under stacks of 1 to 13 devices an
   element: 0.23 to 0.27 V short, the reference's current falling by half
   from -40 to 85 degC.
4. Today's specific-current reference, four elements and two replicas,
   over the sizes tried: 0.03 to 0.11 V short; adopted at 0.11.
Next: the VPRO trim (unbuilt:next:vpro_trim), which the architecture
leaves for the next release.

## Hand calculation of the clamp at tt against the fe bench

The shunt's VSG at 15 nA (off) and at the surplus (clamp) come from the
tool's sweep at tt: 0.364 V and 0.640 V at 10.97 uA. This is
n VT = (0.640 - 0.364)/ln(10.97 uA/15 nA) = 41.9 mV, so n = 1.62 at
27 degC, a plausible slope for a shunt near moderate inversion; a factor
of 2 in the current would move VSG by 29 mV.

The fe bench at tt (`make` of 11:46, extracted cells) gives VPRO = 2.643 V
and a shunt current of 14.86 uA at zero load. By hand:

VDC = VPRO + 0.640 + n VT ln(14.86/10.97) = 2.643 + 0.640 + 0.013 = 3.296 V

The bench's mean over its last 5 us (vdc_avg_v) is 3.299 V: 3 mV apart.

## The second simulation of the settled clamp

`tclsh tool/towcap.tcl fe-clamp` (tool/fe.tcl, tests/fe_clamp.test) runs
the bias bench with VDC stepped from 3.0 to 3.6 V at tt, finds where the
shunt's current reaches the sizing's rectifier line, and compares that VDC
with the fe bench's settled zero-load VDC (vdc_avg_v) on the same schematic
cells; it fails beyond 50 mV.

At tt (run of 12:10): the crossing at 3.2857 V, the fe bench at 3.2832 V,
2.5 mV apart. The fe deck runs for 300 us there, its windows moved with
it: at 150 us the schematic cells are still 46 mV short of the clamp (the
first run of the command, 12:05), where the extracted cells that signoff
simulates have settled. tests/fe_clamp.test runs it in `make test` and
holds its parts to cases: the crossing between the two points around it
and in either order, no crossing, one point, a garbled point, 49.9 mV
either way agreeing and 50.1 mV refused, a deck without its source or its
op line, an fe bench that does not run 150 us, a missing bias bench.

## The shunt fault (design review R18)

tests/shunt.test, shunt-r18-cut, sweeps the shunt at ss_cold at 20 fingers
and at 1 finger: with VPRO at the top of the sized window (2.793 V), the
cut raises the predicted ss_cold clamp above 3.6 V.

The [[fault]] shunt_width_cut (tests/faults/shunt_width_cut.patch) keeps a
quarter of the shunt's fingers after sizing, 5 of 20, in the tool's record,
so that build/sizes.tcl, the schematic and the layout follow; tc_bias is
left as it is. It fails spec:bias_clamp: in the `make` of 11:46 the faulted
run read 7.24 uA at ss_cold with VDC held at 3.55 V (at least 17; the
unfaulted design 29.0 uA), about a quarter, as the cut predicts. The DC row
catches it without a transient (design review R20).

## Run times

| run | cores | time |
|---|---|---|
| `make` (sizes to `signoff run`: spec 503 s with 55 fe transients of 150 us on the merged extracted cells, 156 bias `.op` runs, the rect, div, LDO and guard benches; faults 530 s, six of them), shared with the study and the run-cost probe | 8 | about 20 min (11:46 to 12:06) |
| docs/probes/bias_study.sh (12 fe transients and 36 `.op` runs, schematic cells) | 2 | 10 min (11:53 to 12:03) |
| `tclsh tool/towcap.tcl fe-clamp` (61 `.op` points and one fe transient of 300 us) | 1 | about 1.5 min |
| docs/probes/run_costs.sh on the fe and bias decks of the `make` above (211 runs, 2241 CPU-s) | 3 | 13 min (11:58 to 12:11) |
| `.ci/run` on a clean clone of 81526f3 with a copy of shared/ beside it and an empty HOME, held to two cores with `taskset -c 0,1` (make test 283 s; make 2250 s: spec 1783 s, faults 459 s) | 2 | 42 min 13 s (12:12:56 to 12:55:09) |
| the same on 21f8101 (the docs changed since), held to six cores with `taskset -c 2-7` while the two-core run went on (make test 288 s; make 1071 s: spec 642 s, faults 422 s) | 6 | 22 min 40 s |
