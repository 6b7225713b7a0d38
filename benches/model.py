#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Verilog-A model against the transistor PGA
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from decks import (LOAD, ROOT, SUPPLY, MeasurementError, header, report, run, source,
                   static_deck, ties_file)
from meas.model import (band_edges, cubic_coefficient, input_capacitances, ladder_ratio,
                        line_capacitance, log_values, one_pole, swing, switch_resistance,
                        transconductance)
from meas.spectrum import hd3_dbc
from meas.waves import figure, read_wrdata

CODE = 24
TONE = 1e6
OUT_PEAK = 0.3
TAPS = range(13)
FIT_BAND = (1e6, 100e6)
R3_SECTIONS = 8

# op-amp loads per side besides the ladders: bench load, stage routing
BENCH_LOAD_R  = 2e3
BENCH_LOAD_C  = 100e-15
STAGE1_LOAD_C = 20e-15
STAGE2_LOAD_C = 8e-15


# ---------------------------------------------------------------------------
# stage instances of the top level
# ---------------------------------------------------------------------------
def stage_parameters():
    """rt and gm of xstage1 and xstage2 as ip/driftcancel.spice sets them."""
    text = (ROOT / "ip" / "driftcancel.spice").read_text()
    found = {}
    for stage in (1, 2):
        match = re.search(rf"^xstage{stage}\b(?:.*\n\+)*.*?\brt=(\S+)\s+gm=(\S+)", text, re.M)
        if not match:
            raise MeasurementError(f"ip/driftcancel.spice: no xstage{stage} with rt= and gm=")
        found[stage] = match[1], match[2]
    return found


# ---------------------------------------------------------------------------
# block decks
# ---------------------------------------------------------------------------
def ladder_deck(stages):
    sel = " ".join(f"SEL{k}" for k in TAPS)
    lines = [f"ladder taps of both stages\n{header(levels=False)}", "vdd  VDD 0 {vdd}"]
    for stage, (rt, _) in stages.items():
        lines += [f"* stage {stage} string pair, 100 mV across each string",
                  f"vi{stage}p I{stage}P 0 {{vdd/3+0.05}}",
                  f"vi{stage}n I{stage}N 0 {{vdd/3-0.05}}",
                  f"vo{stage}p O{stage}P 0 {{vdd/3+0.05}}",
                  f"vo{stage}n O{stage}N 0 {{vdd/3-0.05}}",
                  f"xl{stage} VDD 0 I{stage}P I{stage}N O{stage}P O{stage}N G{stage}P G{stage}N",
                  f"+ {sel} pga_ladder rt={rt}"]
        lines += [f"ivg{stage}p 0 G{stage}P dc 0 ac 1",
                  f"ivg{stage}n 0 G{stage}N dc 0 ac 1 180"]
    lines += ["* tap selects"] + [f"vs{k} SEL{k} 0 0" for k in TAPS]
    probes = []
    for stage in stages:
        probes += [f"let vg{stage}p_$kk = v(G{stage}P)", f"let vg{stage}n_$kk = v(G{stage}N)",
                   f"let is{stage}p_$kk = -i(vi{stage}p)", f"let is{stage}n_$kk = i(vi{stage}n)",
                   f"print vg{stage}p_$kk vg{stage}n_$kk is{stage}p_$kk is{stage}n_$kk"]
    body = "\n  ".join(probes)
    lines.append(f"""
.control
set numdgt=10
op
let vddv = v(VDD)
set vddv = "$&vddv"
set kk = 0
repeat 13
  alter vs$kk dc = $vddv
  op
  {body}
  alter vs$kk dc = 0
  let next = $kk + 1
  set kk = "$&next"
end
let vcm_ends = v(I1P) - 0.05
print vcm_ends
* tap 12 with every string end at VCM, as in the stage: switch resistance
* from 2 uA pushed into VGP, then the virtual-ground capacitance
set vcmv = "$&vcm_ends"
alter vs12 dc = $vddv
alter vi1p dc = $vcmv
alter vi1n dc = $vcmv
alter vo1p dc = $vcmv
alter vo1n dc = $vcmv
alter vi2p dc = $vcmv
alter vi2n dc = $vcmv
alter vo2p dc = $vcmv
alter vo2n dc = $vcmv
dc ivg1p 0 2u 2u
let rvg1 = (v(G1P)[1] - v(G1P)[0])/2u
print rvg1
dc ivg2p 0 2u 2u
let rvg2 = (v(G2P)[1] - v(G2P)[0])/2u
print rvg2
ac lin 1 1meg 1meg
let cvg1_lad = imag(1/v(G1P))/(2*pi*1e6)
let cvg2_lad = imag(1/v(G2P))/(2*pi*1e6)
print cvg1_lad cvg2_lad
.endc
.end
""")
    return "\n".join(lines)


def ladder_parameters(log, stages):
    names = ["vcm_ends", "cvg1_lad", "cvg2_lad", "rvg1", "rvg2"]
    for stage in stages:
        names += [f"{kind}{stage}{side}_{k}"
                  for k in TAPS for kind in ("vg", "is") for side in "pn"]
    values = log_values(log, names)
    vcm = values["vcm_ends"]
    params = {}
    for stage in stages:
        for k in TAPS:
            ratios = [ladder_ratio(vcm + 0.05, values[f"vg{stage}p_{k}"], vcm - 0.05),
                      ladder_ratio(vcm - 0.05, values[f"vg{stage}n_{k}"], vcm + 0.05)]
            params[f"ratio{stage}_{k}"] = float(np.mean(ratios))
        currents = [values[f"is{stage}{side}_{k}"] for k in TAPS for side in "pn"]
        if min(currents) <= 0:
            raise MeasurementError(f"stage {stage} string current not positive")
        params[f"rt{stage}"] = 0.1 / float(np.mean(currents))
        params[f"cvg{stage}_ladder"] = values[f"cvg{stage}_lad"]
        params[f"ron{stage}"] = switch_resistance(values[f"rvg{stage}"], params[f"rt{stage}"],
                                                  params[f"ratio{stage}_12"])
    return params


def loads(params):
    """Per-side load of each op-amp at code 24: its own R2, then the next stage's R1 or the
    bench load, with the routing and bench capacitance."""
    r1 = {s: params[f"rt{s}"] / (1 + params[f"ratio{s}_12"]) for s in (1, 2)}
    r2 = {s: params[f"rt{s}"] - r1[s] for s in (1, 2)}
    return {1: (parallel(r2[1], r1[2]), STAGE1_LOAD_C),
            2: (parallel(r2[2], BENCH_LOAD_R), BENCH_LOAD_C + STAGE2_LOAD_C)}


def parallel(*resistors):
    return 1 / sum(1 / r for r in resistors)


def opamp_deck(load):
    lines = [f"op-amps open loop, loaded as each stage\n{header(levels=False)}", SUPPLY,
             "xbias VDD 0 IBIAS IB1 IB2 IBG1 IBG2 VCM pga_bias",
             "* transconductor bias sinks idle into the supply",
             "vbg1 VDD IBG1 0", "vbg2 VDD IBG2 0"]
    for stage, (resistance, cap) in load.items():
        lines.append(f"""
* stage-{stage} op-amp: DC feedback through 1 G, signal through 1 F (bench only)
vs{stage}p S{stage}P 0 dc 0 ac 0.5 sin(0 0 1meg)
vs{stage}n S{stage}N 0 dc 0 ac -0.5 sin(0 0 1meg 0 0 180)
cs{stage}p S{stage}P I{stage}P 1
cs{stage}n S{stage}N I{stage}N 1
rf{stage}p O{stage}N I{stage}P 1g
rf{stage}n O{stage}P I{stage}N 1g
xop{stage} VDD 0 I{stage}P I{stage}N O{stage}P O{stage}N VCM IB{stage} pga_opamp
rl{stage}p O{stage}P L{stage} {resistance:.6g}
rl{stage}n O{stage}N L{stage} {resistance:.6g}
cl{stage}p O{stage}P 0 {cap:.6g}
cl{stage}n O{stage}N 0 {cap:.6g}""")
    lines.append(f"""
.control
set numdgt=10
op
let vout1_off = v(O1P) - v(O1N)
let vout2_off = v(O2P) - v(O2N)
let vocm1_err = (v(O1P) + v(O1N))/2 - v(VCM)
let vocm2_err = (v(O2P) + v(O2N))/2 - v(VCM)
print vout1_off vout2_off vocm1_err vocm2_err
ac dec 20 10 1g
let a1 = (v(O1P) - v(O1N)) / (v(I1P) - v(I1N))
let a2 = (v(O2P) - v(O2N)) / (v(I2P) - v(I2N))
wrdata opamp_ac.wrdata real(a1) imag(a1) real(a2) imag(a2)
let iin1 = -i(vs1p) - (v(I1P) - v(O1N))/1g
let iin2 = -i(vs2p) - (v(I2P) - v(O2N))/1g
wrdata opamp_in1.wrdata real(iin1) imag(iin1) real(v(I1P)) imag(v(I1P)) real(v(O1N)) imag(v(O1N))
wrdata opamp_in2.wrdata real(iin2) imag(iin2) real(v(I2P)) imag(v(I2P)) real(v(O2N)) imag(v(O2N))
ac lin 1 1meg 1meg
let a1m1 = abs((v(O1P) - v(O1N)) / (v(I1P) - v(I1N)))
let a1m2 = abs((v(O2P) - v(O2N)) / (v(I2P) - v(I2N)))
let vin1 = {OUT_PEAK / 2}/a1m1
let vin2 = {OUT_PEAK / 2}/a1m2
print a1m1 a1m2
let big1 = 20*vin1
let big2 = 20*vin2
set big1 = "$&big1"
set big2 = "$&big2"
alter @vs1p[sin] = [ 0 $&vin1 1meg ]
alter @vs1n[sin] = [ 0 $&vin1 1meg 0 0 180 ]
alter @vs2p[sin] = [ 0 $&vin2 1meg ]
alter @vs2n[sin] = [ 0 $&vin2 1meg 0 0 180 ]
save v(O1P) v(O1N) v(O2P) v(O2N)
tran 1n 8u 3u 1n
wrdata opamp_tran.wrdata v(O1P)-v(O1N) v(O2P)-v(O2N)
* swing: overdriven 20 times
alter @vs1p[sin] = [ 0 $big1 1meg ]
alter @vs1n[sin] = [ 0 $big1 1meg 0 0 180 ]
alter @vs2p[sin] = [ 0 $big2 1meg ]
alter @vs2n[sin] = [ 0 $big2 1meg 0 0 180 ]
tran 1n 3u 1u 1n
wrdata opamp_clip.wrdata v(O1P)-v(O1N) v(O2P)-v(O2N)
.endc
.end
""")
    return "\n".join(lines)


def opamp_parameters(folder, log):
    values = log_values(log, ["vout1_off", "vout2_off", "vocm1_err", "vocm2_err"])
    freq, wave = read_wrdata(os.path.join(folder, "opamp_ac.wrdata"), ["r1", "i1", "r2", "i2"])
    t, out = read_wrdata(os.path.join(folder, "opamp_tran.wrdata"), ["o1", "o2"])
    params, info = {}, {}
    for stage in (1, 2):
        if abs(values[f"vocm{stage}_err"]) > 0.05:
            raise MeasurementError(f"stage-{stage} op-amp output CM off VCM")
        gain = wave[f"r{stage}"] + 1j * wave[f"i{stage}"]
        a0, gbw = one_pole(freq, gain, TONE)
        hd3, fundamental = hd3_dbc(t, out[f"o{stage}"], TONE, 4e-6, 8e-6)
        if abs(fundamental - OUT_PEAK) > 0.1 * OUT_PEAK:
            raise MeasurementError(f"stage-{stage} op-amp output {fundamental:g} V peak, "
                                   f"not {OUT_PEAK} V")
        params[f"a0_{stage}"] = a0
        params[f"gbw{stage}"] = gbw
        params[f"a3_{stage}"] = cubic_coefficient(hd3, fundamental)
        params[f"vos{stage}"] = values[f"vout{stage}_off"] * (1 + a0) / a0
        _, inputs = read_wrdata(os.path.join(folder, f"opamp_in{stage}.wrdata"),
                                ["ir", "ii", "vr", "vi", "or", "oi"])
        fit = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
        cin, cf = input_capacitances(freq[fit], (inputs["ir"] + 1j * inputs["ii"])[fit],
                                     (inputs["vr"] + 1j * inputs["vi"])[fit],
                                     (inputs["or"] + 1j * inputs["oi"])[fit])
        params[f"cf{stage}"] = cf
        params[f"cvg{stage}_opamp"] = cin
        info[f"hd3ol{stage}_dbc"] = hd3
    t, out = read_wrdata(os.path.join(folder, "opamp_clip.wrdata"), ["o1", "o2"])
    for stage in (1, 2):
        params[f"vswing{stage}"] = swing(t, out[f"o{stage}"], t[-1] - 1 / TONE)
    return params, info


def loop_deck(stages):
    return f"""transconductors, offset filter and bias
{header(levels=False)}
{SUPPLY}
xbias VDD 0 IBIAS IBO1 IBO2 IBG1 IBG2 VCM pga_bias
* op-amp bias sinks idle into the supply
vbo1 VDD IBO1 0
vbo2 VDD IBO2 0

* The held nodes follow VCM through a buffer (bench only): the divider
* cannot take the transconductors' output currents.
ecm  CM  0 VCM 0 1

* transconductors: outputs held at VCM, inputs VCM +- vd/2
vd   VD  0 dc 0 ac 1
ep   GIP CM VD 0 0.5
en   GIN CM VD 0 -0.5
vg1p G1P CM dc 0 ac 0
vg1n G1N CM dc 0 ac 0
xgm1 VDD 0 GIP GIN G1P G1N IBG1 VCM pga_gm gm={stages[1][1]}
vg2p G2P CM dc 0 ac 0
vg2n G2N CM dc 0 ac 0
xgm2 VDD 0 GIP GIN G2P G2N IBG2 VCM pga_gm gm={stages[2][1]}

* R3 slow and slow plus fast: outputs 10 mV either side of VCM, LPP/LPN held
vhi  HI  0 {{vdd}}
vsop SOP CM dc 0.01 ac 0.5
vson SON CM dc -0.01 ac 0.5 180
vslp SLP CM 0
vsln SLN CM 0
xs   VDD 0 SOP SON SLP SLN VCM 0 0 pga_dcoc_filter
vfop FOP CM 0.01
vfon FON CM -0.01
vflp FLP CM 0
vfln FLN CM 0
xf   VDD 0 FOP FON FLP FLN VCM HI 0 pga_dcoc_filter

* C0 from a differential drive of LPP/LPN
vclp CLP CM dc 0 ac 0.5
vcln CLN CM dc 0 ac 0.5 180
xc   VDD 0 CM CM CLP CLN VCM 0 0 pga_dcoc_filter

* VCM output resistance: a second operating point with 1 uA pulled out
ivcm VCM 0 0

.control
set numdgt=10
op
let vcm_v = v(VCM)
let vdd_v = v(VDD)
let is_slow = (-i(vsop) + i(vson))/2
let is_fast = (-i(vfop) + i(vfon))/2
print vcm_v vdd_v is_slow is_fast
alter ivcm dc = 1u
op
let vcm_1u = v(VCM)
print vcm_1u
alter ivcm dc = 0
dc vd -0.4 0.4 0.002
let idiff1 = i(vg1n) - i(vg1p)
let idiff2 = i(vg2n) - i(vg2p)
wrdata gm_dc.wrdata idiff1 idiff2
ac lin 1 1k 1k
let y3_re = real(i(vslp))/0.5
let y3_im = imag(i(vslp))/0.5
print y3_re y3_im
ac lin 1 100k 100k
let c0_f = imag(-i(vclp))/(2*pi*100e3)
let cgm_f = imag(i(en) - i(ep))/(2*2*pi*100e3)
print c0_f cgm_f
* transconductor outputs driven apart, inputs at rest
alter @vd[acmag] = 0
alter @vg1p[acmag] = 0.5
alter @vg1n[acmag] = 0.5
alter @vg1n[acphase] = 180
alter @vg2p[acmag] = 0.5
alter @vg2n[acmag] = 0.5
alter @vg2n[acphase] = 180
ac lin 1 1meg 1meg
let yo1 = -i(vg1p)/0.5
let yo2 = -i(vg2p)/0.5
let gout1 = real(yo1)
let gout2 = real(yo2)
let cout1 = imag(yo1)/(2*pi*1e6)
let cout2 = imag(yo2)/(2*pi*1e6)
print gout1 gout2 cout1 cout2
.endc
.end
"""


def loop_parameters(folder, log):
    values = log_values(log, ["vcm_v", "vdd_v", "is_slow", "is_fast", "vcm_1u", "c0_f", "cgm_f",
                              "y3_re", "y3_im", "gout1", "gout2", "cout1", "cout2"])
    if min(values["is_slow"], values["is_fast"] - values["is_slow"]) <= 0:
        raise MeasurementError("R3 currents not positive")
    r3s = 0.01 / values["is_slow"]
    r3f = 0.01 / (values["is_fast"] - values["is_slow"])
    _, c3 = line_capacitance(1e3, complex(values["y3_re"], values["y3_im"]), R3_SECTIONS)
    params = {"r3s": r3s, "r3f": r3f, "c3": c3, "c0": values["c0_f"], "cgm": values["cgm_f"],
              "vcm_share": values["vcm_v"] / values["vdd_v"],
              "rvcm": (values["vcm_v"] - values["vcm_1u"]) / 1e-6}
    vd, wave = read_wrdata(os.path.join(folder, "gm_dc.wrdata"), ["i1", "i2"])
    for stage in (1, 2):
        gm, vos, limit = transconductance(vd, wave[f"i{stage}"], 0.004)
        params[f"gm{stage}"], params[f"vosgm{stage}"], params[f"imax{stage}"] = gm, vos, limit
    if params["c0"] <= 0 or params["rvcm"] <= 0:
        raise MeasurementError("C0 or VCM resistance not positive")
    for stage in (1, 2):
        params[f"gvg{stage}"] = values[f"gout{stage}"]
        params[f"cvg{stage}_gm"] = values[f"cout{stage}"]
    return params


# ---------------------------------------------------------------------------
# gain at 1 MHz, transistors and model
# ---------------------------------------------------------------------------
GAIN_PRINT = """let gain = (v(OUTP) - v(OUTN)) / (v(INP) - v(INN))
let gain_re = real(gain)
let gain_im = imag(gain)
print gain_re gain_im"""


SWEEP = """ac dec 20 10 1g
let mag = db((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
wrdata sweep.wrdata mag"""


def pga_deck(ties, fast=False):
    mode = "fast" if fast else "slow"
    return static_deck(f"transistor PGA at code {CODE}, {mode} mode", CODE, ties,
                       f"set numdgt=10\nac lin 1 1meg 1meg\n{GAIN_PRINT}\n{SWEEP}", fast=fast)


def model_deck(osdi, params, fast=False):
    pins = "\n".join(f"vg{k}   GAIN{k} 0 " + ("{vdd}" if (CODE >> k) & 1 else "0")
                     for k in range(4, -1, -1))
    items = [f"{name}={value:.9g}" for name, value in params.items()]
    rows = "\n".join("+ " + " ".join(items[i:i + 4]) for i in range(0, len(items), 4))
    mode = "fast" if fast else "slow"
    return f"""Verilog-A model at code {CODE}, {mode} mode
{header(levels=False)}
vdd   VDD   0 {{vdd}}

{source()}
{LOAD}
* gain code, {mode} mode, no hold
{pins}
vfast FAST  0 {"{vdd}" if fast else "0"}
vhold HOLD  0 0

ndut  VDD 0 INP INN OUTP OUTN VCM GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 FAST HOLD pga_model
{rows}
.model pga_model driftcancel

.control
pre_osdi {osdi}
set numdgt=10
op
ac lin 1 1meg 1meg
{GAIN_PRINT}
{SWEEP}
.endc
.end
"""


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise MeasurementError("openvaf not found")
    osdi = os.path.join(folder, "driftcancel.osdi")
    done = subprocess.run([openvaf, str(ROOT / "model" / "driftcancel.va"), "-o", osdi],
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "openvaf.log"), "w") as handle:
        handle.write(text)
    complaint = re.search(r"(?i)\b(error|warning)\b", text)
    if done.returncode != 0 or not os.path.exists(osdi) or complaint:
        raise MeasurementError(f"openvaf: {text.strip()[:300]}")
    return osdi


def gain(log):
    values = log_values(log, ["gain_re", "gain_im"])
    return complex(values["gain_re"], values["gain_im"])


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def parameters(folder):
    """Model parameters from the block simulations, and the block figures beside them."""
    stages = stage_parameters()
    params, info = {}, {}

    blocks = os.path.join(folder, "ladder")
    log = run(blocks, "ladder", ladder_deck(stages), static=True)
    params.update(ladder_parameters(log, stages))

    blocks = os.path.join(folder, "opamp")
    log = run(blocks, "opamp", opamp_deck(loads(params)), static=True)
    found, info = opamp_parameters(blocks, log)
    params.update(found)

    blocks = os.path.join(folder, "loop")
    log = run(blocks, "loop", loop_deck(stages), static=True)
    params.update(loop_parameters(blocks, log))

    # each virtual ground carries the switches, the op-amp input and the Gm output
    for stage in (1, 2):
        params[f"cvg{stage}"] = sum(params.pop(f"cvg{stage}_{block}")
                                    for block in ("ladder", "opamp", "gm"))

    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.writelines(f"{name} = {value:.9g}\n" for name, value in params.items())
    return params, info


def responses(folder, params):
    """Gain at 1 MHz, DC gain and band edges from the passband peak, of the transistor
    PGA and of the model, in slow and in fast mode."""
    found, osdi = {}, None
    for mode, fast in (("slow", False), ("fast", True)):
        suffix = "" if mode == "slow" else "_fast"
        pga_dir = os.path.join(folder, "pga" + suffix)
        os.makedirs(pga_dir, exist_ok=True)
        pga = gain(run(pga_dir, "pga", pga_deck(ties_file(pga_dir, CODE), fast), static=True))

        model_dir = os.path.join(folder, "model" + suffix)
        os.makedirs(model_dir, exist_ok=True)
        osdi = osdi or compile_model(model_dir)
        model = gain(run(model_dir, "model", model_deck(osdi, params, fast), static=True))

        for name, run_dir, at_tone in (("model", model_dir, model), ("pga", pga_dir, pga)):
            freq, sweep = read_wrdata(os.path.join(run_dir, "sweep.wrdata"), ["mag"])
            lower, upper = band_edges(freq, sweep["mag"], float(np.max(sweep["mag"])))
            found[name, mode] = {"tone": at_tone, "dc_db": sweep["mag"][0], "lower": lower,
                                 "upper": upper}
    return found


def error_pct(model, pga):
    return 100 * abs(model / pga - 1)


def figures(params, info, found):
    model, pga = found["model", "slow"]["tone"], found["pga", "slow"]["tone"]
    model_db, pga_db = 20 * np.log10(abs(model)), 20 * np.log10(abs(pga))
    lines = [figure("gain_diff_db", abs(model_db - pga_db)),
             figure("model_gain_db", model_db),
             figure("pga_gain_db", pga_db),
             figure("phase_diff_deg", np.degrees(np.angle(model / pga)))]
    for name in ("model", "pga"):
        slow, fast = found[name, "slow"], found[name, "fast"]
        lines += [figure(f"{name}_dc_db", slow["dc_db"]),
                  figure(f"{name}_fhp_slow_khz", slow["lower"] / 1e3),
                  figure(f"{name}_fhp_fast_khz", fast["lower"] / 1e3),
                  figure(f"{name}_bw_mhz", slow["upper"] / 1e6)]
    for key, mode, edge in (("fhp_slow", "slow", "lower"), ("fhp_fast", "fast", "lower"),
                            ("bw", "slow", "upper")):
        lines.append(figure(f"{key}_err_pct", error_pct(found["model", mode][edge],
                                                         found["pga", mode][edge])))

    for s in (1, 2):
        ratio = params[f"ratio{s}_12"]
        r2 = params[f"rt{s}"] * ratio / (1 + ratio)
        loop_gain = params[f"gm{s}"] * (r2 + params[f"ron{s}"] * (1 + ratio))
        lines += [figure(f"ratio{s}_12_db", 20 * np.log10(ratio)),
                  figure(f"rt{s}_kohm", params[f"rt{s}"] / 1e3),
                  figure(f"a0_{s}_db", 20 * np.log10(params[f"a0_{s}"])),
                  figure(f"gbw{s}_mhz", params[f"gbw{s}"] / 1e6),
                  figure(f"hd3ol{s}_dbc", info[f"hd3ol{s}_dbc"]),
                  figure(f"a3_{s}", params[f"a3_{s}"]),
                  figure(f"vos{s}_mv", params[f"vos{s}"] * 1e3),
                  figure(f"gm{s}_ms", params[f"gm{s}"] * 1e3),
                  figure(f"ron{s}_ohm", params[f"ron{s}"]),
                  figure(f"loop_gain{s}", loop_gain),
                  figure(f"vosgm{s}_mv", params[f"vosgm{s}"] * 1e3),
                  figure(f"imax{s}_ua", params[f"imax{s}"] * 1e6),
                  figure(f"cf{s}_ff", params[f"cf{s}"] * 1e15),
                  figure(f"cvg{s}_ff", params[f"cvg{s}"] * 1e15),
                  figure(f"gvg{s}_us", params[f"gvg{s}"] * 1e6),
                  figure(f"vswing{s}_v", params[f"vswing{s}"])]

    lines += [figure("r3s_mohm", params["r3s"] / 1e6), figure("r3f_kohm", params["r3f"] / 1e3),
              figure("c3_pf", params["c3"] * 1e12), figure("c0_pf", params["c0"] * 1e12),
              figure("cgm_pf", params["cgm"] * 1e12),
              figure("vcm_share", params["vcm_share"]),
              figure("rvcm_kohm", params["rvcm"] / 1e3)]
    return lines


def measure():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    params, info = parameters(folder)
    lines = figures(params, info, responses(folder, params))
    return lines


def main():
    return report(measure, (MeasurementError, OSError, subprocess.SubprocessError))


if __name__ == "__main__":
    sys.exit(main())
