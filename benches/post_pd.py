#-------------------------------------------------------------------------------
# post_pd.py  power-down current and wake-up times
#-------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import MeasurementError, require_finite, run_post
from nutmeas.wrdata import need, read_table, run_file

# sense units per stage, each carrying the 2 mA unit current
SENSE_UNITS = (2, 2, 2, 3, 3, 3)
UNIT_CURRENT = 2e-3

BAND = 0.02
FINAL_SPAN = BAND / 4
IDLE_DRIFT = 0.01

# The idle window ends this long before PD's fall, so that the edge's own
# charge into the macro does not count as supply current.
EDGE_GUARD = 10e-9


#-------------------------------------------------------------------------------
# Waveform helpers
#-------------------------------------------------------------------------------

def check_time(time):
    require_finite("time", time)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")


def read_run(name):
    """Reader of one wrdata table in the run folder, and its checked time axis."""
    path = run_file(name)
    columns = read_table(path, min_rows=3)

    def vector(column):
        return need(path, columns, column, complex_valued=False)

    time = vector("time")
    check_time(time)
    return vector, time


def window_mean(time, values, t_start, t_stop):
    """Time-weighted mean over one window, ends interpolated.

    The transient's steps are not uniform, so a plain sample mean would weight
    the fast edges most.
    """
    require_finite("window_mean", time, values, t_start, t_stop)
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasurementError(
            f"window {t_start:.4g} to {t_stop:.4g} s lies outside the run "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                        [np.interp(t_stop, time, values)]))
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t_stop - t_start)


def falling_edge(time, values, level):
    """Time of the first fall of values through level, interpolated."""
    require_finite("falling_edge", time, values, level)
    above = values >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasurementError(f"no fall through {level:.4g}")
    j = falls[0]
    fraction = (values[j] - level) / (values[j] - values[j + 1])
    return time[j] + fraction * (time[j + 1] - time[j])


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def idle_mean(time, values, t_start, t_stop, drift=IDLE_DRIFT):
    """Mean over a window whose two halves agree within drift of it.

    A supply current still moving at the end of the power-down period is no
    settled figure, so it is refused rather than printed.
    """
    t_mid = 0.5 * (t_start + t_stop)
    first = window_mean(time, values, t_start, t_mid)
    second = window_mean(time, values, t_mid, t_stop)
    mean = 0.5 * (first + second)
    if abs(second - first) > drift * abs(mean):
        raise MeasurementError(
            f"still drifting: {first:.6g} then {second:.6g} over {t_start:.4g} to {t_stop:.4g} s")
    return mean


def final_value(time, current, t_start, span=FINAL_SPAN):
    """Mean from t_start to the end of the run, which must be flat within span."""
    require_finite("final_value", time, current, t_start)
    mean = window_mean(time, current, t_start, time[-1])
    if not mean > 0:
        raise MeasurementError(f"final current {mean:.4g} A is not positive")
    tail = current[time >= t_start]
    if np.ptp(tail) > span * mean:
        raise MeasurementError(
            f"not settled: the current moves by {100 * np.ptp(tail) / mean:.3g} % "
            f"of its final value after {t_start:.4g} s")
    return mean


def wake_time(time, current, t_fall, final, band=BAND):
    """Time from t_fall until the current enters and stays within band of final.

    The last excursion is taken, so a current that overshoots or dips after a
    first crossing counts until it is back inside the band.
    """
    require_finite("wake_time", time, current, t_fall, final)
    if not final > 0:
        raise MeasurementError("final current is not positive")
    after = time >= t_fall
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no samples after the fall")
    deviation = np.abs(current / final - 1)
    if deviation[np.nonzero(after)[0][0]] <= band:
        raise MeasurementError("the current was already within the band at the fall, so no wake-up shows")
    outside = np.nonzero(after & (deviation > band))[0]
    j = outside[-1]
    if j == time.size - 1:
        raise MeasurementError("the current is still outside the band at the end of the run")
    fraction = (deviation[j] - band) / (deviation[j] - deviation[j + 1])
    return time[j] + fraction * (time[j + 1] - time[j]) - t_fall


def worst(values):
    """Largest of the figures, refusing an empty or non-finite list."""
    if len(values) == 0:
        raise MeasurementError("no figures to compare")
    require_finite("worst", values)
    return max(values)


#-------------------------------------------------------------------------------
# Post script
#-------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="power-down current and wake-up times")
    parser.add_argument("--idle", type=float, required=True,
                        help="length of the power-down window before PD falls, s")
    parser.add_argument("--final", type=float, required=True,
                        help="length of the window at the end of the run for final currents, s")
    arguments = parser.parse_args()
    if not (arguments.idle > 0 and arguments.final > 0):
        raise MeasurementError("window lengths must be positive")

    vector, time = read_run("pd.dat")
    supply = vector("v(vcc)")
    drop_nominal = vector("v(gsup)") - vector("v(gauge)")
    # ngspice gives a source's current into its positive node
    vcc_current = -vector("i(vcc)")
    iref_current = vector("i(viref)")

    t_fall = falling_edge(time, vector("v(pd)"), 0.5 * supply[-1])
    idle_stop = t_fall - EDGE_GUARD
    idle_start = idle_stop - arguments.idle
    final_start = time[-1] - arguments.final
    if idle_start < time[0] or final_start <= t_fall:
        raise MeasurementError("the windows do not fit around PD's fall")

    gauge = idle_mean(time, drop_nominal, idle_start, idle_stop)
    if not gauge > 0:
        raise MeasurementError(f"gauge drop {gauge:.4g} V is not positive")

    total = idle_mean(time, vcc_current, idle_start, idle_stop)
    own = idle_mean(time, vcc_current - iref_current, idle_start, idle_stop)
    if not 0 < own < total:
        raise MeasurementError(
            f"supply current {total:.4g} A and reference {total - own:.4g} A "
            "do not fit (sign or column swapped)")
    replicas = [f"v(xdut.ib{k})" for k in range(1, 7)] + ["v(xdut.ibd)"]
    replica_min = min(window_mean(time, vector(name), idle_start, idle_stop) for name in replicas)
    detector = window_mean(time, vector("v(det)"), idle_start, idle_stop)

    # Each collector current is read from its sense drop against the gauge.
    # The extracted ncore renumbers its devices, so no device current can be
    # named, and with SEL and CEN low the sense resistor carries the collector
    # current alone.
    idle = []
    finals = []
    wakes = []
    for k, units in enumerate(SENSE_UNITS, start=1):
        drop = supply - vector(f"v(xdut.vcc{k})")
        current = drop / gauge * UNIT_CURRENT * units
        idle.append(window_mean(time, current, idle_start, idle_stop))
        final = final_value(time, current, final_start)
        finals.append(final)
        try:
            wakes.append(wake_time(time, current, t_fall, final))
        except MeasurementError as error:
            raise MeasurementError(f"stage {k}: {error}") from None

    print(f"pd_vcc_ua = {1e6 * total:.6g}")
    print(f"pd_ua = {1e6 * own:.6g}")
    print(f"pd_replica_v_min = {replica_min:.6g}")
    print(f"pd_det_mv = {1e3 * detector:.4f}")
    for k, value in enumerate(idle, start=1):
        print(f"pd_stage_ua_{k} = {1e6 * value:.6g}")
    for k, value in enumerate(finals, start=1):
        print(f"ic_ma_{k} = {1e3 * value:.6g}")
    for k, value in enumerate(wakes, start=1):
        print(f"wake_ns_{k} = {1e9 * value:.6g}")
    print(f"wake_ns = {1e9 * worst(wakes):.6g}")


if __name__ == "__main__":
    run_post("post_pd", main)
