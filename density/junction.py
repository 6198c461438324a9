#-------------------------------------------------------------------------------
# junction.py  detector junction rise against its input conductance
#-------------------------------------------------------------------------------
import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from density.kit import CORNERS, PDK_ROOT, SPICEINIT, corner_libs  # noqa: E402

OUT = ROOT / "build" / "junction"

# sweep points
CURRENTS = [3e-6, 4e-6, 10e-6, 25e-6, 100e-6]
COUPLING = [14e-15, 40e-15, 107e-15]
COILS = [0.0, 12e-12, 25e-12, 40e-12, 60e-12, 90e-12]
JUNCTIONS = [1, 2, 3]

# The kit draws the area of every npn13G2 instance with 10 % one sigma,
# whatever its Nx, so one junction's quiescent current spreads by 10 % and
# n separate junctions by 10 % over the square root of n.
AREA_SIGMA = 0.10

# The rise is read over a late window of the tone, after the base has settled.
TONE_START, QUIET_END, LATE_START, STOP = 0.2e-9, 0.15e-9, 1.7e-9, 2.2e-9

DECK = """detector junction alone
{libs}
.temp {temp}
.option reltol=1e-4 method=gear
.include {root}/blocks/passives.spice

* diode replica and base feed
IREP      0      rep    DC {current}
XQR       rep    repb   0      0      npn13G2 Nx=1
RREPB     rep    repb   5.8k
CREP      rep    0      1p
RFEED     rep    base   5.8k

* junctions with their collector held
{junctions}
VCOL      col    0      0.7

* coupling
{coupling}
VTONE     in     0      dc 0 ac 1 sin(0 {amplitude} 180e9 {start})

.control
set num_threads=1
op
ac lin 1 180e9 180e9
print real(-i(vtone)) imag(-i(vtone))
tran 0.2p {stop} 0 0.2p
meas tran quiet avg i(vcol) from=0.05n to={quiet_end}
meas tran tone avg i(vcol) from={late_start} to={stop}
.endc
.end
"""


#-------------------------------------------------------------------------------
# one point
#-------------------------------------------------------------------------------
def coupling_lines(cap, coil):
    if coil == 0:
        return f"CCOUP     in     base   {cap:.4g}"
    return "\n".join([f"XLSER     in     mid    0      coil   l={coil:.4g}",
                      f"CCOUP     mid    base   {cap:.4g}"])


def junction_lines(count):
    return "\n".join(f"XQD{k}      col    base   0      0      npn13G2 Nx=1" for k in range(1, count + 1))


def number(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no {name} in the ngspice output")
    return float(match.group(1))


def run_point(job):
    corner, amplitude, current, cap, coil, count = job
    settings = CORNERS[corner]
    folder = OUT / corner / f"n{count}_i{current * 1e6:g}u_c{cap * 1e15:g}f_l{coil * 1e12:g}p"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(Path(SPICEINIT).read_text())
    deck = DECK.format(libs=corner_libs(corner), temp=settings["temp"], root=ROOT,
                       current=current, coupling=coupling_lines(cap, coil), junctions=junction_lines(count),
                       amplitude=amplitude, start=TONE_START, stop=STOP,
                       quiet_end=QUIET_END, late_start=LATE_START)
    (folder / "junction.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout
    (folder / "junction.log").write_text(text + result.stderr)
    quiet, tone = -number(text, "quiet"), -number(text, "tone")
    if not quiet > 0:
        raise RuntimeError(f"{folder}: no quiescent current")
    conductance = number(text, "real(-i(vtone))")
    susceptance = number(text, "imag(-i(vtone))")
    relative = (tone - quiet) / quiet
    return {"current": quiet, "cap": cap, "coil": coil, "count": count, "relative": relative,
            "g": conductance, "b": susceptance}


#-------------------------------------------------------------------------------
# table
#-------------------------------------------------------------------------------
def table(points, rise_mv):
    lines = ["| junctions | I_Q | coupling | series coil | relative rise | rise over sigma | "
             f"DET sigma for {rise_mv:g} mV | G_in | B_in | rise over sigma per mS |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for p in points:
        ratio = p["relative"] / (AREA_SIGMA / p["count"] ** 0.5)
        lines.append(
            f"| {p['count']} | {p['current'] * 1e6:.1f} uA | {p['cap'] * 1e15:g} fF | {p['coil'] * 1e12:g} pH "
            f"| {100 * p['relative']:.3f} % | {ratio:.4f} | {rise_mv / ratio:.0f} mV "
            f"| {p['g'] * 1e3:.2f} mS | {p['b'] * 1e3:.2f} mS | {ratio / (p['g'] * 1e3):.4f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="detector junction sweep")
    parser.add_argument("--corner", default="slow_hot", choices=sorted(CORNERS))
    # the last collector's swing at slow_hot for the -35 dBm tone, from make density
    parser.add_argument("--amplitude-mv", type=float, default=6.4)
    parser.add_argument("--rise-mv", type=float, default=10.0)
    arguments = parser.parse_args()

    jobs = [(arguments.corner, arguments.amplitude_mv * 1e-3, current, cap, coil, count)
            for count, current, cap, coil in itertools.product(JUNCTIONS, CURRENTS, COUPLING, COILS)]
    # two simulator processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(run_point, jobs))

    text = (f"Detector junction at {arguments.corner}, {arguments.amplitude_mv:g} mV at "
            "180 GHz on the coupling\n\n" + table(points, arguments.rise_mv))
    (OUT / f"summary_{arguments.corner}.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
