"""Bode plot of the LDO's loop gain (docs/ldo.md), by the loop bench's method.

Runs ngspice on tc_ldo as the Makefile writes it, the schematic
(build/spice/tc_ldo.spice, which holds its sub-cells) or the merged
extraction (build/merged/tc_ldo.spice), at one corner with VDC held, with
Tian's probe between VREG and VSENSE as benches/tb_loop.sch has it, for the
loads named on the command line, and draws |T| and its phase into one PNG.
A run that fails or prints no data stops the script with an error; nothing
is drawn from a partial run.

    python docs/ldo_bode_plot.py RUNDIR OUT.png CORNER VDC schematic|merged [LOAD ...]   (loads in A)
"""
import os
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
VIEWS = {"schematic": "build/spice/tc_ldo.spice", "merged": "build/merged/tc_ldo.spice"}
CORNERS = {
    "tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "bcs", "wcs", -40),
    "ss_hot": ("ss", "bcs", "wcs", 85), "ff_cold": ("ff", "wcs", "bcs", -40),
    "ff_hot": ("ff", "wcs", "bcs", 85), "sf": ("sf", "typ", "typ", 27), "fs": ("fs", "typ", "typ", 27),
}

DECK = """* loop gain of tc_ldo by Tian's probe (docs/ldo_bode_plot.py)
.lib cornerMOSlv.lib mos_{mos}
.lib cornerMOShv.lib mos_{mos}
.lib cornerCAP.lib cap_{cap}
.lib cornerRES.lib res_{res}
.temp {temp}
.include {netlist}
xdut vdc vref vreg vsense 0 tc_ldo
vdd vdc 0 {vdc}
vref vref 0 0.4
iload vreg 0 {iload}
vi vreg vsense dc 0 ac 1
ii 0 vreg dc 0 ac 0
.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
ac dec 20 1 1g
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 1g
let v1 = ac1.v(vreg)
let i1 = ac1.i(vi)
let v2 = ac2.v(vreg)
let i2 = ac2.i(vi)
let tloop = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata {data} mag(tloop) 180/pi*cph(tloop)
.endc
.end
"""


def run(rundir, iload, corner, vdc, netlist):
    if not os.path.isfile(netlist):
        sys.exit(f"ldo_bode_plot: {netlist} is missing: run make netlists (or make merged) first")
    mos, cap, res, temp = CORNERS[corner]
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), os.path.join(rundir, ".spiceinit"))
    tag = f"{iload:g}".replace("-", "m")
    data = os.path.abspath(os.path.join(rundir, f"bode_{tag}.txt"))
    if os.path.exists(data):
        os.remove(data)
    deck = os.path.join(rundir, f"bode_{tag}.sp")
    with open(deck, "w") as fh:
        fh.write(DECK.format(mos=mos, cap=cap, res=res, temp=temp, netlist=os.path.abspath(netlist),
                             vdc=vdc, iload=iload, data=data))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=rundir, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(data):
        sys.exit(f"ldo_bode_plot: ngspice failed on {deck} (exit {p.returncode})")
    f, mag, ph = [], [], []
    with open(data) as fh:
        for line in fh:
            cols = line.split()
            if len(cols) < 4:
                sys.exit(f"ldo_bode_plot: {data} has a short line: {line!r}")
            f.append(float(cols[0]))
            mag.append(float(cols[1]))
            ph.append(float(cols[3]))
    if not f:
        sys.exit(f"ldo_bode_plot: {data} holds no points")
    return f, mag, ph


def main(argv):
    if len(argv) < 6 or argv[3] not in CORNERS or argv[5] not in VIEWS:
        sys.exit(__doc__)
    rundir, out, corner, vdc, view = argv[1], argv[2], argv[3], float(argv[4]), argv[5]
    loads = [float(x) for x in argv[6:]] or [0.0, 30e-6]
    fig, (ax_m, ax_p) = plt.subplots(2, 1, sharex=True, figsize=(8, 7))
    for iload in loads:
        f, mag, ph = run(rundir, iload, corner, vdc, VIEWS[view])
        label = f"{iload * 1e6:g} uA"
        ax_m.loglog(f, mag, label=label)
        ax_p.semilogx(f, ph, label=label)
    ax_m.axhline(1.0, color="grey", lw=0.8)
    ax_m.set_ylabel("|T|")
    ax_p.axhline(-135.0, color="grey", lw=0.8, ls="--")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_m.set_title(f"tc_ldo loop gain, {corner}, VDC {vdc:g} V, {view} (Tian's probe)")
    ax_m.legend()
    ax_m.grid(True, which="both", lw=0.3)
    ax_p.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
