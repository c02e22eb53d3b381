#!/usr/bin/env python3
"""Second-review benches of the biquad plan"""

import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402

FIGURE = re.compile(r"^([a-z][\w.]*) = (\S+)$")
SI = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(deck, needed):
    print(f"running {deck}", file=sys.stderr, flush=True)
    try:
        text = spice.run(HERE / deck, timeout=600, log=False)
    except spice.SpiceError as error:
        fail(f"{deck}: {error}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = spice.number(match.group(1), match.group(2))
            except spice.SpiceError as error:
                fail(f"{deck}: {error} in '{line.strip()}'")

    missing = [name for name in needed if name not in figures]
    if missing:
        fail(f"{deck}: no figure for {', '.join(missing)}")
    return figures


def deck_param(deck, name):
    text = (HERE / deck).read_text()
    match = re.search(rf"\b{name}=([0-9.]+)([kmunp]?)\b", text)
    if not match:
        fail(f"{deck}: no .param {name}")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the PATH")

    # case 1: mirror poles, then the biquad with those poles as lags
    mirrors = ["p2", "p4", "q2", "q8", "n2"]
    needed = ["pfet_cgg_ac_ff", "nfet_cgg_ac_ff", "pfet_long_cgg_ac_ff", "pfet_diode_gm_ns"]
    needed += [f"mirror_{m}_{k}" for m in mirrors for k in ("pole_hz", "lag_rad", "cnode_ff")]
    mirror = run("mirror_pole.sp", needed)
    show(mirror)

    # check that the lag deck carries the poles just measured
    for param, measured in (("fp1", "p2"), ("fp2", "p4"), ("fq2", "q2"), ("fq8", "q8")):
        used = deck_param("lag_biquad.sp", param)
        pole = mirror[f"mirror_{measured}_pole_hz"]
        if abs(used / pole - 1) > 0.01:
            fail(f"lag_biquad.sp: {param} = {used:g} Hz, but the mirror run gives {pole:g} Hz")

    cases = [f"lag_q{q}_loop{a}_qota{b}" for q in (2, 8) for a in (0, 1) for b in (0, 1)]
    # A ringing case without a decrement prints a value that is not finite, which run() refuses
    lag = run("lag_biquad.sp", [f"{c}_{k}" for c in cases for k in ("q", "f0_hz")])
    show(lag)

    # compare with 1/Q = gb/g - (lag1 + lag2) and size the halving budget
    loop_lag = mirror["mirror_p2_lag_rad"] + mirror["mirror_p4_lag_rad"]
    print(f"loop_lag_rad = {loop_lag:.4g}")
    for q in (2, 8):
        damping = 1 / q - loop_lag
        predicted = 1 / damping
        print(f"formula_q{q}_q = {predicted:.4g}")
    for top in (8, 16):
        budget = 0.1 / 1.2 / (top / 2)
        print(f"halving_lag_budget_to_q{top}_rad = {budget:.4g}")
        print(f"halving_lag_excess_to_q{top} = {loop_lag / budget:.3g}")

    # case 2: the plan's Q law at a fixed Q bias, and the behavioural run
    iq = 20e-9
    for f0 in (1e3, 5e3, 10e3):
        ibias = 10.6e-9 * f0 / 5e3
        print(f"plan_q_at_{f0 / 1e3:g}khz = {4 * ibias / iq:.4g}")
    tune = run("q_tuning.sp", [f"tune_f0_{f}_q" for f in ("1k", "5k", "10k")])
    show(tune)

    # case 3: leakage at fs, 85 C against the servo's tails
    leak = run("servo_leakage.sp", ["leak_pfet_w2_l20_pa", "tail_g100_pa", "tail_g4000_pa",
                                    "servo_copy_gain", "servo_diode_vsg_mv"])
    show(leak)
    side = leak["tail_g100_pa"] / 2
    print(f"leak_over_servo_side = {leak['leak_pfet_w2_l20_pa'] / side:.3g}")

    # case 4: THD per mode, the plan's set against the set with AP at f0/10
    ranges = ("1", "3.5", "10")
    points = ["lp_500hz", "hp_50000hz", "bp_5000hz", "br_500hz", "ap_500hz", "ap_5000hz", "ap_50000hz"]
    thd = run("thd_tanh.sp", [f"thd_range{r}_{p}_pct" for r in ranges for p in points])
    show(thd)
    plan_set = ["lp_500hz", "br_500hz", "bp_5000hz", "ap_5000hz", "hp_50000hz"]
    for r in ranges:
        worst_plan = max(thd[f"thd_range{r}_{p}_pct"] for p in plan_set)
        worst_all = max(thd[f"thd_range{r}_{p}_pct"] for p in points)
        print(f"thd_range{r}_worst_plan_set_pct = {worst_plan:.4g}")
        print(f"thd_range{r}_worst_with_ap_f0_10_pct = {worst_all:.4g}")

    print("done", file=sys.stderr)


if __name__ == "__main__":
    main()
