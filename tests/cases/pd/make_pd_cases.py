#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# make_pd_cases.py  writes the power-down bench's test inputs
#-------------------------------------------------------------------------------
"""Writes pd.dat tables of a made-up power-down run with known answers.

Every stage current is piecewise linear and every corner of it is a sample,
so the post script's interpolation is exact. test_cases.py checks that the
committed files match this output.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

SUPPLY = 1.2
GAUGE_DROP = 0.1
IREF = 50e-6
OWN_IDLE = 30e-6
T_FALL = 2.0e-6
T_STOP = 5.0e-6
EDGE = 0.1e-9

SENSE_UNITS = (2, 2, 2, 3, 3, 3)
UNIT_CURRENT = 2e-3
IDLE = 1e-6
FINAL = (4.0e-3, 4.1e-3, 3.9e-3, 6.0e-3, 6.2e-3, 5.8e-3)

# delay and ramp of each stage after PD falls, s; stage 2 is the slowest
DELAY = (200e-9, 300e-9, 150e-9, 220e-9, 180e-9, 100e-9)
RAMP = (200e-9, 400e-9, 250e-9, 150e-9, 300e-9, 200e-9)

# stage 6 overshoots to 1.05 of its final current at the ramp's end and
# comes back over this time
OVERSHOOT = 1.05
RETURN = 200e-9

NAMES = (["time", "v(pd)", "v(vcc)", "v(gsup)", "v(gauge)", "i(vcc)", "i(viref)"]
         + [f"v(xdut.vcc{k})" for k in range(1, 7)]
         + [f"v(xdut.ib{k})" for k in range(1, 7)]
         + ["v(xdut.ibd)", "v(xdut.dtap)", "v(det)"])


def grid():
    corners = [T_FALL - EDGE / 2, T_FALL + EDGE / 2]
    for k in range(6):
        start = T_FALL + DELAY[k]
        corners += [start, start + RAMP[k]]
    corners.append(T_FALL + DELAY[5] + RAMP[5] + RETURN)
    coarse = np.arange(0, T_STOP + 1e-12, 0.1e-6)
    return np.unique(np.round(np.concatenate((coarse, corners)), 15))


def stage_current(time, k, stop=T_STOP):
    start = T_FALL + DELAY[k]
    peak = OVERSHOOT if k == 5 else 1.0
    points_t = [0, start, start + RAMP[k]]
    points_i = [IDLE, IDLE, peak * FINAL[k]]
    if k == 5:
        points_t.append(start + RAMP[k] + RETURN)
        points_i.append(FINAL[k])
    points_t.append(stop)
    points_i.append(points_i[-1])
    return np.interp(time, points_t, points_i)


def expected_wake(k, band=0.02):
    """Known wake time of stage k + 1 after PD's fall, s."""
    if k == 5:
        excess = OVERSHOOT - 1
        return DELAY[k] + RAMP[k] + RETURN * (excess - band) / excess
    fraction = ((1 - band) * FINAL[k] - IDLE) / (FINAL[k] - IDLE)
    return DELAY[k] + fraction * RAMP[k]


def columns(unsettled=False):
    time = grid()
    one = np.ones(time.size)
    pd = np.interp(time, [0, T_FALL - EDGE / 2, T_FALL + EDGE / 2, T_STOP], [SUPPLY, SUPPLY, 0, 0])
    currents = [stage_current(time, k) for k in range(6)]
    if unsettled:
        # stage 5 creeps by 2 % over the last 2 us
        currents[4] = currents[4] * np.interp(time, [0, 3e-6, T_STOP], [1, 1, 1.02])
    rails = [SUPPLY - current / (units * UNIT_CURRENT) * GAUGE_DROP
             for current, units in zip(currents, SENSE_UNITS)]
    woken = np.interp(time, [0, T_FALL, T_FALL + 0.6e-6, T_STOP], [0, 0, 1, 1])
    total = IREF + OWN_IDLE + woken * 36e-3
    replicas = [0.61 * one, 0.62 * one, 0.63 * one, 0.64 * one, 0.65 * one, 0.66 * one]
    return ([time, pd, SUPPLY * one, SUPPLY * one, (SUPPLY - GAUGE_DROP) * one, -total, IREF * one]
            + rails + replicas + [0.60 * one, (SUPPLY - 0.065) * one, 0.275 * woken])


def write_table(path, names, data):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names).rstrip() + "\n")
        for row in np.column_stack(data):
            handle.write(" " + "".join(f"{value: .10e} " for value in row).rstrip() + "\n")


def write_all(folder):
    write_table(os.path.join(folder, "pd_wake.dat"), NAMES, columns())
    write_table(os.path.join(folder, "pd_unsettled.dat"), NAMES, columns(unsettled=True))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
