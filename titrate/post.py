# ============================================================================
# post.py    figures of the sign-off benches that .meas cannot give
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from titrate import waveform

RUN_WAVES   = "run_waves.txt"
RUN_COLUMNS = ("time", "v(clk_out)", "v(vdd)")
PERIODS     = 8


class PostError(Exception):
    pass


def run_window(time, clock, supply, periods=PERIODS):
    """First and last rising edge of clk_out around the measured periods."""
    rises = waveform.crossings(time, clock, supply / 2, True)
    if len(rises) < periods + 1:
        raise PostError(f"clk_out rises {len(rises)} times, {periods + 1} are needed")
    return float(rises[0]), float(rises[periods])


def edge_ns(time, clock, supply, periods=PERIODS):
    """Slowest 10 to 90 % edge of clk_out over the measured periods, in ns."""
    first, last = run_window(time, clock, supply, periods)
    period = (last - first) / periods
    inside = (time >= first - period / 2) & (time <= last + period / 4)
    try:
        return 1e9 * waveform.slowest_edge(time[inside], clock[inside], supply)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None


def run_figures(folder):
    path = Path(folder) / RUN_WAVES
    try:
        waves = waveform.read(path, RUN_COLUMNS)
    except waveform.WaveformError as error:
        raise PostError(str(error)) from None
    supply = float(np.median(waves["v(vdd)"]))
    if supply <= 0:
        raise PostError(f"{path}: the supply reads {supply:g} V")
    return {"edge_ns": edge_ns(waves["time"], waves["v(clk_out)"], supply)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

BENCHES = {"run": run_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python -m titrate.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = BENCHES[argv[0]](folder)
    except PostError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
