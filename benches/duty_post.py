"""Duty cycle of the four loaded outputs, from the wrdata file of benches/duty.sp."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wolquad import measure  # noqa: E402
from wolquad.measure import MeasureError  # noqa: E402

OUTPUTS = ("clk_ip", "clk_in", "clk_qp", "clk_qn")
COLUMNS = [f"v({name})" for name in OUTPUTS] + ["v(vdd)", "tank_i"]
MIN_PERIODS = 20

# An output period this far from the tank's is a missed or extra edge, and the
# duty of such a waveform means nothing.
PERIOD_TOLERANCE = 0.1


def output_duties(data):
    """Duty in percent of each output at half the supply, over its whole periods."""
    time = data["time"]
    supply = data["v(vdd)"]
    if supply.min() < 0.9 * supply.max():
        raise MeasureError("supply is not steady")
    level = supply.mean() / 2

    tank_rises = measure.crossings(time, data["tank_i"], 0.0, "rise")
    if len(tank_rises) < MIN_PERIODS + 1:
        raise MeasureError(f"{len(tank_rises) - 1} tank periods, need {MIN_PERIODS}")
    tank_period = (tank_rises[-1] - tank_rises[0]) / (len(tank_rises) - 1)

    duties = {}
    for name in OUTPUTS:
        wave = data[f"v({name})"]
        rises = measure.crossings(time, wave, level, "rise")
        periods = np.diff(rises)
        if len(periods) < MIN_PERIODS:
            raise MeasureError(f"{name}: {len(periods)} whole periods, need {MIN_PERIODS}")
        off = np.abs(periods / tank_period - 1)
        if off.max() > PERIOD_TOLERANCE:
            bad = periods[int(np.argmax(off))]
            raise MeasureError(f"{name}: a period of {bad * 1e12:.1f} ps against the "
                               f"tank's {tank_period * 1e12:.1f} ps")
        duties[name] = measure.duty_pct(time, wave, level)
    return duties


def worst_deviation(duties):
    if not duties:
        raise MeasureError("no outputs")
    return max(abs(duty - 50) for duty in duties.values())


def report(path):
    data = measure.read_wrdata(path, COLUMNS)
    duties = output_duties(data)
    lines = [f"duty {name} {duty:.4f} % ({duty - 50:+.4f})" for name, duty in duties.items()]
    lines.append(f"dev_pct = {worst_deviation(duties):.6g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("duty_post: SIGNOFF_DIR is not set")
    try:
        lines = report(Path(folder) / "duty.txt")
    except (MeasureError, OSError) as error:
        sys.exit(f"duty_post: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
