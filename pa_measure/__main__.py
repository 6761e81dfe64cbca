import argparse
import os
import sys

from . import ramp
from .tx import MeasureError, measure


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m pa_measure")
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run directory (default: $SIGNOFF_DIR)")
    common.add_argument("--f0", type=float, default=2.45e9, help="carrier frequency, Hz")
    tx = sub.add_parser("tx", parents=[common], help="figures of a driven transient run")
    tx.add_argument("--file", default="tx.dat", help="wrdata file in --dir")
    tx.add_argument("--stop", type=float, default=60e-9, help="transient stop time, s")
    tx.add_argument("--available-dbm", type=float, default=0.0,
                    help="available source power, dBm")
    rp = sub.add_parser("ramp", parents=[common], help="figures of the power-step ramp")
    rp.add_argument("--file", default="ramp.dat", help="wrdata file in --dir")
    rp.add_argument("--dwell", type=float, default=31.25e-9, help="dwell of one step, s")
    args = ap.parse_args(argv)

    if not args.f0 > 0:
        print(f"pa_measure: --f0 {args.f0} must be positive", file=sys.stderr)
        return 1
    if not args.dir:
        print("pa_measure: no --dir given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    path = os.path.join(args.dir, args.file)
    if not os.path.isdir(args.dir):
        print(f"pa_measure: {path}: missing directory {args.dir}", file=sys.stderr)
        return 1
    if not os.path.isfile(path):
        print(f"pa_measure: {path}: missing file", file=sys.stderr)
        return 1
    try:
        if args.cmd == "ramp":
            figures = ramp.measure(path, args.f0, args.dwell)
        else:
            figures = measure(path, args.f0, args.stop, args.available_dbm)
    except MeasureError as e:
        print(f"pa_measure: {path}: {e}", file=sys.stderr)
        return 1
    except (OSError, UnicodeDecodeError) as e:
        print(f"pa_measure: {path}: unreadable: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
