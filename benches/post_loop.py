#-------------------------------------------------------------------------------
# post_loop.py  bias loop settling after a stage is enabled
#-------------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nutmeas import MeasurementError, require_finite, run_post
from benches.post_pd import read_run, wake_time, window_mean, worst

# stages stepped by loop.sp, with the rail of each
STAGES = (1, 4)

BAND = 0.02
FLAT = 0.005


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def rising_edge(time, values, level):
    """Time of the first rise of values through level, interpolated."""
    require_finite("rising_edge", time, values, level)
    below = values < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if rises.size == 0:
        raise MeasurementError(f"no rise through {level:.4g}")
    j = rises[0]
    fraction = (level - values[j]) / (values[j + 1] - values[j])
    return time[j] + fraction * (time[j + 1] - time[j])


def settled_ratio(time, ratio, t_start, t_stop, flat=FLAT):
    """Mean of a window in which the ratio moves by less than flat of it.

    A loop that still rings or drifts at the end of its window is no settled
    figure, so it is refused rather than printed.
    """
    mean = window_mean(time, ratio, t_start, t_stop)
    if not mean > 0:
        raise MeasurementError(f"settled ratio {mean:.4g} is not positive")
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few samples in the settled window")
    if np.ptp(ratio[inside]) > flat * mean:
        raise MeasurementError(
            f"not settled: the stage moves by {100 * np.ptp(ratio[inside]) / mean:.3g} % "
            f"of its final value from {t_start:.4g} to {t_stop:.4g} s")
    return mean


def step_response(time, ratio, t_on, t_stop, settle_window):
    """Settled ratio, settling time to the band and peak over the settled ratio."""
    final = settled_ratio(time, ratio, t_stop - settle_window, t_stop)
    keep = time <= t_stop
    settle = wake_time(time[keep], ratio[keep], t_on, final, BAND)
    after = keep & (time >= t_on)
    overshoot = np.max(ratio[after]) / final
    return final, settle, overshoot


#-------------------------------------------------------------------------------
# Post script
#-------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="bias loop settling")
    parser.add_argument("--span", type=float, required=True,
                        help="time from one enable to the next or to the end, s")
    parser.add_argument("--settled", type=float, required=True,
                        help="length of the settled window at the end of each span, s")
    arguments = parser.parse_args()
    if not 0 < arguments.settled < arguments.span:
        raise MeasurementError("the settled window must be positive and shorter than the span")

    vector, time = read_run("loop.dat")
    supply = vector("v(vcc)")
    drop_nominal = vector("v(gsup)") - vector("v(gauge)")
    if not np.all(drop_nominal[time > 0.5 * time[-1]] > 0):
        raise MeasurementError("gauge drop is not positive")

    settles = []
    for k in STAGES:
        t_on = rising_edge(time, vector(f"v(en{k})"), 0.5 * supply[-1])
        t_stop = t_on + arguments.span
        if t_stop > time[-1] * (1 + 1e-9):
            raise MeasurementError(f"stage {k}: the run ends before its span")
        ratio = (supply - vector(f"v(xdut.vcc{k})")) / np.where(drop_nominal > 0, drop_nominal, np.nan)
        try:
            final, settle, overshoot = step_response(time, np.nan_to_num(ratio), t_on,
                                                     min(t_stop, time[-1]), arguments.settled)
        except MeasurementError as error:
            raise MeasurementError(f"stage {k}: {error}") from None
        settles.append(settle)
        print(f"loop_ratio_{k} = {final:.6g}")
        print(f"loop_settle_ns_{k} = {1e9 * settle:.6g}")
        print(f"loop_peak_{k} = {overshoot:.6g}")
    print(f"loop_settle_ns = {1e9 * worst(settles):.6g}")


if __name__ == "__main__":
    run_post("post_loop", main)
