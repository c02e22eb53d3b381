#!/usr/bin/env python3
# Servo block characterisation

import argparse
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import make_decks as decks  # noqa: E402
from bhiquad import spice  # noqa: E402
from bhiquad.circuits import clamp  # noqa: E402
from bhiquad.pdk.sky130 import MISMATCH, model_header  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20.0, 27.0, 85.0)
VCM = 0.7
HOT = 85.0
ROOM = 27.0
FLOOR_CORNER = "fs"
WINDOW_CORNERS = ("fs", "sf")
SEEDS = tuple(range(1, 9))
DEFAULT_OUT = ROOT / "build" / "servo"

# Read the figures against these limits and assumptions
LEAK = 10e-12
WINDOW_MV = 10.0
WINDOW_SIGMAS = 4.0
ROOM_UT = 4.0
NEED_PCT = 76.0

# Set each candidate's target gain as a share of g
INTEGRAL_SHARE = {"direct16": 1 / 16, "direct8": 1 / 8, "divider8": 1 / 8, "cascode16": 1 / 16, "mirror15": 1 / 15}
OUTPUT_SHARE = {"plain": 1.0, "triode": 1 / 8, "diode": 1 / 8, "well": 1 / 7, "well_diode": 1 / 7}

# Gate areas for the Pelgrom figure, um2: pair device, then (pfet, nfet) terms whose relative
# current error counts once each, and the factor of the pair's n Ut that turns that error into
# input volts. A stage that takes only the B side of its pair counts its bias errors twice.
PELGROM = {
    "direct16": {"pair": 64.0, "pfet": (("p_w042_l320", 134.4), ("p_w042_l160", 67.2)),
                 "nfet": (("n_w1_l16", 16.0), ("n_w1_l16", 16.0)), "scale": 2.0},
    "direct8": {"pair": 64.0, "pfet": (("p_w042_l320", 134.4), ("p_w042_l160", 67.2)),
                "nfet": (("n_w1_l16", 32.0), ("n_w1_l16", 32.0)), "scale": 2.0},
    "divider8": {"pair": 64.0, "pfet": (("p_w042_l80", 33.6), ("p_w042_l320", 134.4),
                                        ("p_w042_l80", 33.6), ("p_w042_l320", 134.4)),
                 "nfet": (("n_w1_l16", 16.0), ("n_w1_l16", 16.0)), "scale": 1.0},
    "cascode16": {"pair": 64.0, "pfet": (("p_w042_l320", 134.4), ("p_w042_l160", 67.2)),
                  "nfet": (("n_w1_l16", 64.0), ("n_w1_l16", 64.0)), "scale": 2.0},
    "mirror15": {"pair": 320.0, "pfet": (("p_w042_l1280", 537.6), ("p_w042_l1280", 537.6)), "nfet": (),
                 "scale": 1.0, "pair_size": "n_w1_l160"},
}

OUTPUT_FIGURES = decks.OUTPUT_FIGURES
CLAMP_FIGURES = decks.CLAMP_FIGURES
CLAMP_BANDS = ("narrow", "wide")


class CharacterisationError(Exception):
    """A run failed or a figure the summary needs is missing or unreadable."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# Run the decks

@dataclass(frozen=True)
class Job:
    deck: str
    corner: str
    temp: float
    seed: int = 0

    @property
    def name(self):
        text = f"{self.deck}_{self.corner}_{self.temp:g}"
        return f"{text}_seed{self.seed}" if self.seed else text


def jobs():
    found = [Job("leakage", corner, HOT) for corner in CORNERS] + [Job("leakage", "tt", ROOM)]
    for deck in ("integral", "output", "clamp"):
        found += [Job(deck, corner, temp) for corner in CORNERS for temp in TEMPERATURES]
    found += [Job(f"mismatch_{name}", "tt_mm", ROOM, seed) for name in decks.INTEGRAL for seed in SEEDS]
    return found


def point_text(job):
    lines = [f".temp {job.temp:g}", f".csparam ut={thermal_voltage(job.temp):.8e}"]
    if job.seed:
        lines.append(f".option seed={job.seed}")
    return "\n".join(lines) + "\n"


def run_job(job, out, timeout=300):
    """Run one deck at its corner, temperature and seed in a folder of its own."""
    folder = Path(out) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = HERE / f"{job.deck}.sp"
    if not deck.is_file():
        raise CharacterisationError(f"no deck {deck}")
    try:
        (folder / "models.spice").write_text(model_header(job.corner))
    except ValueError as error:
        raise CharacterisationError(f"{job.name}: {error}") from None
    (folder / "point.spice").write_text(point_text(job))
    (folder / deck.name).write_text(deck.read_text())
    try:
        return spice.run(folder / deck.name, timeout=timeout)
    except spice.SpiceError as error:
        raise CharacterisationError(f"{job.name}: {error}") from None


# Name the figures each deck prints

def expected(deck):
    levels = [level for level, _ in decks.LEVELS]
    if deck == "leakage":
        return [f"{kind}_{size[0]}{unit}" for size in decks.SIZES
                for kind, unit in (("off", "_pa"), ("vds_ratio", ""), ("floor", "_pa"), ("gm_floor", "_ns"),
                                   ("n", ""), ("vgs_floor", ""), ("off_estimate", "_pa"))]
    if deck == "integral":
        names = [f"{level}_{figure}" for level in levels for figure in ("n_ref", "g_ns")]
        for name in decks.INTEGRAL:
            for level in levels:
                names += [f"{name}_{level}_{device}_pa" for device, *_ in decks.INTEGRAL_DEVICES[name]]
                names += [f"{name}_{level}_{device}_room_ut" for device, *_ in decks.INTEGRAL_ROOM[name]]
                names += [f"{name}_{level}_{figure}" for figure in ("gi_ns", "offset_mv", "gout_ps", "bottom_v",
                                                                    "top_v")]
        return names
    if deck == "output":
        names = [f"{level}_{figure}" for level in levels for figure in ("n_ref", "g_ns")]
        for name in decks.OUTPUT:
            for level in levels:
                names += [f"{name}_{level}_{device}_pa" for device, *_ in decks.OUTPUT_DEVICES[name]]
                names += [f"{name}_{level}_{device}_room_ut" for device, *_ in decks.OUTPUT_ROOM[name]]
                names += [f"{name}_{level}_{figure}" for figure in OUTPUT_FIGURES]
        return names
    if deck == "clamp":
        names = []
        for level in levels:
            names += [f"clamp_{level}_{figure}" for figure in CLAMP_FIGURES]
            for side in decks.CLAMP_SIDES:
                names += [f"clamp_{level}_{side}_{device}_pa" for device, *_ in decks.CLAMP_DEVICES]
                names += [f"clamp_{level}_{side}_{device}_room_ut" for device, *_ in decks.CLAMP_ROOM]
        return names + [f"clamp_{band}_leak_pa" for band in CLAMP_BANDS]
    raise CharacterisationError(f"no figure list for deck {deck!r}")


def read(deck, text, samples=decks.MISMATCH_SAMPLES):
    """The figures of one run; a mismatch run gives its candidate's list of offsets."""
    try:
        if not deck.startswith("mismatch_"):
            return spice.figures(text, expected(deck))
        name = deck.removeprefix("mismatch_")
        if name not in decks.INTEGRAL:
            raise CharacterisationError(f"no integral stage {name!r}")
        words = spice.printed(text).get(f"{name}_offset_mv", [])
        if len(words) != samples:
            raise CharacterisationError(f"{name}_offset_mv: expected {samples} values, found {len(words)}")
        return {name: [spice.number(f"{name}_offset_mv", word) for word in words]}
    except spice.SpiceError as error:
        raise CharacterisationError(str(error)) from None


def run_all(out, workers=2, timeout=300):
    """Every job, at most WORKERS at a time, each one ngspice thread."""
    results = {}
    todo = jobs()
    started = time.monotonic()

    def one(job):
        text = run_job(job, out, timeout)
        figures = read(job.deck, text)
        progress(f"done {job.name} ({time.monotonic() - started:.1f} s)")
        return job, figures

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, figures in pool.map(one, todo):
            results[job] = figures
    return results


# Pick the worst

def least(items):
    """The (value, where) pair with the least value."""
    items = list(items)
    if not items:
        raise CharacterisationError("no value to pick from")
    return min(items, key=lambda item: item[0])


def greatest(items):
    items = list(items)
    if not items:
        raise CharacterisationError("no value to pick from")
    return max(items, key=lambda item: item[0])


def where(job, *rest):
    return " ".join([job.corner, f"{job.temp:g}C", *rest])


def runs(results, deck, corners=CORNERS, temps=TEMPERATURES):
    found = [(job, figures) for job, figures in results.items()
             if job.deck == deck and job.corner in corners and job.temp in temps]
    if not found:
        raise CharacterisationError(f"no {deck} run at {','.join(corners)} and {temps}")
    return sorted(found, key=lambda pair: (CORNERS.index(pair[0].corner), pair[0].temp))


def one_run(results, deck, corner, temp):
    found = [figures for job, figures in results.items()
             if job.deck == deck and job.corner == corner and job.temp == temp]
    if len(found) != 1:
        raise CharacterisationError(f"expected one {deck} run at {corner}, {temp:g} C, found {len(found)}")
    return found[0]


# Count the gate area

def subcircuit_areas(lines):
    """Gate area of every .subckt in LINES, um2, a nested instance counting its own area."""
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            bodies[current].append(words)
    areas = {}

    def area(name, trail=()):
        if name in areas:
            return areas[name]
        if name not in bodies or name in trail:
            raise CharacterisationError(f"no subcircuit {name!r} to count")
        total = 0.0
        for words in bodies[name]:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" in sizes and "l" in sizes:
                try:
                    total += float(sizes["w"]) * float(sizes["l"])
                except ValueError:
                    raise CharacterisationError(f"unreadable size in {' '.join(words)}") from None
            elif sizes:
                raise CharacterisationError(f"no w and l in {' '.join(words)}")
            else:
                total += area(words[-1], (*trail, name))
        areas[name] = total
        return total

    for name in bodies:
        area(name)
    return areas


def gate_area_um2(name, integral=True):
    """Gate area of one candidate as the deck draws it, its own bias diode included."""
    if integral:
        lines = decks.chain_subcircuits() + decks.integral_subcircuits()
    else:
        lines = decks.pchain_load_subcircuit() + decks.output_subcircuits()
    areas = subcircuit_areas(lines)
    if name not in areas:
        raise CharacterisationError(f"no subcircuit {name!r} to count")
    return areas[name]


# Summarise the runs

def leakage_summary(results):
    """Off-current, floor and gm at the floor of every size at fs, 85 C, and the worst corner."""
    hot = one_run(results, "leakage", FLOOR_CORNER, HOT)
    rows = []
    for size in decks.SIZES:
        key = size[0]
        worst = greatest((figures[f"off_{key}_pa"], job.corner) for job, figures in runs(results, "leakage",
                                                                                          temps=(HOT,)))
        rows.append({"size": key, "off_pa": hot[f"off_{key}_pa"], "floor_pa": hot[f"floor_{key}_pa"],
                     "gm_ns": hot[f"gm_floor_{key}_ns"], "n": hot[f"n_{key}"],
                     "vds_ratio": hot[f"vds_ratio_{key}"],
                     "estimate_ratio": hot[f"off_estimate_{key}_pa"] / hot[f"off_{key}_pa"],
                     "worst_pa": worst[0], "worst_corner": worst[1]})
    return rows


def floors(leakage_rows):
    """Ten times the greatest off-current over the corners at 85 C, which for the nfet sizes
    lies at sf rather than fs."""
    return {row["size"]: 10e-12 * row["worst_pa"] for row in leakage_rows}


def pelgrom_mv(name, slopes, ut):
    """Hand figure of the input offset sigma from the kit's Vt mismatch, mV."""
    plan = PELGROM[name]
    pair = math.sqrt(2) * MISMATCH["nfet_01v8_lvt"] / math.sqrt(plan["pair"])
    terms = [(MISMATCH["pfet_01v8_lvt"] / math.sqrt(area) / (slopes[size] * ut)) ** 2 for size, area in plan["pfet"]]
    terms += [(MISMATCH["nfet_01v8_lvt"] / math.sqrt(area) / (slopes[size] * ut)) ** 2 for size, area in plan["nfet"]]
    scale = plan["scale"] * slopes[plan.get("pair_size", "n_tail")] * ut
    return 1e3 * math.hypot(pair, scale * math.sqrt(sum(terms)))


def integral_summary(results, floor, mismatch, slopes):
    rows = []
    sigmas = {}
    for name in decks.INTEGRAL:
        offsets = mismatch[name]
        if len(offsets) < 2:
            raise CharacterisationError(f"{name}: {len(offsets)} mismatch samples")
        sigmas[name] = statistics.stdev(offsets)
    for name in decks.INTEGRAL:
        share = INTEGRAL_SHARE[name]
        for level, current in decks.LEVELS:
            ratios, rooms, leaks, ranges, conductances, offsets, saturation = [], [], [], [], [], [], []
            for job, figures in runs(results, "integral"):
                gi = 1e-9 * figures[f"{name}_{level}_gi_ns"]
                if not gi > 0:
                    raise CharacterisationError(f"{name} {level} at {where(job)}: gi of {gi:g} S")
                target = share * 1e-9 * figures[f"{level}_g_ns"]
                ratios.append((gi / target, where(job)))
                for device, _, size in decks.INTEGRAL_DEVICES[name]:
                    carried = 1e-12 * figures[f"{name}_{level}_{device}_pa"]
                    rooms.append((carried / floor[size], where(job, device)))
                for device, *_ in decks.INTEGRAL_ROOM[name]:
                    saturation.append((figures[f"{name}_{level}_{device}_room_ut"], where(job, device)))
                leaks.append((1e3 * LEAK / gi, where(job)))
                conductances.append((figures[f"{name}_{level}_gout_ps"], where(job)))
                top = figures[f"{name}_{level}_top_v"] - VCM
                bottom = VCM - figures[f"{name}_{level}_bottom_v"]
                ranges.append((1e3 * min(top, bottom), where(job)))
                offsets.append((abs(figures[f"{name}_{level}_offset_mv"]), where(job)))
            window = greatest(
                (abs(figures[f"{name}_{level}_offset_mv"])
                 + 1e3 * LEAK / (1e-9 * figures[f"{name}_{level}_gi_ns"]), where(job))
                for job, figures in runs(results, "integral", corners=WINDOW_CORNERS, temps=(HOT,)))
            rows.append({"candidate": name, "level": level, "ibias_na": current * 1e9,
                         "gi_low": least(ratios), "gi_high": greatest(ratios), "floor_room": least(rooms),
                         "leak_mv": greatest(leaks), "gout_ps": greatest(conductances), "range_mv": least(ranges),
                         "offset_mv": greatest(offsets), "room_ut": least(saturation),
                         "area_um2": gate_area_um2(name, integral=True),
                         "window_mv": window, "window_sigma_mv": (window[0] + WINDOW_SIGMAS * sigmas[name],
                                                                  window[1])})
    ut = thermal_voltage(ROOM)
    spread = [{"candidate": name, "sigma_mv": sigmas[name], "mean_mv": statistics.fmean(mismatch[name]),
               "samples": len(mismatch[name]), "pelgrom_mv": pelgrom_mv(name, slopes, ut),
               "ratio": sigmas[name] / pelgrom_mv(name, slopes, ut)} for name in decks.INTEGRAL]
    return rows, spread


def output_summary(results, floor):
    rows = []
    for name in decks.OUTPUT:
        for level, current in decks.LEVELS:
            ratios, limits, linear, tanh1, reach, rooms, floors_left, offsets = [], [], [], [], [], [], [], []
            drawn, peaks = [], []
            for job, figures in runs(results, "output"):
                prefix = f"{name}_{level}"
                g = 1e-9 * figures[f"{level}_g_ns"]
                ratios.append((1e-9 * figures[f"{prefix}_go_ns"] / g, where(job)))
                limits.append((figures[f"{prefix}_limit_pct"], where(job)))
                linear.append((figures[f"{prefix}_linear_mv"], where(job)))
                tanh1.append((figures[f"{prefix}_tanh1_mv"], where(job)))
                reach.append((min(figures[f"{prefix}_over_pct"], -figures[f"{prefix}_under_pct"]), where(job)))
                offsets.append((abs(figures[f"{prefix}_offset_pct"]), where(job)))
                drawn.append((figures[f"{prefix}_input_pa"], where(job)))
                peaks.append((figures[f"{prefix}_input_peak_pa"], where(job)))
                for device, *_ in decks.OUTPUT_ROOM[name]:
                    rooms.append((figures[f"{prefix}_{device}_room_ut"], where(job, device)))
                for device, _, size in decks.OUTPUT_DEVICES[name]:
                    if device == "degeneration":
                        continue
                    carried = 1e-12 * figures[f"{prefix}_{device}_pa"]
                    floors_left.append((carried / floor[size], where(job, device)))
            rows.append({"candidate": name, "level": level, "ibias_na": current * 1e9,
                         "go_low": least(ratios), "go_high": greatest(ratios), "target": OUTPUT_SHARE[name],
                         "limit_pct": least(limits), "linear_mv": least(linear), "tanh1_mv": least(tanh1),
                         "reach_pct": least(reach), "room_ut": least(rooms), "floor_room": least(floors_left),
                         "offset_pct": greatest(offsets), "input_pa": greatest(drawn),
                         "input_peak_pa": greatest(peaks), "area_um2": gate_area_um2(name, integral=False)})
    return rows


def conditions(results, name):
    """One candidate's output figures at every corner, temperature and level."""
    rows = []
    for level, _ in decks.LEVELS:
        for job, figures in runs(results, "output"):
            prefix = f"{name}_{level}"
            room = least((figures[f"{prefix}_{device}_room_ut"], device) for device, *_ in decks.OUTPUT_ROOM[name])
            rows.append({"level": level, "where": where(job),
                         "go_ratio": figures[f"{prefix}_go_ns"] / figures[f"{level}_g_ns"],
                         **{figure: figures[f"{prefix}_{figure}"] for figure in OUTPUT_FIGURES}, "room": room})
    return rows


def clamp_summary(results, floor):
    """The clamp's leak, edges, floors and room at each ibias over every condition."""
    rows = []
    every = runs(results, "clamp")
    for level, current in decks.LEVELS:
        picks = {"leak": [], "above": [], "below": [], "gmin_leak": [], "upper": [], "lower": [], "floor": [],
                 "room": []}
        for job, figures in every:
            prefix = f"clamp_{level}"
            for key in ("leak", "above", "below", "gmin_leak"):
                value = figures[f"{prefix}_{key}_pa"]
                picks[key].append((abs(value), where(job), value))
            for side in decks.CLAMP_SIDES:
                picks[side].append((figures[f"{prefix}_{side}_mv"], where(job)))
                for device, _, size in decks.CLAMP_DEVICES:
                    carried = 1e-12 * figures[f"{prefix}_{side}_{device}_pa"]
                    picks["floor"].append((carried / floor[size], where(job, side, device)))
                for device, *_ in decks.CLAMP_ROOM:
                    picks["room"].append((figures[f"{prefix}_{side}_{device}_room_ut"], where(job, side, device)))
        rows.append({"level": level, "ibias_na": current * 1e9,
                     **{key: greatest(picks[key]) for key in ("leak", "above", "below", "gmin_leak")},
                     "upper_low": least(picks["upper"]), "upper_high": greatest(picks["upper"]),
                     "lower_low": least(picks["lower"]), "lower_high": greatest(picks["lower"]),
                     "floor_room": least(picks["floor"]), "room_ut": least(picks["room"])})
    bands = {band: greatest((figures[f"clamp_{band}_leak_pa"], where(job)) for job, figures in every)
             for band in CLAMP_BANDS}
    return {"rows": rows, "bands": bands, "hand": clamp_hand(results)}


def clamp_hand(results, corner="tt", temp=ROOM):
    """Each edge at 1.7 nA against n Ut ln(chain), with n of the short pair device there."""
    figures = one_run(results, "clamp", corner, temp)
    level = decks.LEVELS[0][0]
    ut = thermal_voltage(temp)
    found = {}
    for side, length in (("upper", clamp.UPPER_CHAIN), ("lower", clamp.LOWER_CHAIN)):
        simulated = figures[f"clamp_{level}_{side}_mv"]
        hand = 1e3 * figures[f"clamp_{level}_{side}_n"] * ut * math.log(length)
        if not hand > 0:
            raise CharacterisationError(f"clamp {side} edge: hand figure of {hand:g} mV")
        found[side] = {"hand_mv": hand, "simulated_mv": simulated, "ratio": simulated / hand}
    return found


def mismatch_offsets(results):
    collected = {}
    for name in decks.INTEGRAL:
        found = sorted((job for job in results if job.deck == f"mismatch_{name}"), key=lambda job: job.seed)
        if not found:
            raise CharacterisationError(f"no mismatch run of {name}")
        collected[name] = [value for job in found for value in results[job][name]]
    return collected


def summarise(results):
    leakage = leakage_summary(results)
    floor = floors(leakage)
    room = one_run(results, "leakage", "tt", ROOM)
    slopes = {size[0]: room[f"n_{size[0]}"] for size in decks.SIZES}
    integral, spread = integral_summary(results, floor, mismatch_offsets(results), slopes)
    return {"leakage": leakage, "integral": integral, "spread": spread, "output": output_summary(results, floor),
            "well": conditions(results, "well"), "clamp": clamp_summary(results, floor)}


# Print the report

def figure_lines(summary):
    lines = []
    for row in summary["leakage"]:
        key = row["size"]
        lines += [f"off_{key}_pa = {row['off_pa']:.4g}", f"floor_{key}_pa = {row['floor_pa']:.4g}",
                  f"gm_floor_{key}_ns = {row['gm_ns']:.4g}", f"n_floor_{key} = {row['n']:.4g}",
                  f"off_worst_{key}_pa = {row['worst_pa']:.4g}"]
    for row in summary["integral"]:
        key = f"{row['candidate']}_{row['level']}"
        lines += [f"{key}_gi_least_ratio = {row['gi_low'][0]:.4g}",
                  f"{key}_gi_greatest_ratio = {row['gi_high'][0]:.4g}",
                  f"{key}_floor_room = {row['floor_room'][0]:.4g}", f"{key}_leak_mv = {row['leak_mv'][0]:.4g}",
                  f"{key}_gout_ps = {row['gout_ps'][0]:.4g}", f"{key}_range_mv = {row['range_mv'][0]:.4g}",
                  f"{key}_offset_mv = {row['offset_mv'][0]:.4g}",
                  f"{key}_window_mv = {row['window_mv'][0]:.4g}",
                  f"{key}_window_sigma_mv = {row['window_sigma_mv'][0]:.4g}",
                  f"{key}_room_ut = {row['room_ut'][0]:.4g}", f"{key}_gate_area_um2 = {row['area_um2']:.4g}"]
    for row in summary["spread"]:
        key = row["candidate"]
        lines += [f"{key}_offset_sigma_mv = {row['sigma_mv']:.4g}", f"{key}_offset_mean_mv = {row['mean_mv']:.4g}",
                  f"{key}_offset_pelgrom_mv = {row['pelgrom_mv']:.4g}",
                  f"{key}_offset_sigma_ratio = {row['ratio']:.4g}"]
    for row in summary["output"]:
        key = f"{row['candidate']}_{row['level']}"
        lines += [f"{key}_go_least_ratio = {row['go_low'][0]:.4g}",
                  f"{key}_go_greatest_ratio = {row['go_high'][0]:.4g}",
                  f"{key}_limit_pct = {row['limit_pct'][0]:.4g}", f"{key}_linear_mv = {row['linear_mv'][0]:.4g}",
                  f"{key}_tanh1_mv = {row['tanh1_mv'][0]:.4g}", f"{key}_reach_400mv_pct = {row['reach_pct'][0]:.4g}",
                  f"{key}_room_ut = {row['room_ut'][0]:.4g}", f"{key}_floor_room = {row['floor_room'][0]:.4g}",
                  f"{key}_input_pa = {row['input_pa'][0]:.4g}", f"{key}_input_peak_pa = {row['input_peak_pa'][0]:.4g}",
                  f"{key}_gate_area_um2 = {row['area_um2']:.4g}"]
    clamped = summary["clamp"]
    for row in clamped["rows"]:
        key = f"clamp_{row['level']}"
        lines += [f"{key}_leak_pa = {row['leak'][2]:.4g}", f"{key}_above_pa = {row['above'][2]:.4g}",
                  f"{key}_below_pa = {row['below'][2]:.4g}", f"{key}_gmin_leak_pa = {row['gmin_leak'][2]:.4g}",
                  f"{key}_upper_least_mv = {row['upper_low'][0]:.4g}",
                  f"{key}_upper_greatest_mv = {row['upper_high'][0]:.4g}",
                  f"{key}_lower_least_mv = {row['lower_low'][0]:.4g}",
                  f"{key}_lower_greatest_mv = {row['lower_high'][0]:.4g}",
                  f"{key}_floor_room = {row['floor_room'][0]:.4g}", f"{key}_room_ut = {row['room_ut'][0]:.4g}"]
    lines += [f"clamp_{band}_leak_pa = {pick[0]:.4g}" for band, pick in clamped["bands"].items()]
    for side, hand in clamped["hand"].items():
        lines += [f"clamp_{side}_hand_mv = {hand['hand_mv']:.4g}", f"clamp_{side}_hand_ratio = {hand['ratio']:.4g}"]
    return lines


def table(headers, rows):
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header)), *(len(row[k]) for row in cells)) for k, header in enumerate(headers)]
    lines = ["  ".join(str(header).ljust(width) for header, width in zip(headers, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in cells]
    return "\n".join(lines)


def picked(pair, digits=3):
    return f"{pair[0]:.{digits}g} ({pair[1]})"


def edge(pick):
    """An edge pick, or a note that the sweep never reached it."""
    if pick[0] > decks.CLAMP_SWEEP_MV:
        return f"none within {decks.CLAMP_SWEEP_MV} mV ({pick[1]})"
    return picked(pick)


def signed(pick, digits=3):
    """A greatest-magnitude pick shown with its sign."""
    return f"{pick[2]:.{digits}g} ({pick[1]})"


def tables(summary):
    parts = ["Off-current at fs, 85 C (|Vds| = 0.6 V), floor of ten times it, gm there",
             table(("size", "off pA", "floor pA", "gm nS", "n", "0.6/0.3 V", "slope estimate", "worst pA"),
                   [(row["size"], f"{row['off_pa']:.3g}", f"{row['floor_pa']:.3g}", f"{row['gm_ns']:.3g}",
                     f"{row['n']:.3g}", f"{row['vds_ratio']:.3g}", f"{row['estimate_ratio']:.3g}",
                     f"{row['worst_pa']:.3g} {row['worst_corner']}") for row in summary["leakage"]]),
             "", "Integral stage over 5 corners and 3 temperatures",
             table(("candidate", "ibias nA", "gi/target least", "greatest", "current/floor", "10 pA/gi mV",
                    "gout pS", "range mV", "|offset| mV", "window mV (fs, sf 85C)", "+4 sigma mV", "room Ut",
                    "gate um2"),
                   [(row["candidate"], f"{row['ibias_na']:g}", picked(row["gi_low"]), picked(row["gi_high"]),
                     picked(row["floor_room"]), picked(row["leak_mv"]), picked(row["gout_ps"]), picked(row["range_mv"]),
                     picked(row["offset_mv"]), picked(row["window_mv"]), f"{row['window_sigma_mv'][0]:.3g}",
                     picked(row["room_ut"]), f"{row['area_um2']:.4g}")
                    for row in summary["integral"]]),
             "", "Integral stage offset over mismatch (tt, 27 C, 1.7 nA)",
             table(("candidate", "samples", "sigma mV", "mean mV", "Pelgrom mV", "ratio"),
                   [(row["candidate"], row["samples"], f"{row['sigma_mv']:.3g}", f"{row['mean_mv']:.3g}",
                     f"{row['pelgrom_mv']:.3g}", f"{row['ratio']:.3g}") for row in summary["spread"]]),
             "", "Output stage over 5 corners and 3 temperatures",
             table(("candidate", "ibias nA", "go/g least", "greatest", "target", "limit %", "1 % mV", "tanh(1) mV",
                    "at 0.4 V %", "room Ut", "current/floor", "input pA", "input peak pA", "gate um2"),
                   [(row["candidate"], f"{row['ibias_na']:g}", picked(row["go_low"]), picked(row["go_high"]),
                     f"{row['target']:.3g}", picked(row["limit_pct"]), picked(row["linear_mv"]),
                     picked(row["tanh1_mv"]), picked(row["reach_pct"]), picked(row["room_ut"]),
                     picked(row["floor_room"]), picked(row["input_pa"]), picked(row["input_peak_pa"]),
                     f"{row['area_um2']:.4g}") for row in summary["output"]]),
             "", "Well-input output stage at every condition",
             table(("level", "where", "go/g", "top %", "bottom %", "at 0.4 V %", "at -0.4 V %", "1 % mV", "tanh(1) mV",
                    "input pA", "input peak pA", "least room Ut"),
                   [(row["level"], row["where"], f"{row['go_ratio']:.3g}", f"{row['top_pct']:.3g}",
                     f"{row['bottom_pct']:.3g}", f"{row['over_pct']:.3g}", f"{row['under_pct']:.3g}",
                     f"{row['linear_mv']:.3g}", f"{row['tanh1_mv']:.3g}", f"{row['input_pa']:.3g}",
                     f"{row['input_peak_pa']:.3g}", picked(row["room"])) for row in summary["well"]]),
             "", "Clamp of the servo capacitor over 5 corners and 3 temperatures",
             table(("ibias nA", "leak at VCM pA", "at +50 mV pA", "at -50 mV pA", "at VCM, 1 pS gmin pA",
                    "upper edge mV least", "greatest", "lower edge mV least", "greatest", "current/floor",
                    "room Ut"),
                   [(f"{row['ibias_na']:g}", signed(row["leak"]), signed(row["above"]), signed(row["below"]),
                     signed(row["gmin_leak"]), edge(row["upper_low"]), edge(row["upper_high"]),
                     edge(row["lower_low"]), edge(row["lower_high"]), picked(row["floor_room"]),
                     picked(row["room_ut"])) for row in summary["clamp"]["rows"]]),
             "", "Clamp leak within a band about VCM at either ibias",
             table(("band", "greatest pA"), [(band, picked(pick)) for band, pick in summary["clamp"]["bands"].items()]),
             "", "Clamp edges at tt, 27 C, 1.7 nA against n Ut ln(chain)",
             table(("edge", "hand mV", "simulated mV", "ratio"),
                   [(side, f"{hand['hand_mv']:.3g}", f"{hand['simulated_mv']:.3g}", f"{hand['ratio']:.3g}")
                    for side, hand in summary["clamp"]["hand"].items()])]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the servo's building blocks over corners")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        summary = summarise(run_all(arguments.out, arguments.jobs))
    except CharacterisationError as error:
        print(f"run_servo: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(summary)))
    print()
    print(tables(summary))
    print(f"\nrun_time_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
