#!/usr/bin/env python3
"""The load step's figures from ngspice's wrdata of v(vreg): TIME VREG a line.

    python3 docs/probes/step_figures.py VREG.txt T_UP_S T_DOWN_S T_END_S

For each edge (up at T_UP_S, down at T_DOWN_S): VREG just before it, its
least and greatest value until the next edge, and its value at the next
edge (or T_END_S), taken as settled; swings counts the extrema of VREG about
that settled value that pass 10% of the largest, each of the other sign than
the last. A missing, short or garbled file is an error.
"""
import sys


def read(path):
    t, v = [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            f = line.split()
            if not f:
                continue
            if len(f) < 2:
                raise ValueError(f"{path}:{n}: '{line.strip()}' is not TIME VREG")
            try:
                t.append(float(f[0]))
                v.append(float(f[1]))
            except ValueError:
                raise ValueError(f"{path}:{n}: '{line.strip()}' is not TIME VREG") from None
    if len(t) < 3:
        raise ValueError(f"{path} holds {len(t)} points")
    return t, v


def index_at(t, x):
    return min(range(len(t)), key=lambda i: abs(t[i] - x))


def edge(t, v, t0, t1):
    """VREG before T0, its least and greatest in [T0, T1), its value at T1, and the swings."""
    if t[0] > t0 - 1e-6 or t[-1] < t1:
        raise ValueError(f"the run covers {t[0]:g} to {t[-1]:g} s, not {t0 - 1e-6:g} to {t1:g} s")
    i0, i1 = index_at(t, t0), index_at(t, t1)
    before = v[index_at(t, t0 - 1e-6)]
    settled = v[i1]
    seg = v[i0:i1]
    dev = [x - settled for x in seg]
    peak = max(abs(x) for x in dev)
    swings, last = 0, 0.0
    for k in range(1, len(dev) - 1):
        turn = (dev[k] - dev[k - 1]) * (dev[k + 1] - dev[k]) < 0
        if turn and abs(dev[k]) > 0.1 * peak and (last == 0.0 or (dev[k] > 0) != (last > 0)):
            swings += 1
            last = dev[k]
    return before, min(seg), max(seg), settled, swings


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    try:
        t_up, t_down, t_end = (float(x) for x in argv[2:5])
        t, v = read(argv[1])
        b, lo, hi, s, n = edge(t, v, t_up, t_down)
        b2, lo2, hi2, s2, n2 = edge(t, v, t_down, t_end)
    except (OSError, ValueError) as e:
        sys.exit(f"step_figures: {e}")
    print(f"undershoot_mv = {(b - lo) * 1e3:.2f}")
    print(f"undershoot_past_settled_mv = {(s - lo) * 1e3:.2f}")
    print(f"swings_up = {n}")
    print(f"vreg_heavy_v = {s:.4f}")
    print(f"overshoot_mv = {(hi2 - b2) * 1e3:.2f}")
    print(f"overshoot_past_settled_mv = {(hi2 - s2) * 1e3:.2f}")
    print(f"swings_down = {n2}")
    print(f"vreg_light_v = {s2:.4f}")


if __name__ == "__main__":
    main(sys.argv)
