# ---------------------------------------------------------------------------
# post.py  figures of the transient benches from their wrdata files
# ---------------------------------------------------------------------------
"""Post scripts of the transient benches.

    python3 -m meas.post opcheck RUNDIR
    python3 -m meas.post hd3 RUNDIR
    python3 -m meas.post settle RUNDIR --t0 2e-6
    python3 -m meas.post function RUNDIR --codes 0 6 12 18 24 --windows 8e-6 20e-6 ...
    python3 -m meas.post startup RUNDIR
"""
import argparse
import os
import sys

import numpy as np

from .gain import gain_error
from .spectrum import hd3_dbc, tone
from .timing import crossing, final_value, settle_time
from .waves import MeasurementError, figure, read_wrdata

TONE_HZ = 1e6


def run_dir(path):
    path = path or os.environ.get("SIGNOFF_DIR", "")
    if not path or not os.path.isdir(path):
        raise MeasurementError(f"run folder {path!r} missing")
    return path


def op_fell_back(log_text):
    """True when ngspice replaced a failed operating point by a pseudo-transient one."""
    return "Transient op started" in log_text or "source stepping failed" in log_text


def check_op(folder):
    """An operating point that fell back to a transient one leaves C0 charging: fail."""
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise MeasurementError(f"{log}: missing")
    with open(log, errors="replace") as handle:
        if op_fell_back(handle.read()):
            raise MeasurementError("operating point did not converge (transient op used)")
    return []


def opcheck(args):
    return check_op(run_dir(args.dir))


def hd3(args):
    check_op(run_dir(args.dir))
    t, w = read_wrdata(os.path.join(run_dir(args.dir), "hd3.wrdata"), ["out", "pins"])
    end = 8 * np.floor(t[-1] * TONE_HZ / 8 + 1e-6) / TONE_HZ
    start = end - 4 / TONE_HZ
    if start < t[0]:
        raise MeasurementError("run shorter than four periods")
    value, fundamental = hd3_dbc(t, w["out"], TONE_HZ, start, end)
    return [figure("hd3_dbc", value), figure("vout_ppd", 2 * fundamental)]


def settle_figures(folder, t0, tol=0.02, span=0.5e-6, tag=""):
    """Settling after the gain step at t0 against the run's own final output DC."""
    t, w = read_wrdata(os.path.join(run_dir(folder), "settle.wrdata"), ["out", "pins"])
    final = final_value(t, w["out"], span)
    pins = final_value(t, w["pins"], span)
    value = settle_time(t, w["out"], t0, tol, final)
    return [figure(f"settle{tag}_us", value * 1e6), figure(f"vout_final{tag}_mv", final * 1e3),
            figure(f"vin_pins{tag}_mv", pins * 1e3)]


def settle(args):
    return settle_figures(args.dir, args.t0, args.tol, args.span, args.tag)


def function(args):
    if len(args.codes) != len(args.windows) or not args.codes:
        raise MeasurementError("one window start per code")
    t, w = read_wrdata(os.path.join(run_dir(args.dir), "function.wrdata"), ["out", "pins"])
    gains, dc_levels, lines = [], [], []
    for code, start in zip(args.codes, args.windows):
        stop = start + args.length
        out, out_dc = tone(t, w["out"], TONE_HZ, start, stop)
        pins, _ = tone(t, w["pins"], TONE_HZ, start, stop)
        if abs(pins) <= 0:
            raise MeasurementError(f"code {code}: no input tone")
        gain = 20 * np.log10(abs(out) / abs(pins))
        gains.append(gain)
        dc_levels.append(abs(out_dc))
        lines.append(figure(f"gain_c{code}_db", gain))
    worst, _ = gain_error(gains, args.codes)
    lines.append(figure("gain_err_db", worst))
    lines.append(figure("handover_mv", max(dc_levels) * 1e3))
    return lines


def startup(args):
    """Start-up against the targets: differential output at zero and output common mode
    at VCM (the wrdata's cm column is already taken from VCM). A run that never gets
    there reads the whole time from VDD at 90 % to its end."""
    folder = run_dir(args.dir)
    worst, lines = [], []
    for code in (0, 12):
        t, w = read_wrdata(os.path.join(folder, f"startup{code}.wrdata"), ["dm", "cm", "vdd"])
        vdd = final_value(t, w["vdd"], args.span)
        t90 = crossing(t, w["vdd"], 0.9 * vdd)
        times = [settle_time(t, w[key], t90, args.tol, 0.0, unsettled="whole")
                 for key in ("dm", "cm")]
        worst.append(max(times))
        lines += [figure(f"t_start_c{code}_us", worst[-1] * 1e6),
                  figure(f"vout_end_c{code}_mv", w["dm"][-1] * 1e3),
                  figure(f"vocm_end_c{code}_mv", w["cm"][-1] * 1e3)]
    return lines + [figure("t_start_us", max(worst) * 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("opcheck")
    p.add_argument("dir", nargs="?")
    p = sub.add_parser("hd3")
    p.add_argument("dir", nargs="?")
    p = sub.add_parser("settle")
    p.add_argument("dir", nargs="?")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--tol", type=float, default=0.02)
    p.add_argument("--span", type=float, default=0.5e-6)
    p.add_argument("--tag", default="")
    p = sub.add_parser("function")
    p.add_argument("dir", nargs="?")
    p.add_argument("--codes", type=int, nargs="+", required=True)
    p.add_argument("--windows", type=float, nargs="+", required=True)
    p.add_argument("--length", type=float, default=2e-6)
    p = sub.add_parser("startup")
    p.add_argument("dir", nargs="?")
    p.add_argument("--tol", type=float, default=0.02)
    p.add_argument("--span", type=float, default=2e-6)
    args = parser.parse_args(argv)
    try:
        lines = {"opcheck": opcheck, "hd3": hd3, "settle": settle, "function": function,
                 "startup": startup}[args.what](args)
    except MeasurementError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
