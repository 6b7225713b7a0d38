#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

# top modules and sources, from the project root
RTL   = "rtl/dc_seq.sv"
BENCH = ("dc_seq_tb",       "benches/dc_seq_tb.sv")
RESET = ("dc_seq_reset_tb", "benches/dc_seq_reset_tb.sv")

CASE = re.compile(r"case (\w+) checks=(\d+) failed=(\d+)")
PHASE = re.compile(r"phase (\w+) samples=(\d+) unknown=(\d+)")

# every case of dc_seq_tb and every phase of dc_seq_reset_tb, in order
BENCH_CASES = ("reset_time0", "reset_codes", "release", "make_before_break", "fast_window",
               "fastcnt_zero", "clamp", "edge_change", "double_change", "test_mode",
               "release_overlap", "handover_skew", "test_short", "test_in_window", "glitch_free",
               "random")
RESET_PHASES = ("unknown_inputs", "reset_no_clock", "release_no_clock", "reset_clock_stopped",
                "reset_clock_running", "reset_unknown_pins", "release_after_unknown")


class ResultError(Exception):
    pass


def read_log(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ResultError(f"no result file {path}: {error.strerror}") from None


def count(text, name):
    """The value of the one line 'name = N' in a testbench log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise ResultError(f"{len(lines)} lines for {name}, want exactly one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise ResultError(f"garbled result line: {lines[0]!r}")
    return int(match[1])


def sections(text, prefix, pattern, names):
    """Lines 'prefix NAME a=N b=M' as (NAME, N, M), exactly the given names in order."""
    found = []
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            match = pattern.fullmatch(line.strip())
            if not match:
                raise ResultError(f"garbled {prefix} line: {line!r}")
            found.append((match[1], int(match[2]), int(match[3])))
    listed = tuple(name for name, _, _ in found)
    if listed != names:
        missing = [name for name in names if name not in listed]
        raise ResultError(f"{prefix} lines {', '.join(listed) or 'none'}; "
                          f"want {', '.join(names)}" + (f" (missing {', '.join(missing)})"
                                                        if missing else ""))
    idle = [name for name, checks, _ in found if checks == 0]
    if idle:
        raise ResultError(f"{prefix}s without a check: {', '.join(idle)}")
    return found


def parse_bench(text):
    """Failures and per-case lines of dc_seq_tb; every case must be there and add up."""
    failures = count(text, "failures")
    cases = sections(text, "case", CASE, BENCH_CASES)
    if sum(failed for _, _, failed in cases) != failures:
        raise ResultError(f"case failures add up to {sum(c[2] for c in cases)}, not {failures}")
    return failures, cases


def parse_reset(text):
    """Unknown output bits of dc_seq_reset_tb; every phase sampled, the counts adding up."""
    checked = count(text, "checked")
    x_outputs = count(text, "x_outputs")
    phases = sections(text, "phase", PHASE, RESET_PHASES)
    if sum(samples for _, samples, _ in phases) != checked:
        raise ResultError(f"phase samples add up to {sum(p[1] for p in phases)}, not {checked}")
    if sum(unknown for _, _, unknown in phases) != x_outputs:
        raise ResultError(f"phase unknowns add up to {sum(p[2] for p in phases)}, not {x_outputs}")
    return x_outputs


def simulate(root, folder, top, source, design=None, tag=""):
    """Compile and run one testbench; design lists the DUT's files (the RTL by default)."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise ResultError("iverilog and vvp are needed on PATH")
    design = [pathlib.Path(path) for path in design] if design else [root / RTL]
    for path in [root / source] + design:
        if not path.is_file():
            raise ResultError(f"missing {path}")

    name = f"{top}{tag}"
    image = folder / f"{name}.vvp"
    build = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image),
                            str(root / source)] + [str(path) for path in design],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResultError(f"{name}: iverilog exit {build.returncode}\n{build.stderr}")

    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResultError(f"{name}: vvp exit {result.returncode}, see {log}")
    return read_log(log)


def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "."))
    root = pathlib.Path.cwd()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        failures, cases = parse_bench(simulate(root, folder, *BENCH))
        x_outputs = parse_reset(simulate(root, folder, *RESET))
    except (ResultError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, checks, failed in cases:
        print(f"case {name} checks={checks} failed={failed}")
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
