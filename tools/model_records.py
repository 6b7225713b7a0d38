#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py  long spectra, slow settling and high-pass on the model
# ---------------------------------------------------------------------------
"""Records too long for CI, run on the Verilog-A model with the parameters that the model
bench took from block simulations at each corner.

    tools/model_records.py --osdi build/model/driftcancel.osdi \\
        --params tt=RUN/model_parameters.txt --params slow_cold=... \\
        --out build/records/model --doc doc/model_records.md --command "make model-records"
"""
import argparse
import csv
import datetime
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from decks import LOAD, run  # noqa: E402
from meas.model import band_edges, log_values  # noqa: E402
from meas.spectrum import hd3_dbc, im3_dbc, spectrum_dbc  # noqa: E402
from meas.timing import final_value, settle_time  # noqa: E402
from meas.waves import MeasurementError, read_wrdata  # noqa: E402
from record_doc import commit  # noqa: E402

CODE = 24
TONE = 1e6
TWO_TONE = (0.9e6, 1.1e6)
OUT_PEAK = 0.3                  # 0.6 Vppd differential
SETTLE_TOL = 0.02
STEP_AT = 10e-6
VDD = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
TEMP = {"tt": 27, "slow_cold": -40, "fast_hot": 85}


class RecordError(RuntimeError):
    """A record that could not be made: it is written down as a failure."""


def read_parameters(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable line {line!r}") from None
        if not sep or not name.strip():
            raise RecordError(f"{path}:{number}: unreadable line {line!r}")
    if not params:
        raise RecordError(f"{path}: no parameters")
    return params


def deck(title, corner, osdi, params, gain, fast, hold, source, analysis):
    """The model between the benches' source and load; gain, fast and hold are sources."""
    items = [f"{name}={value:.9g}" for name, value in params.items()]
    rows = "\n".join("+ " + " ".join(items[i:i + 4]) for i in range(0, len(items), 4))
    pins = "\n".join(f"vg{k}   GAIN{k} 0 {gain(k)}" for k in range(4, -1, -1))
    return f"""{title}
.param vdd={VDD[corner]}
.temp {TEMP[corner]}
vdd   VDD   0 {{vdd}}

* source, 1 k per side, common mode VDD/3
vcmi  CMI   0   {{vdd/3}}
{source}
rsp   SP    INP 1k
rsn   SN    INN 1k

{LOAD}
* control pins
{pins}
vfast FAST  0 {fast}
vhold HOLD  0 {hold}

ndut  VDD 0 INP INN OUTP OUTN VCM GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 FAST HOLD pga_model
{rows}
.model pga_model driftcancel

.control
pre_osdi {osdi}
{analysis}
.endc
.end
"""


def static_code(code):
    return lambda k: "{vdd}" if (code >> k) & 1 else "0"


AC_SOURCE = """vsp   SP    CMI dc 0 ac 0.5
vsn   CMI   SN  dc 0 ac 0.5"""


def highpass(folder, corner, osdi, params):
    """Gain against frequency at code 24 in slow, fast and hold mode."""
    figures = {}
    for mode, fast, hold in (("slow", "0", "0"), ("fast", "{vdd}", "0"), ("hold", "0", "{vdd}")):
        run(folder, f"hp_{mode}", deck(f"model high-pass, {mode} mode", corner, osdi, params,
                                       static_code(CODE), fast, hold, AC_SOURCE,
                                       f"""ac dec 50 10 100meg
let gain = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
wrdata hp_{mode}.wrdata gain"""))
        freq, wave = read_wrdata(folder / f"hp_{mode}.wrdata", ["gain"])
        gain_db = 20 * np.log10(wave["gain"])
        figures[f"gain_1mhz_{mode}_db"] = float(np.interp(6.0, np.log10(freq), gain_db))
        if mode == "hold":
            figures["hold_droop_100hz_db"] = float(np.interp(2.0, np.log10(freq), gain_db)
                                                   - figures["gain_1mhz_hold_db"])
        else:
            lower, upper = band_edges(freq, gain_db, float(np.max(gain_db)))
            figures[f"corner_{mode}_khz"] = lower / 1e3
            figures[f"bw_{mode}_mhz"] = upper / 1e6
    return figures


def tran_source(amplitudes):
    """Per-side sines in series, for (freq, differential peak at the source) pairs."""
    lines, node_p, node_n = [], "CMI", "CMI"
    for k, (freq, peak) in enumerate(amplitudes):
        last = k == len(amplitudes) - 1
        top, bottom = ("SP", "SN") if last else (f"SP{k}", f"SN{k}")
        lines += [f"vsp{k}  {top}  {node_p}  sin(0 {peak / 2:.6g} {freq:g})",
                  f"vsn{k}  {node_n}  {bottom}  sin(0 {peak / 2:.6g} {freq:g})"]
        node_p, node_n = top, bottom
    return "\n".join(lines)


def source_gain(folder, corner, osdi, params):
    """Output over source at 1 MHz: sizes the sines for 0.6 Vppd at the output."""
    run(folder, "ac1m", deck("model gain from the source", corner, osdi, params,
                             static_code(CODE), "0", "0", AC_SOURCE,
                             """ac lin 1 1meg 1meg
let gsrc = abs(v(OUTP) - v(OUTN))
wrdata ac1m.wrdata gsrc"""))
    _, wave = read_wrdata(folder / "ac1m.wrdata", ["gsrc"], min_rows=1)
    return float(wave["gsrc"][0])


def distortion(folder, corner, osdi, params):
    """HD3 over 64 periods after 200 us in slow mode, and the two-tone IM3."""
    gsrc = source_gain(folder, corner, osdi, params)
    figures = {}
    text = deck("model HD3, 1 MHz, 0.6 Vppd", corner, osdi, params, static_code(CODE), "0", "0",
                tran_source([(TONE, OUT_PEAK / gsrc)]),
                """tran 1n 264u 0 1n
wrdata hd3.wrdata v(OUTP)-v(OUTN)""")
    run(folder, "hd3", text)
    t, wave = read_wrdata(folder / "hd3.wrdata", ["out"])
    start, end = 200e-6, 264e-6
    figures["hd3_dbc"], fundamental = hd3_dbc(t, wave["out"], TONE, start, end)
    figures["out_peak_v"] = fundamental
    freq, dbc = spectrum_dbc(t, wave["out"], TONE, start, end)
    with open(folder / "spectrum.wrdata", "w") as handle:
        for f, d in zip(freq, dbc):
            handle.write(f"{f:.6e} {d:.6e}\n")

    text = deck("model two-tone IM3, 0.6 Vppd", corner, osdi, params, static_code(CODE), "0",
                "0", tran_source([(f, OUT_PEAK / 2 / gsrc) for f in TWO_TONE]),
                """tran 1n 300u 0 1n
wrdata im3.wrdata v(OUTP)-v(OUTN)""")
    run(folder, "im3", text)
    t, wave = read_wrdata(folder / "im3.wrdata", ["out"])
    figures["im3_dbc"] = im3_dbc(t, wave["out"], *TWO_TONE, 200e-6, 300e-6)
    return figures


def slow_settling(folder, corner, osdi, params):
    """Code 0 to 24 at 10 us in slow mode only, 10 mV per side DC at the source."""
    def gain(k):
        return f"pwl(0 0 {STEP_AT * 1e9:.1f}n 0 {STEP_AT * 1e9 + 0.1:.1f}n {{vdd}})" \
            if (CODE >> k) & 1 else "0"
    run(folder, "settle_slow", deck("model slow-mode settling, 0 to 48 dB", corner, osdi,
                                    params, gain, "0", "0",
                                    "vsp   SP    CMI dc 10m\nvsn   CMI   SN  dc 10m",
                                    """tran 100n 6m 0 1u
wrdata settle_slow.wrdata v(OUTP)-v(OUTN)"""))
    t, wave = read_wrdata(folder / "settle_slow.wrdata", ["out"])
    final = final_value(t, wave["out"], 0.5e-3)
    return {"settle_slow_ms": settle_time(t, wave["out"], STEP_AT, SETTLE_TOL, final) * 1e3,
            "final_dc_mv": final * 1e3}


RECORDS = (("high-pass response", highpass), ("distortion", distortion),
           ("slow-mode settling", slow_settling))

ROWS = (
    ("corner_slow_khz", "high-pass corner at 48 dB, slow mode, 3 dB under the passband peak",
     "kHz", "near 10"),
    ("corner_fast_khz", "high-pass corner at 48 dB, fast mode, 3 dB under the passband peak",
     "kHz", "near 700"),
    ("bw_slow_mhz", "-3 dB bandwidth at 48 dB, slow mode, from the passband peak", "MHz",
     "at least 5"),
    ("hold_droop_100hz_db", "hold mode: gain at 100 Hz against 1 MHz", "dB", ""),
    ("gain_1mhz_slow_db", "gain at 1 MHz, code 24, slow mode", "dB", ""),
    ("hd3_dbc", "HD3 at 1 MHz, 0.6 Vppd, 64-period spectrum after 200 us", "dBc",
     "at most -46 (stretch -55)"),
    ("out_peak_v", "output peak of that run, differential", "V", "0.3"),
    ("hd3_pga_dbc", "HD3 of the transistor PGA at the same corner (hd3 bench, 8 periods)",
     "dBc", "at most -46 (stretch -55)"),
    ("hd3_diff_db", "model HD3 less transistor HD3", "dB", ""),
    ("im3_dbc", "IM3, 0.9 and 1.1 MHz, 0.6 Vppd together", "dBc", ""),
    ("settle_slow_ms", "0 to 48 dB in slow mode only, 10 mV per side DC: within 20 mV of final",
     "ms", ""),
    ("final_dc_mv", "final output DC of that run", "mV", ""),
)


def transistor_hd3(path):
    """{corner: hd3_48db} from the values.csv of a signoff run of the hd3 bench."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "hd3_48db":
                try:
                    found[row["where"]] = float(row["value"])
                except (KeyError, ValueError):
                    raise RecordError(f"{path}: unreadable hd3_48db row {row}") from None
    if not found:
        raise RecordError(f"{path}: no hd3_48db row")
    return found


FAULT_FIGURES = (
    ("gm1_ms", "stage-1 Gm from the block simulation", "mS"),
    ("loop_gain1", "stage-1 loop gain T from the model's parameters", ""),
    ("model_fhp_slow_khz", "model high-pass corner at 48 dB, slow mode", "kHz"),
    ("model_fhp_fast_khz", "model high-pass corner at 48 dB, fast mode", "kHz"),
    ("pga_fhp_slow_khz", "transistor high-pass corner at 48 dB, slow mode", "kHz"),
    ("pga_fhp_fast_khz", "transistor high-pass corner at 48 dB, fast mode", "kHz"),
    ("gain_diff_db", "model gain less transistor gain at 1 MHz", "dB"),
)


def fault_figures(clean_log, fault_log):
    """{figure: (clean, fault)} from the logs of two model bench runs."""
    names = [name for name, _, _ in FAULT_FIGURES]
    clean = log_values(pathlib.Path(clean_log).read_text(), names)
    fault = log_values(pathlib.Path(fault_log).read_text(), names)
    return {name: (clean[name], fault[name]) for name in names}


def write_doc(path, results, failures, command, sources, fault=None):
    corners = list(results)
    lines = ["# Model records", "",
             f"Generated by `tools/model_records.py` from `{command}` on commit {commit()}, "
             f"{datetime.date.today().isoformat()}. Do not edit: run the command again.", "",
             "These runs are too long for CI and use the Verilog-A model (model/driftcancel.va), "
             "not the transistors. At each corner its parameters are those that the model bench "
             "took from block simulations (stage-1 op-amp from its extracted layout), written "
             "by the runs below.", ""]
    lines += ["| Corner | Parameters from |", "|---|---|"]
    lines += [f"| {corner} | `{sources[corner]}` |" for corner in corners]
    lines += ["", "## 1. Figures", "",
              "Each figure at each corner, from the model. The guide column gives the "
              "specification's figure where it names one.", "",
              "| Figure | Unit | Guide | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for key, about, unit, guide in ROWS:
        cells = [f"{results[c][key]:.4g}" if key in results[c] else "no value" for c in corners]
        lines.append(f"| {about} | {unit} | {guide} | " + " | ".join(cells) + " |")
    if fault:
        name, figures = fault
        lines += ["", "## 2. Planted fault on the model", "",
                  f"The fault `{name}` of signoff/driftcancel.toml, applied by its patch to a "
                  "copy of the project, changes pga_gm only. The model bench ran on that copy "
                  "at tt, beside the clean run above, and the fault moves the model's figures "
                  "through the Gm that the model takes from the block simulation. In CI the "
                  "fault is caught on row dcoc_loop_gain.", "",
                  "| Figure | Unit | Clean | Fault |", "|---|---|---|---|"]
        lines += [f"| {about} | {unit} | {figures[key][0]:.4g} | {figures[key][1]:.4g} |"
                  for key, about, unit in FAULT_FIGURES]
    lines += ["", "## 3. Failures" if fault else "## 2. Failures", ""]
    if failures:
        lines += ["The records below could not be made."]
        lines += ["", "| Corner | Record | Reason |", "|---|---|---|"]
        lines += [f"| {c} | {r} | {m} |" for c, r, m in failures]
    else:
        lines.append("Every record above was made at every corner.")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--osdi", type=pathlib.Path, required=True)
    parser.add_argument("--params", action="append", required=True,
                        help="CORNER=PATH of a model bench run's model_parameters.txt")
    parser.add_argument("--hd3", type=pathlib.Path, required=True,
                        help="values.csv of a signoff run of the hd3 bench at the same corners")
    parser.add_argument("--fault", nargs=3, metavar=("NAME", "CLEAN_LOG", "FAULT_LOG"),
                        help="model bench logs at tt, clean and with a planted fault")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--command", required=True)
    args = parser.parse_args()
    if not args.osdi.exists():
        sys.exit(f"model_records: {args.osdi} missing, run make model")
    results, failures, sources = {}, [], {}
    try:
        hd3_pga = transistor_hd3(args.hd3)
    except (RecordError, OSError) as err:
        hd3_pga = {}
        failures.append(("every corner", "transistor HD3", str(err)))
    for item in args.params:
        corner, _, path = item.partition("=")
        if corner not in VDD:
            sys.exit(f"model_records: unknown corner {corner!r}")
        sources[corner] = path
        results[corner] = {}
        try:
            params = read_parameters(path)
        except (RecordError, OSError) as err:
            failures.append((corner, "parameters", str(err)))
            continue
        for name, record in RECORDS:
            try:
                results[corner].update(record(args.out / corner, corner, args.osdi.resolve(),
                                              params))
            except (RecordError, MeasurementError, OSError, subprocess.SubprocessError) as err:
                failures.append((corner, name, str(err).replace("|", "/")))
        if corner in hd3_pga:
            results[corner]["hd3_pga_dbc"] = hd3_pga[corner]
            if "hd3_dbc" in results[corner]:
                results[corner]["hd3_diff_db"] = results[corner]["hd3_dbc"] - hd3_pga[corner]
        elif hd3_pga:
            failures.append((corner, "transistor HD3", f"{args.hd3}: no hd3_48db at {corner}"))
    fault = None
    if args.fault:
        try:
            fault = (args.fault[0], fault_figures(args.fault[1], args.fault[2]))
        except (MeasurementError, OSError) as err:
            failures.append(("tt", f"fault {args.fault[0]}", str(err)))
    write_doc(args.doc, results, failures, args.command, sources, fault)
    for corner in results:
        print(corner, " ".join(f"{k}={v:.4g}" for k, v in results[corner].items()))
    for failure in failures:
        print("FAILED:", *failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
