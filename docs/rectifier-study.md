# The rectifier behind Cin: reverse blocking at every corner

The brief's rectifier has cross-coupled sg13_hv_nmos on the low side and
cross-coupled sg13_hv_pmos on the high side. Each high-side n-well is
driven by a body-bias pair: two small PMOS that select the higher of VDC
and the side's input node.

With a blocking device after the switches (variants c and d below) the
switches' drains are no longer VDC but the node H between them and the
blocking device. H is one device drop above VDC while the other side
conducts. So in c and d each switch's pair selects the higher of its input
node and H, the switch's own two terminals.

- With the brief's VDC, the off switch's p+ drain (at H) would sit about
  0.75 V above its well (at VDC) every half period.
  - In the model this is a parallel path round the blocking device.
  - In silicon it is a vertical PNP into the substrate.
- A read-through of the first study found it. Its runs (18:38 and 19:53)
  are replaced by the one below.
- The change moved variant c's current at 1.6 V by 1.2% or less, and its
  efficiency by 1.3 points or less, except at ff_hot: 3.5% more current and
  4.3 points more efficiency. The hot, fast junction carried the most.

Behind a series Cin this bridge conducts backwards (design review R1):

- After the peak the high-side PMOS is still on, because its gate is the
  other input, which is still low.
- The input node is held at VDC, so Cin's current reverses through the
  switch into VDC's source.
- The low-side NMOS on the other input stays on as well, and the latch
  never flips.

This study compares four variants, each with the same devices for the
parts they share (tool/rect.tcl, `subckt`):

- **a, the plain bridge**, as the brief draws it.
- **b, comparator-gated reverse blocking.** A series sg13_hv_pmos switch
  sits after each high-side PMOS. Its gate comes from a common-gate
  comparator of the side's input against VDC, through an inverter fed from
  VDC. This follows the active diodes of *A single-stage direct-conversion
  AC-DC converter for inductively powered application*, Section III. In
  the study, each of the four comparator branches sinks 0.25 uA, mirrored
  from an ideal 0.25 uA reference that stands for a bias cell not built
  here. The bias is reported as 1.25 uA: four branches and the reference.
- **c, a series blocking device.** One diode-connected sg13_hv_pmos, MD,
  sits after both high-side PMOS, whose drains meet at H. MD's n-well is
  driven by a body-bias pair of its own, so that the well stays at the
  higher of H and VDC.
- **d, the kit's Schottky in the same place.** Variant c's second choice of
  blocking device (schottky_nbl1, after the mains paper's D1/D2): 4 x 4
  units of the model's default 0.3 x 1 um, whose 1360 ohm of series
  resistance a unit make 85 ohm.
  - Its decks load the kit's diode corners (cornerDIO.lib) of the MOS
    process: dio_ss at ss, dio_ff at ff, dio_tt at tt, sf and fs.
  - It is a study variant only: signoff's layout checks take a Schottky
    only with a netlist of the project's own extraction (`signoff help
    drawn`).

Every variant uses the same devices: low-side switches of 4 fingers of
5/0.45 um, high-side switches of 8 fingers of 5/0.40 um, body-bias PMOS of
one 1/0.40 um finger, and MD (and b's series switches) of 8 fingers of
5/0.40 um.

- The switches' finger counts come from the tool's rule (`switch_fingers`):
  the two drops at pi/2 x 34 uA stay under 30 mV at the worst corner, which
  is ss_hot, with the on-resistances of the hv fit.
- Every variant also runs with the same Cin, five 30 x 30 um cap_cmim
  units: 6.77 pF at tt, 6.10 pF with the MIM 10% low, 7.45 pF 10% high.
- CDC is the same for all: 74 units, 100 pF at tt.

## Runs

All figures come from one run on 2026-12-20 on this machine:
`tclsh tool/towcap.tcl rect-study --jobs 6` (20:15 to 20:25). It wrote
tool/data/rect_study.tcl (committed; the sizing reads it) and
build/rect_study.csv. The plot came from
`build/venv/bin/python docs/rect_study_plot.py build/rect_study.csv docs/rectifier-study.png`;
`make rect-study` runs both steps with two jobs.

Each deck holds four copies of one variant, each from its own floating 5 V
peak, 1 MHz source:

- VDC held at 1.6 V (the LDO's lowest) by a voltage source;
- VDC held at 2.5 V;
- VDC on CDC with no load and no shunt;
- VDC on CDC with a 30 uA sink. The sink is 30 uA x tanh(VDC / 0.1 V): it
  needs voltage, as a load does. An ideal DC sink drives the uncharged CDC
  below ground at the start, and the stress figure then reads tens of
  volts.

The transients run for 100 us in 2 ns steps (5 ns at most). Currents,
voltages and powers are means over the last five periods, 95 to 100 us.
The largest hv drain-source voltage is taken over every hv device of every
copy, over the whole run from t = 0.

- **Settling.** The zero-load VDC moved by 7.3 mV or less between the
  window 85-90 us and the window 95-100 us in every run (the record's
  vdc_open_drift_mv).
- **Corners.** The corners are the 7 locked ones. ss pairs slow devices
  with the MIM 10% low and ff with it 10% high.
- **ngspice options.** Every deck adds a 1e12 ohm shunt at each node
  (rshunt, 5 pA at 5 V). The sources float, and while every switch is off
  their nodes hang on capacitors alone.
  - Even so, variant b stopped with "timestep too small" at some corners
    under each set of options. A run that stopped was run again with the
    next set (tool/rect.tcl, option_sets, five sets), and the record names
    the set that ran.
  - Variants a, c and d ran under the first set at every corner.
  - Variant b did not run through at tt or at ff_cold under any of the five
    sets. Those two corners are reported as failed runs, not dropped. Two
    earlier runs of b's decks, which the body-bias change does not touch
    (18:38 to 18:52 and 19:53 to 20:01), gave the same figures and the same
    two failures.
  - An exploratory deck of variant b at tt, written before the study (CDC
    73 units, rshunt alone), did run through: 81.2 uA at 1.6 V, 37.7 uA at
    2.5 V, zero-load VDC 3.10 V, efficiency 86.9%. It is not part of the
    record.
- **Not run:** mismatch, other Schottky sizes, and any comparator bias other
  than 0.25 uA a branch.

## Figures per corner

The efficiency is 30 uA x VDC (the sink's current at that VDC) over the
source's mean power, -(v(ACP) - v(ACM)) i(source). For variant a it is read
at the low VDC the plain bridge reaches, about 1.1 V, and says nothing about
its use.

### a: the plain bridge

| corner | Cin (pF) | at 1.6 V (uA) | at 2.5 V (uA) | zero-load VDC (V) | VDC at 30 uA (V) | source power at 30 uA (uW) | efficiency (%) | largest hv Vds (V) | bias (uA) | ngspice options |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.77 | -0.0 | -0.0 | 1.15 | 1.11 | 45.8 | 72.9 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_cold | 6.10 | -0.1 | -0.1 | 1.20 | 1.16 | 44.0 | 79.1 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_hot | 6.10 | -0.0 | -0.0 | 1.20 | 1.15 | 46.6 | 73.8 | 2.54 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_cold | 7.45 | -0.1 | -0.1 | 1.10 | 1.07 | 44.2 | 72.5 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_hot | 7.45 | -0.0 | -0.0 | 1.10 | 1.06 | 48.1 | 66.3 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |
| sf | 6.77 | -0.1 | -0.1 | 1.15 | 1.11 | 45.6 | 73.2 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |
| fs | 6.77 | -0.0 | 0.0 | 1.16 | 1.12 | 46.2 | 72.5 | 2.53 | 0.00 | rshunt=1e12 gmin=1e-15 |

### b: comparator-gated series switches

| corner | Cin (pF) | at 1.6 V (uA) | at 2.5 V (uA) | zero-load VDC (V) | VDC at 30 uA (V) | source power at 30 uA (uW) | efficiency (%) | largest hv Vds (V) | bias (uA) | ngspice options |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | run failed under all five option sets; the last stopped at 22.5 us, timestep too small at node acp_h16 | | | | | | | | | |
| ss_cold | 6.10 | 74.0 | 38.2 | 3.27 | 2.63 | 88.7 | 88.9 | 3.40 | 1.25 | rshunt=1e12 |
| ss_hot | 6.10 | 73.0 | 36.3 | 3.22 | 2.58 | 87.5 | 88.6 | 3.38 | 1.25 | rshunt=1e12 gmin=1e-15 |
| ff_cold | run failed under all five option sets; the last stopped at 40.0 us, timestep too small at node acp_h16 | | | | | | | | | |
| ff_hot | 7.45 | 87.6 | 36.4 | 2.98 | 2.54 | 90.1 | 84.6 | 3.13 | 1.25 | rshunt=1e12 gmin=1e-15 |
| sf | 6.77 | 80.9 | 36.4 | 3.05 | 2.55 | 88.1 | 87.0 | 3.19 | 1.25 | rshunt=1e12 |
| fs | 6.77 | 81.6 | 39.5 | 3.16 | 2.62 | 90.1 | 87.3 | 3.31 | 1.25 | rshunt=1e12 gmin=1e-15 method=gear |

### c: a series diode-connected hv PMOS

| corner | Cin (pF) | at 1.6 V (uA) | at 2.5 V (uA) | zero-load VDC (V) | VDC at 30 uA (V) | source power at 30 uA (uW) | efficiency (%) | largest hv Vds (V) | bias (uA) | ngspice options |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.77 | 73.5 | 48.7 | 4.46 | 3.13 | 119.2 | 78.7 | 4.89 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_cold | 6.10 | 63.2 | 40.7 | 4.33 | 2.88 | 115.0 | 75.1 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_hot | 6.10 | 66.1 | 43.6 | 4.47 | 3.00 | 116.0 | 77.6 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_cold | 7.45 | 81.1 | 53.8 | 4.45 | 3.24 | 121.7 | 79.9 | 4.90 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_hot | 7.45 | 84.6 | 57.2 | 4.58 | 3.36 | 122.6 | 82.1 | 4.90 | 0.00 | rshunt=1e12 gmin=1e-15 |
| sf | 6.77 | 74.5 | 49.6 | 4.49 | 3.16 | 119.1 | 79.7 | 4.89 | 0.00 | rshunt=1e12 gmin=1e-15 |
| fs | 6.77 | 72.6 | 47.7 | 4.43 | 3.09 | 119.3 | 77.8 | 4.89 | 0.00 | rshunt=1e12 gmin=1e-15 |

### d: a series Schottky (study only)

| corner | Cin (pF) | at 1.6 V (uA) | at 2.5 V (uA) | zero-load VDC (V) | VDC at 30 uA (V) | source power at 30 uA (uW) | efficiency (%) | largest hv Vds (V) | bias (uA) | ngspice options |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.77 | 85.2 | 60.2 | 4.64 | 3.54 | 116.3 | 91.4 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_cold | 6.10 | 74.6 | 52.2 | 4.60 | 3.34 | 111.9 | 89.5 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ss_hot | 6.10 | 78.0 | 55.5 | 4.61 | 3.46 | 113.5 | 91.4 | 4.83 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_cold | 7.45 | 91.7 | 64.3 | 4.62 | 3.59 | 118.6 | 90.7 | 4.90 | 0.00 | rshunt=1e12 gmin=1e-15 |
| ff_hot | 7.45 | 96.0 | 68.5 | 4.65 | 3.70 | 121.1 | 91.8 | 4.84 | 0.00 | rshunt=1e12 gmin=1e-15 |
| sf | 6.77 | 85.2 | 60.2 | 4.64 | 3.54 | 116.3 | 91.4 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |
| fs | 6.77 | 85.2 | 60.2 | 4.64 | 3.54 | 116.4 | 91.3 | 4.88 | 0.00 | rshunt=1e12 gmin=1e-15 |

![Delivered current at 1.6 V, zero-load VDC, efficiency at 30 uA and hv stress for the four variants at every corner](rectifier-study.png)

## What the figures say

- **R1 holds, more strongly than the review measured.** The plain bridge
  delivers nothing with VDC held at 1.6 or 2.5 V: -0.1 to 0.0 uA at every
  corner, against 83 to 101 uA from the ideal charge balance at 1.6 V.
  Left on CDC alone it stops at 1.10 to 1.20 V with no load at all.
  - The review's 20 to 28 uA at 2.5 V came from other switch sizes. With
    these strong switches the latch never flips.
- **Variant b blocks, but leaks around its switching points.**
  - It delivers 73.0 to 87.6 uA at 1.6 V, but only 36.3 to 39.5 uA at
    2.5 V.
  - With no load it stops at 2.98 to 3.27 V, below the 3.6 V clamp. With
    the 0.25 uA comparator branches the switch opens late after each
    peak, and Cin's current flows back until it does.
  - Its efficiency at 30 uA is the best, 84.6 to 88.9%. Its hv stress is
    3.13 to 3.40 V.
  - It needs 1.25 uA of bias, and a bias cell with its own start-up.
  - It did not run through at two corners.
- **Variant c blocks at every corner.**
  - It delivers 63.2 to 84.6 uA at 1.6 V and 40.7 to 57.2 uA at 2.5 V.
  - With no load and no shunt VDC climbs to 4.33 to 4.58 V, past the 3.6 V
    clamp at every corner.
  - Its efficiency at 30 uA is 75.1 to 82.1%. MD costs about one threshold
    plus overdrive: 0.75 V at tt by the hand calculation in tests/rect.test
    (rect-efficiency-hand).
  - It draws no bias current.
  - Its hv stress without a shunt is 4.88 to 4.90 V, past the kit's 3.3 V.
- **Variant d blocks at every corner, with less drop than c.**
  - It delivers 74.6 to 96.0 uA at 1.6 V and 52.2 to 68.5 uA at 2.5 V, 0.90
    to 0.95 of the ideal charge balance at 1.6 V.
  - With no load it climbs to 4.60 to 4.65 V.
  - Its efficiency at 30 uA is 89.5 to 91.8%.
  - Its hv stress is about that of c, 4.83 to 4.90 V. The Schottky's own
    reverse voltage is not in that figure: it is no hv MOS.
  - Its higher efficiency comes more from VDC sitting higher than from
    source power saved. At 30 uA the source gives 111.9 to 121.1 uW, 1.2
    to 2.7% less than c's 115.0 to 122.6 uW at each corner. The LDO burns
    the higher VDC down to 1.2 V, so 36 uW at VREG over those source powers
    is 29.7 to 32.2% for d against 29.4 to 31.3% for c, at this Cin.

## The choice: c

| criterion | a | b (5 corners ran) | c | d (study only) |
|---|---|---|---|---|
| delivered at 1.6 V, worst corner | -0.1 uA | 73.0 uA (ss_hot) | 63.2 uA (ss_cold) | 74.6 uA (ss_cold) |
| delivered at 2.5 V, worst corner | -0.1 uA | 36.3 uA (ss_hot) | 40.7 uA (ss_cold) | 52.2 uA (ss_cold) |
| zero-load VDC without shunt | 1.10 to 1.20 V | 2.98 to 3.27 V | 4.33 to 4.58 V | 4.60 to 4.65 V |
| efficiency at 30 uA, worst corner | (at 1.1 V) | 84.6% | 75.1% | 89.5% |
| source power at 30 uA, highest | 48.1 uW (at 1.1 V) | 90.1 uW | 122.6 uW | 121.1 uW |
| largest hv Vds without shunt | 2.54 V | 3.40 V | 4.90 V | 4.90 V |
| bias current | 0 | 1.25 uA and a bias cell | 0 | 0 |
| runs that failed | 0 of 7 | 2 of 7 | 0 of 7 | 0 of 7 |
| Cin units for 34 uA at ss_cold, ripple included (the sizing's rule) | none | not sized | 2.89, so 3 | 2.45, so 3 (the rule run on d's rows) |
| signoff's drc, lvs and pex as they stand | yes | yes | yes | no: a Schottky needs a netlist of the project's own extraction |

tc_rect takes variant c, for five reasons:

1. **It blocks by construction, not by timing.** Its delivered current is
   0.76 to 0.84 of the ideal charge balance at 1.6 V at every corner, and
   0.67 to 0.77 at 2.5 V. Variant b falls to 0.49 to 0.63 at 2.5 V.
2. **Its zero-load VDC exceeds 3.6 V at every corner, by 0.73 to 0.98 V.**
   So the shunt has work to do, and its planted fault, the shunt cut to a
   quarter, can fail the front end's VDC row (design review R15).
   - Variant b self-limits at 2.98 to 3.27 V only through its comparator's
     delay. That delay moves with the bias and with Cin.
   - Under variant b the shunt would be idle and its fault could not be
     caught: R15 again.
3. **It draws no bias current and needs no bias cell or start-up.** It
   starts from the AC source alone, which the block must do (second
   review, case 1).
4. **It ran at every corner.**
5. **Against d, it costs nothing that a binding row sees.**
   - Cin rounds to the same 3 units for either.
   - d's lower drop raises VDC more than it lowers the source power: 1.2
     to 2.7% less source power at 30 uA, under one point of the block's
     AC-to-VREG efficiency.
   - c keeps the cell inside what `signoff` checks today: kit MOS devices
     only, extracted by Magic and matched by netgen. d would need an
     extraction of the project's own for the Schottky before its layout
     could be signed off.
   - d stays the first change to try if the efficiency stretch row comes
     within one or two points.

What variant c costs is rectifier efficiency: 75.1 to 82.1% against b's
84.6 to 88.9% and d's 89.5 to 91.8% at 30 uA. The AC-to-VREG efficiency is
a stretch row of 35%. The LDO's own loss from VDC down to 1.2 V dominates
it, and that loss grows with the VDC a better rectifier reaches.

c's stress past 3.3 V belongs to the unclamped rectifier. The rect bench
also prints the largest gate-source or gate-drain voltage (hv_vg_max_v):
4.79 to 4.82 V on the extracted cells, the same as the drain-source
figure. The cross-coupled gates see the other input's full swing. With the shunt
holding VDC at 3.6 V or less, the largest Vds is about VDC plus the drops.
That is still above 3.3 V, so the stretch rows rect_stress and stress_hv
stay unmet (design review R8). The pending row unmet:stretch:stress_hv
carries this analysis.

## Sizing Cin from the study (`tclsh tool/towcap.tcl size`)

The tool sizes Cin from the charge balance with drops, times the
delivered/ideal ratio that the study measured at each corner
(tool/rect.tcl, `size`). The steps:

1. **The ratio.** At each corner, ratio = I(1.6 V) / (4 f Cin (Vp - 1.6 V -
   2 Vdrop)).
   - I(1.6 V) and Cin are the study's figures for variant c.
   - 2 Vdrop is the two switches' on-resistance from the hv fit, times the
     mean conduction current pi/2 x I.
   - The ratio is 0.77 (ss_cold) to 0.85 (ff_hot). It carries MD's drop and
     the conduction angle.
2. **The current Cin must deliver.** 34 uA at VDC 1.6 V, with the ripple
   included: VDC's mean is 1.6 V plus half of 34 uA / (2 f CDC), that is
   1.685 V at tt with CDC 100 pF. The current carries a margin of 1.05.
3. **Cin per corner.** Cin = 1.05 x 34 uA / (ratio x 4 f (Vp - VDC - 2
   Vdrop)). It is counted in 30 x 30 um units at that corner's MIM
   capacitance.
4. **The largest count, rounded up.** ss_cold, with the MIM 10% low, needs
   2.89 units. So tc_cin takes **3 units**:
   - 4.06 pF at tt and 3.66 pF at ss;
   - 2700 um2 of MIM; tc_cin's cell size comes from its generator.

The tool predicts the current with VDC held at 1.6 V at every corner. It
gives 38.06 uA at ss_cold and 44.33 uA at tt. The rect bench checks this
on the extracted cells at every corner, as a second simulation (its post
script `tclsh tool/towcap.tcl rect-pred --signoff` and the own row
rect_pred_agreement, within 5%). In `make` (its `signoff run`) at 20:30 on 2026-12-20 the
prediction was 0.18 to 0.82% above the bench: 44.33 against 44.17 uA at
tt, 38.06 against 37.75 uA at ss_cold.
