#!/usr/bin/env python3
"""The LDO loop-and-offset study (docs/ldo.md, "Study"): candidates side by side on the schematic cells.

Candidates (each a change of issue 9's tc_ldo, commit 77e5101, as its loop
deck netlists it; `final` is today's schematic, build/spice/tc_ldo.spice):
  baseline   issue 9's tc_ea and tc_ldo, mirror 2/0.5 um, CREG 90 MIM units
  long       the mirror at 2/4 um for matching, CREG 40 MIM units over 288
             hv MOS fingers of 10/10 um (about 170 pF): the crossover at
             30 uA brought down by CREG alone
  filtered   long, with the adaptive current low-passed: MAC copies MD at
             1/58 into MAN and CF (1.35 pF), MAT and MAP scale it up again
             into MA; MAL caps it at 12/0.5 um; MD at 0.435 um
  xdiode     filtered, with MXL (0.3/4 um), a diode on X, and MX at 1/1 um
  cascode    xdiode, with MXC (gate on T) under ML, so that MX's drain no
             longer follows VDC
  final      today's tc_ea and tc_ldo (tool/ldo.tcl), from `make netlists`

Per candidate: the worst phase margin of the loop bench over loads 0, 10 nA,
100 nA, 1, 10 and 30 uA and VDC 1.6 and 3.6 V at ss_cold, ss_hot, tt and
ff_hot; VREG's standard deviation over 16 fixed seeds at tt (regdc, VDC 3.6 V,
zero load); iq of tc_ldo at ss_cold and VDC 3.6 V; the PSP instances once
identical parallel fingers merge. Each candidate is a cells file
(tc_ldo, tc_ea, tc_div subcircuits) under build/ldo_study/cand/.

    python3 docs/probes/ldo_study.py CAND [CAND ...] [--jobs N] [--full]
    python3 docs/probes/ldo_study.py all --jobs 2

--full adds the loop at the other three corners and the regdc bench at every
corner, load and VDC (VREG's range). The loop and regdc decks are the
benches' own (benches/tb_loop.spice, tb_regdc.spice, their user code).

Run from the project root; writes build/ldo_study/CAND/ and prints a
markdown table. One thread per ngspice run.
"""
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
CORNERS = {
    "tt": ("tt", "typ", "typ", "tt", 27),
    "ss_cold": ("ss", "wcs", "bcs", "ss", -40),
    "ss_hot": ("ss", "wcs", "bcs", "ss", 85),
    "ff_cold": ("ff", "bcs", "wcs", "ff", -40),
    "ff_hot": ("ff", "bcs", "wcs", "ff", 85),
    "sf": ("sf", "typ", "typ", "tt", 27),
    "fs": ("fs", "typ", "typ", "tt", 27),
}
LOADS = ["0", "10n", "100n", "1u", "10u", "30u"]
VDCS = ["1.6", "3.6"]
PM_CORNERS = ["ss_cold", "ss_hot", "tt", "ff_hot"]
SEEDS = list(range(1, 17))
# Wiring that the schematic lacks, fF, from the merged extraction of
# 77e5101's tc_ldo (tc_ea's nets), with the pass gate at the 20 fF that a
# GATE port beside MD allows: added to every candidate alike.
WIRING = {"GATE": 20, "X": 10, "D1": 10, "T": 48, "TAP": 60}


def header(corner, seed=None):
    mos, res, cap, dio, temp = CORNERS[corner]
    mm = "_mismatch" if seed is not None else ""
    lines = [f"* {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{mos}{mm}",
             f".lib {MODELS}/cornerMOShv.lib mos_{mos}{mm}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


IQ = """.option gmin=1e-15 itl1=500 noopiter
.nodeset v(vreg)=1.2
.control
set num_threads=1
op
let iq_na = -i(vdd) * 1e9
echo "iq_na = $&iq_na"
.endc
"""


def bench_block(bench):
    """The deck text of benches/tb_BENCH.spice between xschem's user-code marks."""
    path = f"benches/tb_{bench}.spice"
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^\*\*\*\* begin user architecture code\n(.*?)^\*\*\*\* end user architecture code",
                  text, re.S | re.M)
    if not m:
        raise SystemExit(f"ldo_study: {path} holds no user code block")
    return m.group(1)


def deck(corner, seed, cells_line, bench, vdc, load):
    """One run: the corner, the cells, tc_ldo with VSENSE as the bench ties it, the bench's own lines."""
    vsense = "vsense" if bench == "loop" else "vreg"
    body = IQ if bench == "iq" else bench_block(bench)
    return (header(corner, seed) + cells_line + f".param vdcf={vdc} iload={load}\n"
            f"xdut vdc vref vreg {vsense} 0 tc_ldo\n"
            + ("vdd vdc 0 {vdcf}\nvref vref 0 0.4\n" if bench == "iq" else "") + body + ".end\n")


BASE_COMMIT = "77e5101"
CANDIDATES = ["baseline", "long", "filtered", "xdiode", "cascode", "final"]


def baseline_cells():
    """tc_ldo, tc_ea and tc_div as the baseline commit's loop deck netlists them."""
    text = subprocess.run(["git", "show", f"{BASE_COMMIT}:benches/tb_loop.spice"],
                          capture_output=True, text=True, check=True).stdout
    i = text.find(".subckt tc_ldo ")
    if i < 0:
        raise SystemExit(f"ldo_study: {BASE_COMMIT}'s tb_loop.spice holds no tc_ldo")
    return text[i:].replace("\n.end\n", "\n")


def change(text, pattern, repl):
    """One change of a device line; a pattern that matches nothing is an error."""
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n != 1:
        raise SystemExit(f"ldo_study: pattern {pattern!r} matched {n} lines, not one")
    return new


def candidate(name):
    if name == "final":
        with open("build/spice/tc_ldo.spice") as fh:
            return fh.read()
    s = baseline_cells()
    if name == "baseline":
        return s
    s = change(s, r"^(XMN1 D1 D1 VSS VSS sg13_hv_nmos) w=2u l=0.5u", r"\1 w=2u l=4u")
    s = change(s, r"^(XMN2 X D1 VSS VSS sg13_hv_nmos) w=2u l=0.5u", r"\1 w=2u l=4u")
    s = change(s, r"^XCREG VREG VSS cap_cmim w=30u l=30u m=90",
               "XCREG VREG VSS cap_cmim w=30u l=30u m=40\nXCREGM VSS VREG VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=288")
    if name == "long":
        return s
    s = change(s, r"^XMA T GATE TA VDC sg13_hv_pmos w=0.87u l=0.5u", "XMA T PA TA VDC sg13_hv_pmos w=0.87u l=0.5u")
    s = change(s, r"^(XMAL TA PG VDC VDC sg13_hv_pmos) w=3u", r"\1 w=12u")
    s = change(s, r"^(XMD GATE GATE VDC VDC sg13_hv_pmos) w=0.87u", r"\1 w=0.435u")
    s = change(s, r"^(XMSS .*)$", "\\1\n"
               "XMAC NA GATE VDC VDC sg13_hv_pmos w=0.3u l=10u ng=1 m=1\n"
               "XMAN NA NA VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1\n"
               "XCF NA VSS cap_cmim w=30u l=30u m=1\n"
               "XMAT PA NA VSS VSS sg13_hv_nmos w=0.3u l=1.7u ng=1 m=1\n"
               "XMAP PA PA VDC VDC sg13_hv_pmos w=0.3u l=1.7u ng=1 m=1")
    if name == "filtered":
        return s
    s = change(s, r"^XMX XD X VSS VSS sg13_hv_nmos w=1u l=0.5u", "XMX XD X VSS VSS sg13_hv_nmos w=1u l=1u")
    s = change(s, r"^(XMSS .*)$", "\\1\nXMXL X X VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1")
    if name == "xdiode":
        return s
    s = change(s, r"^XMX XD X VSS VSS", "XMX XC X VSS VSS")
    s = change(s, r"^(XMSS .*)$", "\\1\nXMXC XD T XC VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1")
    if name == "cascode":
        return s
    raise SystemExit(f"ldo_study: no candidate '{name}'; they are {', '.join(CANDIDATES)}")


def psp_instances(cells):
    """MOS instances once identical parallel fingers merge (tool/merge.tcl's rule)."""
    seen = set()
    for line in cells.splitlines():
        m = re.match(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", line)
        if not m:
            continue
        d, g, s, b, model, params = m.groups()
        d, s = sorted((d, s))
        sub = current_subckt(cells, line)
        seen.add((sub, d, g, s, b, model, params))
    # Flattened: each subcircuit is used once in tc_ldo.
    return len(seen)


def current_subckt(cells, line):
    name = None
    for l in cells.splitlines():
        m = re.match(r"^\.subckt\s+(\S+)", l, re.I)
        if m:
            name = m.group(1)
        if l == line:
            return name
    return name


def run(path):
    out = path[:-3] + ".out"
    with open(out, "w") as fh:
        subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                       stdout=fh, stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
    figs = {}
    with open(out) as fh:
        for l in fh:
            m = re.match(r"^(\w+) = (\S+)$", l.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return path, figs


def pick_worst(points, cand):
    """The least pm_deg over POINTS ((corner, vdc, load), figures); points that printed none are listed apart."""
    worst, failed = None, []
    for (c, v, ld), f in points:
        if "pm_deg" not in f:
            failed.append(f"{c} {v} V {ld}")
            continue
        if worst is None or f["pm_deg"] < worst[0]:
            worst = (f["pm_deg"], c, v, ld, f.get("ugf_khz", float("nan")))
    if worst is None:
        raise SystemExit(f"ldo_study: {cand}: no loop run printed pm_deg")
    return worst, failed


def seed_values(runs, cand):
    """VREG of every seed's run; a run that printed none is an error."""
    out = []
    for n, f in enumerate(runs, 1):
        if "vreg" not in f:
            raise SystemExit(f"ldo_study: {cand} seed {n} printed no vreg")
        out.append(f["vreg"])
    if len(out) < 2:
        raise SystemExit(f"ldo_study: {cand}: {len(out)} seeds give no spread")
    return out


def study(cand, jobs, full=False):
    cells = candidate(cand)
    d = os.path.join("build/ldo_study", cand)
    os.makedirs(d, exist_ok=True)
    subprocess.run(["cp", SPICEINIT, d])
    wired = []
    sub = None
    for l in cells.splitlines():
        m = re.match(r"^\.subckt\s+(\S+)", l, re.I)
        if m:
            sub = m.group(1)
        if sub == "tc_ea" and re.match(r"^\.ends", l, re.I):
            for net, ff in WIRING.items():
                wired.append(f"Cwire_{net} {net} VSS {ff}f")
        wired.append(l)
    with open(os.path.join(d, "cells.spice"), "w") as fh:
        fh.write("\n".join(wired) + "\n")
    pm_corners = list(CORNERS) if full else PM_CORNERS
    plan = [(f"loop_{c}_{v}_{ld}", c, None, "loop", v, ld) for c in pm_corners for v in VDCS for ld in LOADS]
    if full:
        plan += [(f"regdc_{c}_{v}_{ld}", c, None, "regdc", v, ld) for c in CORNERS for v in VDCS for ld in LOADS]
    plan += [(f"mc_{n}", "tt", n, "regdc", "3.6", "0") for n in SEEDS]
    plan += [("iq_ss_cold", "ss_cold", None, "iq", "3.6", "0")]
    decks = []
    for name, c, seed, bench, v, ld in plan:
        p = os.path.join(d, name + ".sp")
        with open(p, "w") as fh:
            fh.write(deck(c, seed, ".include cells.spice\n", bench, v, ld))
        decks.append(p)
    with ThreadPoolExecutor(jobs) as ex:
        res = dict(ex.map(run, decks))
    worst, failed = pick_worst([((c, v, ld), res[os.path.join(d, f"loop_{c}_{v}_{ld}.sp")])
                                for c in pm_corners for v in VDCS for ld in LOADS], cand)
    vregs = seed_values([res[os.path.join(d, f"mc_{n}.sp")] for n in SEEDS], cand)
    iq = res[os.path.join(d, "iq_ss_cold.sp")].get("iq_na")
    if iq is None:
        raise SystemExit(f"ldo_study: {cand}: the iq run printed no iq_na")
    pm30 = {c: res[os.path.join(d, f"loop_{c}_1.6_30u.sp")].get("pm_deg", float("nan")) for c in PM_CORNERS}
    dc = None
    if full:
        vr = [res[os.path.join(d, f"regdc_{c}_{v}_{ld}.sp")].get("vreg", float("nan"))
              for c in CORNERS for v in VDCS for ld in LOADS]
        ok = [x for x in vr if x == x]
        if not ok:
            raise SystemExit(f"ldo_study: {cand}: no regdc run printed vreg")
        dc = (min(ok), max(ok), len(vr) - len(ok))
    return dict(cand=cand, worst=worst, dc=dc, failed=failed, sigma=statistics.stdev(vregs) * 1e3,
                mean=statistics.mean(vregs), lo=min(vregs), hi=max(vregs), iq=iq,
                psp=psp_instances(cells), pm30=pm30, res=res, d=d)


def main():
    args = sys.argv[1:]
    jobs = 2
    full = "--full" in args
    if full:
        args.remove("--full")
    if "--jobs" in args:
        i = args.index("--jobs")
        jobs = int(args[i + 1])
        del args[i:i + 2]
    if not args:
        raise SystemExit(__doc__)
    if args == ["all"]:
        args = CANDIDATES
    print("| candidate | worst pm (deg) | at | UGF there (kHz) | pm at 30 uA, 1.6 V: ss_cold / ss_hot / tt / ff_hot | sigma VREG, 16 seeds (mV) | VREG range (V) | iq ss_cold 3.6 V (nA) | PSP |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cand in args:
        r = study(cand, jobs, full)
        pm, c, v, ld, ugf = r["worst"]
        p30 = " / ".join(f"{r['pm30'][c]:.1f}" for c in PM_CORNERS)
        print(f"| {cand} | {pm:.1f} | {c}, {v} V, {ld} | {ugf:.0f} | {p30} | {r['sigma']:.1f} | "
              f"{r['lo']:.3f} to {r['hi']:.3f} | {r['iq']:.1f} | {r['psp']} |", flush=True)
        if r["failed"]:
            print(f"|  | loop runs that printed no pm_deg (a failed operating point or no crossover): {', '.join(r['failed'])} |", flush=True)
        if r["dc"]:
            print(f"|  | regdc every corner, load, VDC: {r['dc'][0]:.4f} to {r['dc'][1]:.4f} V, {r['dc'][2]} runs with no value |", flush=True)


if __name__ == "__main__":
    main()
