# tc_ea and tc_ldo: the LDO

The LDO of *A fully integrated mains AC-DC interface with capacitive
step-down*, Section IV (an error amplifier at about 100 nA, a PMOS pass
device, a feedback of six diode-connected subthreshold PMOS), rebuilt for
this block: VDC of 1.6 to 3.6 V in, VREG = 3 VREF = 1.2 V out, loads of
0 to 30 uA over seven decades (design review R7). tool/ldo.tcl holds the
design; `tclsh tool/towcap.tcl schematics` writes xschem/tc_ea.sch,
xschem/tc_ldo.sch, their symbols and the layout's records; layout/tc_ea.tcl
(on layout/flat_cell.tcl) and layout/tc_ldo.tcl draw them, and
tool/creg.tcl and layout/tc_creg.tcl the output capacitor. Issue 9 built
the first version; issue 20 rebuilt the amplifier so that the loop, the
offset and the start-up are met together. Every figure names its run; the
runs are of 2026-12-21 on this machine, and "make" is the full `make` of
19:11 to 19:20 on the merged extracted cells.

## The circuit

| part | devices | what it does |
|---|---|---|
| bias | MPB1, MPB2, MNB, MPR (8 in series), MPA, MNA; start-up MS1 to MS3 | a PMOS beta multiplier with a triode chain, as in tc_bias; NB leaves the cell for the bleed |
| input pair | MP1A, MP2A, MP2B, MP1B (4/1 um each), tail MPT | PMOS, since the input common mode is VREF = 0.4 V; drawn A B B A in one well on T |
| mirror | MN1, MN2 (2/4 um) | long for matching: its offset is the largest term (Matching, below) |
| X's conductance | MXL (0.3/4 um), a diode on X | sets the amplifier's gain where the load is heavy, so that X's pole follows the crossover |
| gate drive | MX (1/1 um), cascode MXC (gate on T), diode MD (0.6/0.5 um) | X drives MX, whose current flows in MD from VDC; the pass device mirrors MD at 33 : 1, so the pass gate is a low-impedance node referenced to VDC (R11) |
| adaptive tail | MAC, MAN, CF (15 x 15 um MIM), MAT, MAP, MA; limit MAL | MAC copies MD at about 1/40 into the diode MAN, whose node carries CF; MAT and MAP scale it up and MA adds it to the tail, about 1.46 times MD's current; above the filter's corner the tail holds still |
| reset and soft start | MRN, CRST, MRT, MRX; MPS, CSG (20 x 20 um), MSS, CVR (15 x 15 um) | until SG rises, RST, lifted with VDC by CRST, holds X and TAP at VSS; then MSS lets VREFS follow SG |
| tc_ldo | MPP (2 x 10/0.5 um), MBL (1.2/10 um), C1 (11.3 x 11.3 um), C2 (15.6 x 15.6 um), tc_div, tc_creg | the pass device, the bleed, the speed-up capacitors (1 : 2 with the tap's own capacitance), the divider and CREG |

**Why the mirror is long.** VREG = 3 (VREF + Vos), so VREG's spread is
three times the amplifier's offset. The first LDO's mirror at 2/0.5 um gave
VREG a standard deviation of 30 mV; 2/4 um gives 11 mV (Matching).

**Why X needs a diode.** With the output pole dominant (the benches load
VREG with a current sink, so the output is an integrator), X's pole must
sit above the crossover. The crossover goes with A1, the pair's gain into X,
and X's pole with 1/A1, so their ratio goes as A1 squared. A long mirror has
little output conductance: A1 rose from about 38 (issue 9, tt, 30 uA) to
130 to 160 (light load) and put X's pole under the crossover (the study,
`filtered`). MXL draws a current that follows
MX's, a diode's conductance of I/nVT, so A1 falls to about 15 to 30 where
the load is heavy and X's pole follows the crossover. Its current has to be
supplied by the pair, a systematic offset of MXL's current over the pair's
gm: at 30 uA and VDC 1.6 V VREG sits 15 to 40 mV below 1.2 V.

**Why the adaptive tail is filtered.** The tail grows with the pass current
so that X's pole grows with the load (R16). That current is a common-mode
input of the pair, which the mirror cancels only below its own pole; above
it the loop through X, MX, MD and MA is positive. A long mirror's pole is
low, and without the filter the open loop showed right-half-plane poles at 1
to 30 uA (the study, `long`). A resistor in the gate of MA would load GATE
at light load or fail to converge at DC (with a subthreshold PMOS as the
resistor the DC sweeps lost their operating point), so the filter is in the current domain:
MAC's copy, 1/40 of MD's current, charges CF through the diode MAN, whose gm
sets the corner. The corner therefore follows the load as the mirror's pole
does; the pole table puts it at 0.004 to 0.007 of the mirror's pole at
30 uA at every corner (a tenth or less is the rule, R29).

**Why MXC.** With MX's drain near the pass gate, MX's DIBL moved X by tens
of mV between VDC 1.6 and 3.6 V, and MXL's current with it: at 3.6 V X sat
lower, MXL drew less, and A1 at ss_cold and 100 nA was 135 at 3.6 V
against 33 at 1.6 V (an uncommitted probe of the `xdiode` design; the
study's `xdiode` against `cascode` shows the margin it cost). MXC holds MX's drain at T
less a VGS at every VDC.

**Why the reset.** See Start-up.

## The study

docs/probes/ldo_study.py runs each candidate on the schematic cells with the
same estimate of the wiring that a layout adds (pass gate 20 fF, X 10, D1 10,
T 48, TAP 60, from issue 9's extraction), at ss_cold, ss_hot, tt and ff_hot:
the loop bench over the six loads and VDC 1.6 and 3.6 V, the regdc bench over
16 fixed seeds at tt (VDC 3.6 V, no load), iq at ss_cold and 3.6 V, and the
PSP instances once identical parallel fingers merge. Each candidate is one
change of issue 9's cells (commit 77e5101; the script's docstring names the
changes). The loop and regdc decks are the benches' own. Run
`python3 docs/probes/ldo_study.py all --jobs 4`, 19:44 to 19:45:

| candidate | worst pm (deg) | at | PM at 30 uA, 1.6 V: ss_cold / ss_hot / tt / ff_hot | sigma VREG, 16 seeds (mV) | iq, ss_cold, 3.6 V (nA) | PSP |
|---|---|---|---|---|---|---|
| baseline: issue 9's, mirror 2/0.5 um, CREG 90 MIM units | 26.3 | ss_cold, 1.6 V, 30 uA | 26.3 / 43.6 / 57.3 / 51.2 | 30.5 | 218.8 | 36 |
| long: mirror 2/4 um, CREG of MIM over MOS (about 170 pF) | -90 (right-half-plane poles) | ss_cold, 1.6 V, 1 uA | -90 at all four | 10.8 | 218.7 | 37 |
| filtered: long, adaptive tail low-passed (MAC to MA) | -14.7 | ss_cold, 3.6 V, 30 uA | -12.8 / -9.7 / -10.2 / -7.6 | 11.0 | 217.7 | 41 |
| xdiode: filtered, with MXL on X | 38.6 | ss_cold, 3.6 V, 100 nA | 65.8 / 72.8 / 70.8 / 75.1 | 10.2 | 217.7 | 42 |
| cascode: xdiode, with MXC | 43.3 | ss_hot, 3.6 V, 0 | 67.2 / 74.2 / 72.2 / 76.4 | 9.5 | 217.7 | 43 |
| final: today's tc_ldo (cascode, reset, C1 and C2 twice as large, CVR, MD at 0.6 um, CF at 15 um) | 42.9 | ss_cold, 3.6 V, 0 | 72.3 / 74.6 / 74.6 / 76.3 | 11.6 | 218.0 | 45 |

The filtered candidate had two loop runs with no operating point (ss_hot,
1.6 V, 1 and 10 uA). The study's wiring is heavier than the layout's (the
pass gate carries 11.1 fF, not 20): on the merged extraction the final
design's least margin is 51.4 deg (Loop gain, below).

Along the way, uncommitted probe runs on the same harness tried and dropped:
the mirror at 16/0.5, 8/1, 1/8 and 0.3/10 um without MXL (a resonance near
700 kHz at ss_cold, 1.6 V, 1 to 10 uA; by hand, the mirror's gate
capacitance, to which MN2's overlap to X adds A1 times itself); a filter by a PMOS resistor in MA's gate
(gate on VDC: no DC operating point; gate on VSS: the filter's capacitor
loads GATE at light load, 18 deg at zero load); an ideal 100 Mohm and 16 fF
filter with the long mirror (about -5 deg at 30 uA: X's pole, not the
filter, was the limit); no adaptive tail at all with MXL (the pair cannot supply MXL's
current at 30 uA: no operating point at 1.6 V); MX degenerated by a triode
NMOS (DC sweeps fail).

**The cost in the whole block's budget.** tc_ldo as merged is 45 PSP
instances (tc_ea 36, MPP, MBL, tc_div's 6, tc_creg's one MOS), against the 36
of issue 9 that the whole block's budget (R36) allows. The 9 more are MXL,
MXC, the filter's MAC, MAN, MAT and MAP, the reset's MRN, MRT and MRX and
CREG's MOS capacitor, less ML and MRV, which the reset made unneeded. At the
merged fe bench's 0.6 to 0.8 CPU-s an instance per 150 us, the whole-block
run grows by 5 to 7 CPU-s. A leaner bias would pay for it: the beta
multiplier and its start-up are 16 instances, and a chain of 4 or 5
instead of 8 does not hold its current over VDC (an uncommitted probe of
the bias alone: at tt the current at 3.6 V is 3.4 and 2.2 times that at
1.6 V, against 1.4 times with 8). Not found here; the
budget is exceeded by 9 instances.

## Matching (rows vreg_dc_mc_low, vreg_dc_mc_high)

`tclsh tool/towcap.tcl size` predicts sigma(VREG) from the kit's Pelgrom
coefficients (tool/mismatch.tcl; A_VT read from the kit's mismatch
libraries: 7 mV um for sg13_hv_nmos, 4.5 for sg13_hv_pmos, 2.2 for
sg13_lv_pmos) with each side's gm from an ngspice operating point of the
schematic at tt: the pair sqrt(2) A_VT,p / sqrt(WL of a side), the mirror
the same with A_VT,n times gm(MN)/gm(MP side), in quadrature, times 3, and
the divider's tap spread (tool/size.tcl) in quadrature. Against the 40
fixed-seed runs at tt (`make`, merged; and `signoff sim regdc -D merged=`,
19:22 to 19:26, on Magic's own netlist):

| VDC, load | gm(MN)/gm(MP) | pair (mV) | mirror (mV) | divider at VREG (mV) | predicted sigma(VREG) (mV) | merged, 40 seeds (mV) | Magic's netlist, 40 seeds (mV) | VREG over 40 seeds, merged (V) |
|---|---|---|---|---|---|---|---|---|
| 1.6 V, 0 | 0.922 | 2.25 | 3.23 | 2.88 | 12.15 | 11.32 | 11.47 | 1.1796 to 1.2329 |
| 1.6 V, 30 uA | 0.533 | 2.25 | 1.86 | 2.88 | 9.23 | 10.09 | 10.81 | 1.1587 to 1.2059 |
| 3.6 V, 0 | 0.869 | 2.25 | 3.04 | 2.88 | 11.71 | 10.91 | 11.14 | 1.1805 to 1.2325 |
| 3.6 V, 30 uA | 0.525 | 2.25 | 1.84 | 2.88 | 9.18 | 9.62 | 10.04 | 1.1655 to 1.2113 |

The study's 16 seeds on the schematic with its wiring estimate (VDC 3.6 V,
no load; The study) gave 11.6 mV against the predicted 11.71. The
prediction is within 10% of the 40-seed runs, which is about the
uncertainty of a standard deviation from 40 samples; at 30 uA it omits
MXL's and MX's own thresholds (about 0.6 and 0.7 mV at the input at 1.6 V
by hand). The merged netlist draws one sample per merged instance (the pair's
halves merge into one instance with m = 2, scaled as the kit scales m); its
spread is within 7% of Magic's unmerged netlist at every point. Both rows
are met: 160 values from 1.1587 to 1.2329 V (`make`).

## Loop gain (row pm, stretch row gbw)

The loop bench on the merged extracted tc_ldo (`make`), the least margin at
each corner over the six loads and both VDC, and the crossover at 30 uA:

| corner | least PM (deg) | at | PM at 30 uA, 1.6 / 3.6 V (deg) | UGF at 30 uA, 1.6 / 3.6 V (kHz) |
|---|---|---|---|---|
| tt | 63.9 | 3.6 V, no load | 74.8 / 72.9 | 1142 / 1450 |
| ss_cold | 51.4 | 3.6 V, no load | 71.9 / 65.4 | 1682 / 2500 |
| ss_hot | 58.9 | 3.6 V, no load | 75.3 / 74.2 | 820 / 1045 |
| ff_cold | 63.9 | 3.6 V, no load | 72.5 / 69.2 | 1797 / 2285 |
| ff_hot | 69.6 | 3.6 V, no load | 77.2 / 76.4 | 760 / 947 |
| sf | 64.0 | 3.6 V, no load | 75.3 / 73.6 | 1106 / 1401 |
| fs | 62.5 | 3.6 V, no load | 74.4 / 72.2 | 1162 / 1485 |

84 values from 51.4 to 84.8 deg; gbw (stretch) 35.8 to 77.2 MHz. The least
margin is at light load: there A1 is at its highest (MXL draws almost
nothing), and the pass gate's pole, gm(MD)/C_gate, moves down with the load
as the crossover does. The bench now takes the margin in (-180, 180]: ngspice
unwraps the phase from 1 Hz and at ff_hot, 10 uA, 1.6 V it printed 439.5
deg for 79.5.

docs/ldo-bode.png (`make ldo-bode`: merged, ss_cold, VDC 3.6 V, loads 0,
10 nA and 30 uA) shows the loop at the worst point.

**Second simulations at the worst point** (ss_cold, 3.6 V, no load):

- the loop broken by 1 GH and 1 kF (docs/probes/ldo_pm_lc.sh, merged):
  51.32 deg at 72.7 kHz, against Tian's probe's 51.35 deg at 72.7 kHz;
  on the schematic 58.37 deg at 85.0 kHz against 58.40 deg at 85.0 kHz
  (`signoff sim loop --schematic`, 19:50);
- the pole table (tool/poles.tcl, printed by `size`, schematic): its worst
  point is the same one, 49.8 deg with the crossover at 109 kHz, X's pole
  at 254 kHz and the gate's at 359 kHz, against the loop bench's 58.4 deg at
  85.0 kHz on the schematic. The table holds the tap at VSENSE/3; at these
  frequencies the pair's drain overlap, multiplied by A1 of about 150, loads
  the tap and the ratio reads 0.23 at 30 kHz (the L/C probe), so the bench's
  loop gain is lower and its crossover earlier.

**Load step** (docs/probes/ldo_step.sh, figures by docs/probes/step_figures.py,
tests/probes.test): tc_ldo alone, VDC held at 3.6 V, the sink stepped 1 to
30 uA in 100 ns at 100 us and back at 200 us, 19:58:

| corner, view | dip from 1 uA's VREG (mV) | dip past 30 uA's settled VREG (mV) | swings after the step | rise from 30 uA's VREG (mV) | rise past 1 uA's settled VREG (mV) | swings after the release |
|---|---|---|---|---|---|---|
| ss_cold, schematic | 70.1 | 50.4 | 1 | 20.2 | 0.07 | 0 |
| ss_cold, merged | 75.5 | 55.6 | 1 | 20.3 | 0.06 | 1 |
| tt, schematic | 131.4 | 119.9 | 1 | 25.1 | 12.8 | 0 |
| tt, merged | 140.6 | 129.0 | 1 | 25.3 | 12.8 | 0 |

A swing is an extremum about the settled value that passes 10% of the
largest: one means the first excursion and no ring back. At the worst
margin's point VREG dips and recovers with no ringing, and after the
release it only moves to its light-load value (the 20 mV is the load
regulation); at tt it passes that value by 12.8 mV. The dip is deeper at
tt: the tail grows only after the filter's corner, so for the first microseconds the amplifier runs on its
light-load current. The whole block's step bench (stretch rows undershoot
and overshoot, 60 mV) comes with tc_top.

## Start-up (rows ldo_t_start, ldo_t_start_mc)

At ss_cold the divider carries about 6 pA and needs milliseconds to correct
the tap; until then the tap is set by the charge on C1, C2 and the tap's own
capacitance (R39). The first LDO let the rising tail couple charge into the
tap and into the pair's reference input VREFS: the start bench on issue 9's
cells overshot to 1.61 to 2.29 V at zero load at every corner, and in the
whole block VREG stalled at 0.79 V at ss_cold with 30 uA.

The reset makes the capacitive divider come out of start-up charge-exact
when the block starts fully discharged. From a power-up with every node at
0 V until the soft start begins, RST (lifted with VDC by CRST)
holds TAP at VSS through MRT and X at VSS through MRX, so the pass device
stays off and VREG, VSENSE and TAP are all at 0 V. When the bias has charged
SG past MRN's threshold, RST falls, and VREFS rises behind SG through MSS;
CVR keeps VREFS from riding up with the tail through the pair's gates. From
then on TAP follows VREG by the capacitive ratio C1 / (C1 + C2 + the tap's
own capacitance), which is made 1/3 on the merged extraction: C2 is 2 C1 less
the 18 fF that the extraction adds to the tap (TAP over VSENSE read 0.3264
at 3 MHz before, from the L/C probe). C1 and C2 are twice issue 9's, so a
femtofarad of error moves VREG half as much. ML, issue 9's start-up hold on
the gate, and a switch on VREFS were dropped: MRX holds the pass off, and
with CVR VREFS carries no charge worth resetting.

Two residuals remain. The n-well of the divider unit whose bulk is TAP adds
to the tap's capacitance on silicon but not in Magic's extraction: each
10 fF of it lowers the ratio by 10/574.5 and holds VREG 1.7% high at
ss_cold until the divider corrects it, milliseconds later; R12's estimate of
45 fF would be 7.8%, outside the window for that time. The well's
capacitance is not known here (the kit's models give none for an n-well on
the substrate that this flow extracts), so this stays open on silicon. And
at ss_cold the settled tap holds VREG 10 mV low (below).

The start bench (benches/tb_start.sch): tc_ldo alone from all nodes at 0 V, VDC 0 to 2.6 V in 10 us and on to 3.5 V at
100 us at zero load, or to 1.85 V and held with 30 uA, a bench VREF that
switches on at VDC 1.8 V; 120 us at a 10 ns step (a 20 ns step moved the
zero-load end by 44 mV on issue 9's cells). t_settle_us is the last entry
into 1.14 to 1.26 V; a run that is outside at the end reads 120 and fails.
On the merged extraction (`make`):

| corner | t_settle, no load (us) | VREG at 120 us, no load (V) | t_settle, 30 uA (us) | VREG at 120 us, 30 uA (V) |
|---|---|---|---|---|
| tt | 16.8 | 1.2005 | 46.5 | 1.1715 |
| ss_cold | 17.3 | 1.1897 | 68.0 | 1.1534 |
| ss_hot | 15.6 | 1.2015 | 43.7 | 1.1617 |
| ff_cold | 18.1 | 1.1977 | 46.3 | 1.1766 |
| ff_hot | 15.7 | 1.2004 | 29.6 | 1.1624 |
| sf | 16.4 | 1.2007 | 44.9 | 1.1733 |
| fs | 17.0 | 1.1991 | 50.3 | 1.1643 |

No run overshoots: VREG's peak is at most 1.2047 V. Over 40 fixed seeds at
tt, zero load, t_settle is 15.9 to 18.0 us and VREG at 120 us 1.1812 to
1.2323 V. At 30 uA VREG approaches its settled value from below, a slow
last 20 mV as the tail adapts.

Start-up is specified from a fully discharged block, with the source then
held, and the start bench, the fe bench and the whole-block probe below all
start with every node at 0 V. A restart after the source has been
interrupted, before the block has discharged, is not covered, and it fails
(a review measurement; no bench here runs it). With VDC left partly charged
(seen at ss_cold with 30 uA), tc_ea's bias returns weak, and VREG stays near
0 V for far longer than a cold start takes. At zero load, when VDC collapses
while CREG still holds charge, the reset grounds TAP but not VREG, so VREG
rises above 1.26 V (above 1.5 V after a collapse to 0 V) until the divider
corrects the tap.

**The whole-block probe** (docs/probes/block_startup.sh: the merged cells of
today wired as the block with CDC of 74 MIM units, the 5 V, 1 MHz source,
the same bench VREF; 200 us), the review's ss_cold case fixed:

| corner | load | VREG's last entry into +-5% (us) | VREG at 200 us (V) | VDC's peak (V) | TAP at 5 us (V) | TAP at 200 us (V) | CPU-s |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 13.7 | 1.191 | 3.533 | 0.000 | 0.400 | 88 |
| ss_cold | 30 uA | 34.1 | 1.168 | 2.736 | 0.000 | 0.395 | 89 |
| tt | 0 | 12.1 | 1.201 | 3.349 | 0.000 | 0.400 | 72 |
| tt | 30 uA | 14.6 | 1.176 | 2.678 | 0.000 | 0.392 | 74 |

The review's probe on issue 9's cells read 0.79 V at ss_cold with 30 uA.

## CREG (tc_creg)

CREG is its own cell: 36 units, each a cap_cmim of 30 x 30 um over nine hv
NMOS capacitor fingers of 8.99 x 9.31 um (gate on VREG; drain, source and
body on VSS), in a 6 x 6 array inside a p+ ring; 186.5 x 185.1 um, 34,515
um2. Magic extracts 324 fingers, which tool/merge.tcl merges into one
instance (with drain, source and body on one net the merge ignores the
junction areas that Magic puts on one finger, R24), and the 36 MIM units
into another.

The MOS capacitor against VREG (docs/probes/moscap_cv.sp, one finger, one
ngspice run a corner), fF:

| VREG (V) | 0 | 0.4 | 0.8 | 1.0 | 1.2 | 1.3 |
|---|---|---|---|---|---|---|
| tt | 117.4 | 107.9 | 327.4 | 345.4 | 353.7 | 356.4 |
| ss_cold | 113.4 | 99.5 | 309.7 | 334.6 | 343.4 | 346.1 |

At 1.2 V a finger holds 353.7 fF at tt against 389.2 fF of oxide
(eps_ox W L / tox, tox 7.4256 nm from the model): 0.909 of it; at ss_cold
343.4 against 374.2 fF (tox 7.7226 nm), 0.918. Per unit at 1.2 V: MIM
1350 fF and MOS 3183 fF at tt (1215 and 3091 at ss_cold); the cell 163.2 pF
at tt and 155.0 pF at ss_cold by the table, and 166.6 and 158.5 pF in an AC
run of the merged netlist, which also holds 4.2 pF of wiring. Below about
0.6 V the MOS part is a third of its value: by the table the cell holds the
charge of 123 pF at tt from 0 to 1.2 V, which is what the soft start moves.

## DC figures (rows vreg_dc_low, vreg_dc_high, iq)

On the merged extraction (`make`; regdc and iq at `.op`, found by gmin
stepping from a nodeset of VREG at 1.2 V, since a DC sweep of VDC lost its
operating point at ss_cold, 30 uA; where both converge they agree within
0.03 mV):

| corner | lowest VREG (V) | highest VREG (V) | iq at 1.6 V (nA) | iq at 3.6 V (nA) |
|---|---|---|---|---|
| tt | 1.1734 | 1.2007 | 122.2 | 170.7 |
| ss_cold | 1.1828 | 1.2007 | 61.7 | 224.5 |
| ss_hot | 1.1601 | 1.2012 | 111.8 | 144.3 |
| ff_cold | 1.1856 | 1.2005 | 132.0 | 207.1 |
| ff_hot | 1.1603 | 1.2000 | 120.2 | 144.3 |
| sf | 1.1720 | 1.2006 | 120.4 | 163.8 |
| fs | 1.1745 | 1.2009 | 122.7 | 178.8 |

The lowest VREG is always at 30 uA and VDC 1.6 V, where the pass device
nears its triode edge, MD carries more than its share and MXL's current,
which follows MD's, is largest. iq includes tc_bias's current beside the
LDO.

By branch at VDC 3.6 V and zero load on the schematic
(docs/probes/ldo_iq_branches.sp at each corner, 19:40), nA:

| corner | bias reference | tail MPT | adaptive path (MAC, MAP, MA) | gate drive MD | bleed MBL | divider | iq of tc_ldo |
|---|---|---|---|---|---|---|---|
| tt | 15.8 | 99.5 | 1.9 | 1.6 | 40.4 | 0.8 | 159.9 |
| ss_cold | 23.5 | 123.4 | 3.3 | 1.8 | 66.0 | 0.0 | 218.0 |
| ss_hot | 12.1 | 88.3 | 1.2 | 0.9 | 27.1 | 1.5 | 131.1 |
| ff_cold | 21.0 | 108.5 | 3.8 | 3.1 | 63.3 | 0.4 | 200.0 |
| ff_hot | 9.9 | 72.2 | 2.1 | 2.0 | 23.5 | 20.0 | 130.0 |
| sf | 15.0 | 94.6 | 1.8 | 1.7 | 38.2 | 1.9 | 153.3 |
| fs | 16.5 | 104.9 | 2.0 | 1.5 | 42.6 | 0.4 | 167.9 |

Against the budget at ff_hot (architecture section 3, step 4): amplifier with
its bias 86.2 nA (at most 160), divider 20.0 (25), bleed 23.5 (30). The
pass device carries the bleed and the divider.

## Areas and wiring

| cell | size (um) | area (um2) |
|---|---|---|
| tc_ea | 114.38 x 30.47 | 3,485 |
| tc_div | 46.98 x 12.96 | 609 |
| tc_creg | 186.49 x 185.08 | 34,515 |
| tc_ldo | 192.42 x 225.60 | 43,410 (at most 45,000) |

tc_ldo places tc_creg under a channel of Metal3 tracks, and over it tc_div
with C1 and C2 drawn over it, MPP, tc_ea and MBL. tc_ea's GATE port leaves
its west edge beside MD (layout/flat_cell.tcl's port_beside) and MPP stands
right there. Wiring in the merged extraction (fF): GATE 11.1 (issue 9's
layout on this design 39.4; 7.0 of it to VDC, 4.7 of that inside tc_ea,
more than the few fF aimed at, with the margin met at 51.4 deg), X 9.4 (28.0), TAP 50.6 (103.3, of which 27.5
inside tc_div), T 31.2, D1 14.2, NA 28.5.

## Run cost

CPU-s of each bench's runs, re-run one at a time four in parallel on a
loaded machine (docs/probes/run_costs.sh on the decks of `make`):

| bench | runs | CPU-s a run | CPU-s |
|---|---|---|---|
| regdc (`.op`) | 84 + 160 samples | 0.37 to 1.05 | 168.0 |
| iq (`.op`) | 14 | 0.82 to 1.56 | 16.7 |
| loop (AC) | 84 | 0.45 to 1.96 | 89.5 |
| start (120 us) | 14 + 40 samples | 8.95 to 14.88 | 644.1 |

## Issue 9's attempts

Issue 9's LDO had the mirror at 2/0.5 um and the adaptive current fed
straight into the tail. Recorded then, on the same benches: the mirror at
4/2 um (10 to 30 deg at 0 to 100 nA), CREG of 24, 48, 74 and 90 MIM units
(6 to 16 MHz crossover at 24 units; -22 deg at 48; 41 deg at 74), the pass
device at 4 fingers, the adaptive current uncapped (a second DC state with
VREG at VDC, found by .op with the mirror at 1/4 um) and capped by MAL, and
three routings of X, TAP and GATE (the gate's track beside TAP's gave -2 to
-11 deg). Its best was 14.2 to 77.2 deg over the 84 points and a VREG
standard deviation of 30 mV.
