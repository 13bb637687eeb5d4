# tc_ea and tc_ldo: the LDO

The LDO of *A fully integrated mains AC-DC interface with capacitive
step-down*, Section IV (an error amplifier at about 100 nA, a PMOS pass
device, a feedback of six diode-connected subthreshold PMOS), rebuilt for
this block: VDC of 1.6 to 3.6 V in, VREG = 3 VREF = 1.2 V out, loads of
0 to 30 uA over seven decades (design review R7). tool/ldo.tcl holds the
design; `tclsh tool/towcap.tcl schematics` writes xschem/tc_ea.sch,
xschem/tc_ldo.sch, their symbols and the layout's records; layout/tc_ea.tcl
(on layout/flat_cell.tcl, shared with tc_bias) and layout/tc_ldo.tcl draw
them. Every figure below names the run that made it; runs of 2026-12-21 on
this machine.

## The circuit, and why

- **Error amplifier (tc_ea).** A PMOS pair, since the input common mode is
  VREF = 0.4 V: MP1A/MP1B on the reference, MP2A/MP2B on the tap, drawn
  A B B A in one well on their tail T (checks/centroid.py: spread 0.0000 um,
  `make centroid`). NMOS mirror MN1, MN2; tail MPT from the cell's own
  bias, a PMOS beta multiplier with a triode PMOS chain (MPB1, MPB2, MNB,
  MPR of 8, MPA, MNA) as in tc_bias, started by MS1 to MS3.
- **Gate drive in current.** X drives MX; MX's current, through the
  cascode ML, flows in the diode MD from VDC, and the pass device MPP
  (2 fingers of 10/0.5 um) mirrors MD at 23 : 1. The pass gate is thus a
  low-impedance node one VSG below VDC: its pole moves up with the load,
  and VDC's ripple reaches the pass current through its drain only (R11:
  the gate is referenced to VDC by MD itself; no capacitor is added at the
  gate, since every fF there would lower that pole, R16).
- **Adaptive bias (R16).** MA mirrors MD into the tail: the amplifier's
  current grows with the load, about 1.3 uA at 30 uA, and is MPT's alone
  at zero load. MAL, a short wide mirror of the bias in series with MA,
  caps it at about 1 uA at tt. Without MAL the adaptive loop has a second
  DC state (found by .op while the mirror was 1/4 um: MA feeding tens of
  uA into T, X high, the pass fully on, VREG at VDC) and, at VDC 1.6 V and
  30 uA, an open loop with right-half-plane poles (see "Stability").
- **Start-up hold and soft start (R2).** SG is charged from VDC by MPS, a
  unit of the bias, into CSG (10 x 10 um). Until the bias runs SG stays at
  VSS, ML is off and MD holds the pass gate at VDC; as SG rises, ML lets MX
  drive, and MSS, a follower from the VREF pin, lets the pair's reference
  input VREFS rise behind SG. At DC SG sits at VDC and VREFS equals VREF.
  This is shown at one point only, by a transient probe of the schematic
  (tt, VDC ramped to 3.6 V in 10 us): VREG rose to 1.175 V by 15 us and
  1.2016 V by 95 us, with no overshoot above 1.21 V. The reg bench on the
  whole block (next issue) is the check that counts.
- **tc_ldo.** tc_ea; MPP; tc_div with its speed-up capacitors C1 (VSENSE to
  TAP, 8 x 8 um) and C2 (TAP to VSS, 11.3 x 11.3 um), bottom plates on
  VSENSE and VSS (R12); CREG of cap_cmim only (R10), 90 units of 30 x 30 um;
  the bleed MBL (1.2/10 um), a mirror of the bias's NMOS gate on VREG.

Devices: tc_ea 30 MOS in the schematic (31 PSP instances extracted, MPA's
two fingers apart) and one MIM; tc_ldo adds 2 MOS, the divider's 6 and
92 MIM units (C1, C2, CREG).

## Figures

### VREG at DC (rows vreg_dc_low, vreg_dc_high)

The regdc bench on the extracted tc_ldo, six loads from 0 to 30 uA and VDC
1.6 and 3.6 V at each corner (`make`, 2026-12-21 05:01; the layout was
changed after that run only in its wiring: X's and TAP's tracks):

| corner | lowest VREG (V) | highest VREG (V) |
|---|---|---|
| tt | 1.1924 | 1.2084 |
| ss_cold | 1.1926 | 1.2064 |
| ss_hot | 1.1905 | 1.2111 |
| ff_cold | 1.1940 | 1.2059 |
| ff_hot | 1.1913 | 1.2094 |
| sf | 1.1922 | 1.2080 |
| fs | 1.1925 | 1.2087 |

The .ci/run of 05:20 on the final layout gave the same figures to 0.1 mV.
Both rows are met at every corner (limits 1.14 and 1.26 V). The bench
reads VREG at the end of a DC sweep of VDC from 0.3 V in 0.1 V steps: a
plain `.op` failed to converge on some corners and mismatch samples, and a
sweep from 0 V failed at ff_cold.

### Under mismatch (own rows vreg_dc_mc_low, vreg_dc_mc_high)

40 fixed-seed samples at tt, loads 0 and 30 uA, VDC 1.6 and 3.6 V, on the
extracted cell (.ci/run on a clean clone, 2026-12-21 05:20, the final
layout): 1.089 to 1.272 V, 21 of 160 values outside 1.14 to 1.26 V (the
run of 05:01, before the X, TAP and GATE routes changed, gave 1.109 to
1.288 V with 15 outside). Not met; the cause is the NMOS mirror, see
"Stability".

### Quiescent current (row iq)

The iq bench, tc_ldo at zero load with tc_bias beside it, on the extracted
cells (same run), nA:

| corner | iq at 1.6 V | of it tc_bias | iq at 3.6 V | of it tc_bias |
|---|---|---|---|---|
| tt | 120.5 | 4.8 | 168.7 | 7.7 |
| ss_cold | 64.0 | 6.3 | 230.5 | 11.7 |
| ss_hot | 106.6 | 3.5 | 137.6 | 5.6 |
| ff_cold | 134.6 | 6.0 | 211.9 | 10.4 |
| ff_hot | 114.6 | 2.5 | 136.4 | 4.3 |
| sf | 118.9 | 4.6 | 161.9 | 7.3 |
| fs | 121.0 | 5.0 | 176.8 | 8.0 |

Met at every corner (limit 250 nA). By branch at VDC 3.6 V on the
schematic (docs/probes/ldo_iq_branches.sp at each corner, 2026-12-21), nA:

| corner | bias reference | tail MPT | adaptive MA | gate drive MD | bleed MBL | divider | iq of tc_ldo |
|---|---|---|---|---|---|---|---|
| tt | 15.8 | 99.5 | 2.6 | 2.0 | 40.4 | 0.9 | 161.1 |
| ss_cold | 23.5 | 123.4 | 3.4 | 2.5 | 66.0 | 0.01 | 218.8 |
| ss_hot | 12.2 | 88.3 | 1.6 | 1.2 | 27.1 | 1.5 | 131.9 |
| ff_cold | 21.0 | 108.5 | 4.9 | 3.5 | 63.3 | 0.4 | 201.6 |
| ff_hot | 9.9 | 72.2 | 3.2 | 2.4 | 23.5 | 20.8 | 132.2 |
| sf | 15.0 | 94.6 | 2.7 | 2.0 | 38.2 | 2.0 | 154.6 |
| fs | 16.5 | 105.0 | 2.5 | 1.9 | 42.6 | 0.4 | 168.8 |

Against the budget at ff_hot (architecture section 3, step 4): amplifier
with its bias 87.7 nA (at most 160), divider 20.8 (25), bleed 23.5 (30),
tc_bias 4.3 (20). The branches add up to the bench's iq within 0.3 nA at
every corner (the pass carries the bleed and the divider). At tt the
amplifier with its bias draws 120 nA at 3.6 V and about 75 nA at 1.6 V,
against the sizing target of 100 nA: the reference's current rises with
VDC (its two stacked diodes lack headroom at 1.6 V, as in tc_bias).

### Loop gain (row pm, stretch row gbw)

The loop bench on the extracted tc_ldo at tt (`signoff sim loop`,
2026-12-21 05:17), deg and kHz:

| load | PM at 1.6 V | UGF at 1.6 V | PM at 3.6 V | UGF at 3.6 V |
|---|---|---|---|---|
| 0 | 73.6 | 17.3 | 72.9 | 21.4 |
| 10 nA | 72.6 | 22.1 | 72.2 | 26.2 |
| 100 nA | 67.9 | 60.7 | 68.6 | 65.9 |
| 1 uA | 66.7 | 334 | 64.9 | 349 |
| 10 uA | 61.0 | 2677 | 65.6 | 2236 |
| 30 uA | 36.8 | 5271 | 51.3 | 4933 |

The row misses at 30 uA with VDC 1.6 V at tt. Over every corner (`signoff
sim signoff/towcap.toml regdc iq loop --samples 0`, 2026-12-21 07:36, on
the merged extracted cells) the 84 points give 14.2 to 77.2 deg, 10 of them
under 45: at VDC 1.6 V ss_cold 14.2 deg at 30 uA and 17.6 at 10 uA, ss_hot
26.9 and 33.8, sf 30.2, tt 36.8, fs 37.2 and ff_hot 39.0 at 30 uA, and at
3.6 V ss_hot 37.0 and ff_hot 44.96 at 30 uA. Until issue 14 the bench's
operating point did not converge by Newton at sf with VDC 1.6 V, and
ngspice's transient fallback ended at VREG 1.52 V, so those runs gave no
value; with `noopiter` in the deck every operating point is found by gmin
stepping and equals the regdc bench's VREG within 0.07 mV (docs/review.md,
issue 14). The
amplifier's GBW into the pass gate (stretch row gbw, 30 uA) is 50.7 MHz at
tt and 38.9 to 79.2 MHz over the 14 points of every corner (the same run). Two earlier layouts read far worse on the same bench: -2 to -11 deg
with the gate's track beside TAP's (36 fF between them, a positive loop
from the gate back to the amplifier's input that the probe cannot break),
and 39 to 56 deg at light load and -13 to 9 deg at 10 and 30 uA once TAP
had its own track while the gate still carried 98.5 fF of wiring (47.1 fF
now, 42 of it inside tc_ea).

The Bode plot: `make ldo-bode` draws docs/ldo-bode.png (schematic, tt,
3.6 V, 0 and 30 uA) with docs/ldo_bode_plot.py.

### Areas

tc_ea 4161 um2 (159.9 x 26.0 um), tc_ldo 96 288 um2 (280.8 x 342.9 um) with tc_ea, tc_div,
MPP, MBL, C1, C2 and CREG's 90 units of 30 x 30 um (drc, lvs and pex by
`signoff run --only drc,lvs,pex`, 2026-12-21). CREG alone is about 88 000
um2: with CDC's 66 600 um2 the whole block cannot meet its 150 000 um2 as
MIM only; the area row waits for tc_top, and CREG's hv MOS capacitors under
the MIM (R24) with them.


## Stability: what limits the phase margin

A hand model (tool/poles.tcl, printed by `tclsh tool/towcap.tcl size`)
takes each device's operating point from ngspice at every corner, VDC and
load and places three poles: the output pole g_out/CREG (dominant), the
amplifier's output X at (gds(MP2) + gds(MN2)) / C_X, and the pass gate at
gm(MD) / C_gate. With the output pole dominant the unity-gain frequency is
A1 gm(MX) gm(MPP) / (3 gm(MD) CREG), about A1 I_pass / (3 n Vt CREG) in
weak inversion, while the X pole moves with the tail current only: their
ratio goes as A1^2 (I_pass / I_tail) C_X / CREG. Three things follow, each
seen in the loop bench on the schematic at tt, ss_cold and ff_hot while the
design was chosen:

1. **A1 and C_X.** A mirror of 4/2 um (A1 higher, C_X larger) gave 10 to
   30 deg at loads of 0 to 100 nA; 2/0.5 um gives 72 to 78 deg there.
2. **CREG.** With the mirror at 2/0.5 um, 24 units of CREG put the
   crossover at 6 to 16 MHz at 30 uA, in the parasitics; 48 units left
   ss_cold and tt at VDC 1.6 V and 10 to 30 uA below 45 deg (down to -22);
   74 units left one point, ss_cold at 1.6 V and 30 uA, at 41 deg; with 90
   units the least was 47 deg there, of the points that ran in that sweep
   (a few of its runs failed to start and were not run again; the sweep
   was an uncommitted design probe on the schematic).
3. **The adaptive loop.** MA's current enters the tail, a common-mode
   input; the mirror cancels it at X only below its own pole
   gm(MN1) / C_D1. Above it the loop through X, MX, MD and MA is positive,
   and the open loop shows right-half-plane poles: |T| falls at 40 dB a
   decade while its phase rises by up to 170 deg. The loop bench prints
   pm_deg = -90 where the phase rises by more than 10 deg from the crossover
   to ten times it, because a Bode margin read there would pass an unstable
   loop (a probe transient at tt, VDC 3.6 V, a 20 uA step, rang between
   1.08 and 1.38 V with the bench reading 160 deg before this rule). A
   longer mirror (1/2 or 1/4 um, for matching) lowers that pole and brings
   the right-half-plane poles back at 1 to 30 uA; MAL keeps the adaptive
   current small enough at VDC 1.6 V.

The same conflict sets the mismatch: the mirror at 2/0.5 um dominates the
offset (VREG's standard deviation about 30 mV over 16 fixed seeds at tt, VDC
3.6 V, zero load, schematic), where 1/4 um gives 11 mV and 4/2 um 12 mV but
each brings back the right-half-plane poles above. Moving the adaptive
current out of the tail's common mode (a separate adaptive stage, or the
tail current filtered below the mirror pole) would free the mirror to be
long; that is the next attempt, and the rows it would meet are on the
pending list.
