#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ac.py  gain of every code at 1 MHz and 48 dB bandwidth
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from decks import MeasurementError, report, run, static_deck, ties_file
from meas.gain import step_error, upper_3db
from meas.waves import figure, read_wrdata


def deck(code, ties, sweep):
    analysis = "ac dec 20 1k 1g" if sweep else "ac lin 1 1meg 1meg"
    return static_deck(f"ac at code {code}", code, ties, f"""{analysis}
let gain = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
wrdata gain.wrdata gain""")


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    gains, lines = [], []
    for code in range(25):
        run_dir = os.path.join(folder, f"code{code}")
        os.makedirs(run_dir, exist_ok=True)
        ties = ties_file(run_dir, code)
        run(run_dir, "ac", deck(code, ties, sweep=False), static=True)
        freq, wave = read_wrdata(os.path.join(run_dir, "gain.wrdata"), ["gain"],
                                  min_rows=1)
        if freq.size != 1 or abs(freq[0] - 1e6) > 1:
            raise MeasurementError(f"code {code}: no single point at 1 MHz")
        gains.append(20 * np.log10(wave["gain"][0]))
        lines.append(figure(f"gain_c{code}_db", gains[-1]))
    worst, step = step_error(gains)
    lines += [figure("step_err_db", worst), figure("worst_step_from_code", step),
              figure("gain_err_c24_db", gains[24] - 48.0)]
    run_dir = os.path.join(folder, "sweep24")
    os.makedirs(run_dir, exist_ok=True)
    run(run_dir, "ac", deck(24, ties_file(run_dir, 24), sweep=True), static=True)
    freq, wave = read_wrdata(os.path.join(run_dir, "gain.wrdata"), ["gain"])
    lines.append(figure("bw48_mhz", upper_3db(freq, 20 * np.log10(wave["gain"]), 1e6) / 1e6))
    return lines


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
