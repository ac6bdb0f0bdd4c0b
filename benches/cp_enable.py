#!/usr/bin/env python3
"""Pump charge per cycle after the detector's release, pump enabled ahead: cp_enable.py [CORNER ...] [--lead N]."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cp_corner import BenchError, run_deck  # noqa: E402

DECK = Path(__file__).resolve().parent / "cp_enable_tt.sp"

# vtune at the calibration's lock point, from bench loop's transistor runs
LOCK_VTUNE = {"tt": 0.64, "ss_hot": 0.51, "ss_cold": 0.63, "ff_cold": 0.60}

# ref to ref_late through the detector's replica (bench model, CI run on 26a7f0d); fdiv is
# placed 500 ps after ref_late, so the detector sees the same error at every corner
REPLICA_PS = {"tt": 709, "ss_hot": 924, "ss_cold": 1008, "ff_cold": 554}
LATE_PS = 500
LATE_TOLERANCE_PS = 50

CYCLES = 10
STATIC_CYCLE = 20
LIMIT = 0.10

# 300 uA for 500 ps is 150 fC; the pump current spreads about 240 to 350 uA over the corners
STATIC_RANGE_FC = (100.0, 200.0)


def set_params(text, **values):
    """Give each named .param its value; a deck without one of them can't be run."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*\S+\s*$", re.IGNORECASE)
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f"the deck needs exactly one '.param {name}=' line")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def cycle_charges(found):
    """Charges of cycles 1 to 10 and of the static cycle, from the deck's figures."""
    names = [f"charge_fc_{k}" for k in range(1, CYCLES + 1)] + [f"charge_fc_{STATIC_CYCLE}"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {missing[0]}")
    return [found[name] for name in names[:-1]], found[names[-1]]


def check_late(found):
    """fdiv must reach the detector LATE_PS after ref_late, or the run judges another error."""
    late = found.get("detector_late_ps")
    if late is None:
        raise BenchError("no figure detector_late_ps")
    if abs(late - LATE_PS) > LATE_TOLERANCE_PS:
        raise BenchError(f"fdiv is {late:.0f} ps after ref_late, expected {LATE_PS} ps")
    return late


def judge(charges, static):
    """Each cycle's departure from the static charge, as a fraction, and the worst cycle (1-based)."""
    if len(charges) != CYCLES:
        raise BenchError(f"{len(charges)} cycles, expected {CYCLES}")
    low, high = STATIC_RANGE_FC
    if not low <= static <= high:
        raise BenchError(f"static charge {static:.1f} fC outside {low:g} to {high:g} fC")
    errors = [(charge - static) / static for charge in charges]
    worst = max(range(CYCLES), key=lambda k: abs(errors[k]))
    return errors, worst + 1


def main(argv):
    parser = argparse.ArgumentParser(prog="cp_enable.py", description=__doc__.strip())
    parser.add_argument("corners", nargs="*", default=list(LOCK_VTUNE))
    parser.add_argument("--lead", type=int, default=16, help="reference cycles from en to release")
    parser.add_argument("--enabled", action="store_true", help="pump enabled from the start, for comparison")
    args = parser.parse_args(argv[1:])
    unknown = [corner for corner in args.corners if corner not in LOCK_VTUNE]
    if unknown:
        raise SystemExit(f"no lock vtune for corner {unknown[0]!r}")

    root = Path(__file__).resolve().parent.parent
    header = " | ".join(f"{k}" for k in range(1, CYCLES + 1))
    rows = []
    verdict = True
    for corner in args.corners:
        suffix = "on" if args.enabled else f"lead{args.lead}"
        workdir = root / "build" / "benches" / f"cp_enable_{corner}_{suffix}"
        try:
            text = set_params(DECK.read_text(), vlock=LOCK_VTUNE[corner], lead=args.lead,
                              en0=int(args.enabled), tlate=f"{REPLICA_PS[corner] + LATE_PS}p")
            found, _ = run_deck(DECK, text, corner, workdir)
            late = check_late(found)
            charges, static = cycle_charges(found)
            print(f"charges_{corner} = " + " ".join(f"{charge:.1f}" for charge in charges)
                  + f" static {static:.1f}", file=sys.stderr)
            errors, worst = judge(charges, static)
        except (BenchError, OSError) as error:
            raise SystemExit(f"cp_enable at {corner}: {error} (log in {workdir})")
        worst_pct = 100 * abs(errors[worst - 1])
        verdict &= worst_pct <= 100 * LIMIT
        cells = " | ".join(f"{charge:.1f}" for charge in charges)
        rows.append(f"| {corner} | {LOCK_VTUNE[corner]:.2f} | {cells} | {static:.1f} | "
                    f"{worst} | {worst_pct:.1f} |")
        print(f"worst_pct_{corner} = {worst_pct:.3f}")
        print(f"detector_late_ps_{corner} = {late:.1f}")

    print(f"lead_cycles = {args.lead}")
    print(f"enabled_from_start = {int(args.enabled)}")
    print(f"| corner | vcp (V) | {header} | static (fC) | worst cycle | worst (%) |")
    print("|---" * (CYCLES + 5) + "|")
    for row in rows:
        print(row)
    print(f"enable_within_limit = {int(verdict)}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
