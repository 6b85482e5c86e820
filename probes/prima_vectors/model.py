#!/usr/bin/env python3
"""prima's driver loop as OpenSTA 3.1.0 runs it on one pi net, redone in numpy to test the
1e-6 S that prima adds from the driver node to ground.

Usage: model.py LIB [PARTS [no_bootstrap]]: the nine grid points of ongrid.py with and without the
shunt, on the vectors as written or with every interval cut into PARTS pieces (linear in time), and
with or without the first step that sets the starting ceff
"""
import sys

import numpy as np

import vectors

VDD = 1.8
R_PI = 1.0
C_FAR = 1e-19
# prima's time step is 0.02 of the port's drive resistance times the load; the resistance is the
# one that the "time step" debug line of sta gives (0.0650 ps at 0.88011 fF)
R_DRIVE = 3692.0
SLEWS = (0.650743, 1.075371, 1.5)
LOADS = (0.0005, 0.00088011, 0.00126022)


def voltage_tables(vector_set, load_axis, slew):
    """Per load of the slew row: (time s, swing V, current A), swing by trapezoid, last forced to VDD."""
    tables = []
    for load in load_axis:
        v = next(x for x in vector_set if x["slew"] == slew and x["load"] == load)
        time, current = v["time"] * 1e-9, np.abs(v["current"]) * 1e-3
        swing = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time)))) / (load * 1e-12)
        swing[-1] = VDD
        tables.append((time, swing, current))
    return tables


def lookup(tables, load_axis, cap, column, swing):
    """Current (column 2) or time (column 0) at a swing, linear between the two loads around cap."""
    k = min(max(np.searchsorted(load_axis, cap * 1e12) - 1, 0), len(load_axis) - 2)
    share = (cap * 1e12 - load_axis[k]) / (load_axis[k + 1] - load_axis[k])
    values = []
    for time, volts, current in tables[k:k + 2]:
        y = (time, volts, current)[column]
        if column == 2 and swing < volts[0]:
            values.append(0.0)
        else:
            values.append(float(np.interp(swing, volts, y)))
    return (1 - share) * values[0] + share * values[1]


def simulate(lib_text, slew, load, step, shunt, c_far=C_FAR, bootstrap=True):
    vector_set = vectors.vectors(lib_text, "A1", "fall")
    load_axis = np.array(sorted({v["load"] for v in vector_set}))
    tables = voltage_tables(vector_set, load_axis, slew)
    ref = next(v["ref"] for v in vector_set if v["slew"] == slew) * 1e-9
    c_near = load * 1e-12 - c_far

    # nodes: far end, driver, driver port
    G = np.array([[1 / R_PI, -1 / R_PI, 0.0], [-1 / R_PI, 1 / R_PI + shunt, 0.0], [0.0, 1.0, -1.0]])
    C = np.diag([c_far, c_near, 0.0])
    B = np.array([0.0, 1.0, 0.0])
    h = step * 1e-12
    A = G + 2.0 / h * C
    x_init = np.full(3, VDD)

    ceff = load * 1e-12
    current = -lookup(tables, load_axis, ceff, 2, 0.0)

    def update(v1, v_prev, current, ceff):
        dv = v1 - v_prev
        if current != 0.0 and dv < 0.0:
            trial = current * h / dv
            if load_axis[0] <= trial * 1e12 <= load_axis[-1]:
                ceff = trial
        current = 0.0 if v1 < 0.01 else -lookup(tables, load_axis, ceff, 2, VDD - v1)
        return current, ceff

    # bootstrap step that sets the first ceff
    if bootstrap:
        x = np.linalg.solve(A, B * current + C @ (3 * x_init - x_init) / h)
        current, ceff = update(x[1], x_init[1], current, ceff)
    x_prev = x_prev2 = x_init
    time = lookup(tables, load_axis, ceff, 0, 0.0)
    crossings = {}
    trace = []
    while time <= ref + 5e-9:
        x = np.linalg.solve(A, B * current + C @ (3 * x_prev - x_prev2) / h)
        trace.append((time, ceff, x[1], current))
        current_next, ceff = update(x[1], x_prev[1], current, ceff)
        for name, th in (("vl", 0.2 * VDD), ("vth", 0.5 * VDD), ("vh", 0.8 * VDD)):
            if x_prev[1] > th >= x[1]:
                crossings[name] = time - h + (th - x_prev[1]) * h / (x[1] - x_prev[1])
        current = current_next
        if x[0] < 0.1 * VDD and x[1] < 0.1 * VDD:
            break
        x_prev2, x_prev = x_prev, x
        time += h
    delay = (crossings["vth"] - ref) * 1e12
    slew_out = (crossings["vl"] - crossings["vh"]) * 1e12
    return delay, slew_out, trace


def dense(v, parts):
    t, i = v["time"], v["current"]
    times = np.concatenate([np.linspace(t[k], t[k + 1], parts + 1)[:-1] for k in range(len(t) - 1)] + [t[-1:]])
    return times, np.interp(times, t, i)


def main():
    text = open(sys.argv[1]).read()
    if len(sys.argv) > 2 and int(sys.argv[2]) > 1:
        parts = int(sys.argv[2])
        text = vectors.rewrite(text, "A1", "fall", lambda v: dense(v, parts))
    bootstrap = sys.argv[3:4] != ["no_bootstrap"]
    print("| slew (ns) | load (fF) | step (ps) | delay, shunt 1e-6 S | delay, no shunt | slew, shunt 1e-6 S | slew, no shunt |")
    print("|---|---|---|---|---|---|---|")
    for slew in SLEWS:
        for load in LOADS:
            step = R_DRIVE * load * 0.02
            with_shunt = simulate(text, slew, load, step, 1e-6, bootstrap=bootstrap)
            without = simulate(text, slew, load, step, 0.0, bootstrap=bootstrap)
            print(f"| {slew:.4g} | {load * 1e3:.3g} | {step:.4f} | {with_shunt[0]:.2f} | {without[0]:.2f} | "
                  f"{with_shunt[1]:.2f} | {without[1]:.2f} |")


if __name__ == "__main__":
    main()
