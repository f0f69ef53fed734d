"""Tables and plots of the datasheet, from a whole sign-off run and a schematic run beside it.

Run as `python3 -m bilharm.datasheet RUN_DIR [SCHEMATIC_DIR] --out doc/` in the project's root.
"""

import argparse
import csv
import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bilharm import measure, post
from bilharm.measure import MeasurementError

FRONT_END = "bilharm"
DRAWN = ("bridge", "mixer", "trim_bank")
CROSSED = "crossed"
PNG_LIMIT_BYTES = 300_000

# command benches have no cells file to read the netlists from
COMMAND_SOURCES = {
    "sar_reset": "RTL in Icarus",
    "sar_tb": "model",
    "sar_flow": "OpenROAD flow",
    "model": "model against transistors",
    "debye": "model",
}

# Model bench's sweep, as the datasheet reads it. The file and column names must
# follow the model bench when it lands; until its folder exists the plot is left out.
MODEL_BENCH = "model"
MODEL_SWEEP_FILE = "model_sweep.txt"
MODEL_SWEEP_COLUMNS = ("sensor_ff", "if_model_mv", "if_transistor_mv")


@dataclass
class Value:
    row: str
    corner: str
    point: dict
    statistic: str
    value: float
    unit: str


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    stretch: bool
    bench: str
    values: list = field(default_factory=list)
    status: str = ""
    worst: str = ""
    where: str = ""


# configuration

def read_config(path, root="."):
    """Corners, benches, rows and cells of a configuration, with its included files, whose
    paths are relative to the project's root."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "bench": [], "spec": [], "cells": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in read_config(Path(root) / include, root).items():
            merged[key] += items
    for key in ("corner", "bench", "spec"):
        merged[key] += config.get(key, [])
    merged["cells"] += config.get("library", {}).get("cells", [])
    return merged


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such pending list")
    keys = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and not line.startswith("#"):
            keys[words[0]] = words[1] if len(words) > 1 else ""
    return keys


def pending_reason(pending, config_name, row):
    for key in (f"{config_name}:spec:{row}", f"{config_name}:spec:*", "*:spec:" + row):
        if key in pending:
            return key
    return None


# run folders

def parse_where(text):
    """Corner, parameters and statistic of a values.csv 'where' field,
    e.g. 'ss_cold range=1, sigma of 30 samples'."""
    place, _, statistic = text.partition(",")
    words = place.split()
    if not words:
        raise MeasurementError(f"'{text}' names no corner")
    point = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MeasurementError(f"'{text}': '{word}' is not a parameter")
        try:
            point[key] = float(value)
        except ValueError:
            raise MeasurementError(f"'{text}': {key} is not a number") from None
    return words[0], point, statistic.strip()


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasurementError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 5:
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, not 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: the value is not finite")
        corner, point, statistic = parse_where(fields[1])
        values.append(Value(fields[0], corner, point, statistic, value, fields[3]))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_statuses(folder):
    """Row, limit, worst, where and status of each line of the run's spec/table.md, by the row's words."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise MeasurementError(f"{path}: not a table of rows")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise MeasurementError(f"{path}: '{line}' has {len(cells)} cells, not 8")
        found[cells[0]] = {"limit": cells[1], "worst": cells[2], "where": cells[4], "status": cells[7]}
    return found


def bench_source(folder, bench, benches, cells):
    """Which of the design's cells a bench simulated extracted, from the cells file of its first run."""
    if "command" in benches.get(bench, {}):
        return COMMAND_SOURCES.get(bench, "command")
    runs = sorted(Path(folder, "spec", bench).glob("*/cells.spice"))
    if not runs:
        return "not run"
    extracted = [line[2:].split(",")[0] for line in runs[0].read_text().splitlines()
                 if line.startswith("* ") and line.rstrip().endswith("extracted by Magic")]
    extracted = [cell for cell in extracted if cell in cells]
    return f"extracted {' and '.join(extracted)}" if extracted else "schematic"


# rows and their summary

def margin(value, spec):
    """Distance of a value inside its nearest bound, negative outside; the value itself with no bound."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else value


def summary(values, spec):
    """Least, typical and greatest value over the corners. Typical is the tt value, the
    tt value nearest its bound where tt has several (ranges, drive frequencies, windows)."""
    if not values:
        return None, None, None
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.corner == "tt"]
    typ = min(typical, key=lambda number: margin(number, spec)) if typical else None
    return min(numbers), typ, max(numbers)


def mark(row, pending_key):
    """pass, open (missed and pending), fail (missed and not pending) or not run, from signoff's status."""
    status = row.status
    if not row.values:
        if status.startswith("met") or status.startswith("missed"):
            raise MeasurementError(f"{row.name}: the table says '{status}' but values.csv holds no value")
        text = "not run"
    elif status.startswith("met"):
        text = "pass"
    elif status.startswith("missed"):
        text = "missed" if row.stretch else "open" if pending_key else "fail"
    elif status == "":
        raise MeasurementError(f"{row.name}: values.csv holds values but the run's table has no such row")
    else:
        raise MeasurementError(f"{row.name}: status '{status}' is not met, missed or not measured")
    if pending_key and text != "pass":
        text += ", pending"
    return text + (" (stretch)" if row.stretch else "")


def check_report(folder, rows):
    """Signoff's verdicts in report.json against the table's, so a stale or mixed run fails here."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a sign-off report ({error})") from None
    by_name = {row.name: row for row in rows}
    for item in items:
        # signoff's own items (corners) are not rows
        row = by_name.get(item.get("name"))
        if row is None:
            continue
        if (item.get("status") == "pass") != row.status.startswith("met"):
            raise MeasurementError(f"{path}: {row.name} is '{item.get('status')}' but the table says '{row.status}'")
    checks = {name: check.get("status") for name, check in report["checks"].items()}
    return report.get("verdict"), checks


def read_run(folder, config_path, pending, config_name, root="."):
    """Rows of one configuration's run, each with its values, signoff's status and its pending key."""
    config = read_config(config_path, root)
    benches = {bench["name"]: bench for bench in config["bench"]}
    values = read_values(folder)
    statuses = read_statuses(folder)
    rows = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        line = statuses.get(spec.get("about", spec["name"]), {})
        if line and line["limit"] != limit_text(spec):
            raise MeasurementError(f"{spec['name']}: the run's limit '{line['limit']}' is not the configuration's "
                                   f"'{limit_text(spec)}'")
        row = Row(spec["name"], spec.get("about", spec["name"]), limit_text(spec), spec.get("unit", ""),
                  spec.get("stretch", False), bench,
                  values=[value for value in values if value.row == spec["name"]],
                  status=line.get("status", ""), worst=line.get("worst", ""), where=line.get("where", ""))
        rows.append(row)
    if unknown := sorted({value.row for value in values} - {row.name for row in rows}):
        raise MeasurementError(f"{folder}: values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    verdict, checks = check_report(folder, rows) or (None, {})
    table = []
    for row, spec in zip(rows, config["spec"]):
        key = pending_reason(pending, config_name, row.name)
        least, typ, greatest = summary(row.values, spec)
        table.append({
            "config": config_name,
            "row": row,
            "min": least,
            "typ": typ,
            "max": greatest,
            "conditions": conditions(row.values, config["corner"]),
            "source": bench_source(folder, row.bench, benches, config["cells"]) if row.values else "",
            "mark": mark(row, key),
            "pending": key,
        })
    return table, verdict, config, checks


def conditions(values, corners):
    if not values:
        return ""
    names = [corner["name"] for corner in corners]
    present = [name for name in names if any(value.corner == name for value in values)]
    if len(present) == len(names) and len(names) > 1:
        parts = ["every corner"]
    else:
        parts = [", ".join(present)]
    keys = sorted({key for value in values for key in value.point})
    for key in keys:
        points = sorted({value.point[key] for value in values if key in value.point})
        if key == "fdrive":
            parts.append(" and ".join(f"{point / 1e9:g}" for point in points) + " GHz")
        else:
            parts.append(f"{key} " + " and ".join(f"{point:g}" for point in points))
    statistics = sorted({value.statistic for value in values if value.statistic})
    return ", ".join(parts + statistics)


# commit of a run

def run_commit(folder, given):
    """The commit that made a run: as given, or the checkout around the run folder when
    its sources at HEAD hash as the report's inputs do."""
    if given:
        return given
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise MeasurementError(f"{folder}: no report.json to check a commit against; give the run's commit")
    try:
        root = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                              capture_output=True, text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise MeasurementError(f"{folder} is not inside a git checkout; give the run's commit") from None
    inputs = json.loads(report.read_text()).get("inputs", {})
    sources = {os.path.normpath(path): digest for path, digest in inputs.items() if not path.startswith("build/")}
    if not sources:
        raise MeasurementError(f"{report}: lists no source inputs; give the run's commit")
    for path, digest in sources.items():
        shown = subprocess.run(["git", "-C", root, "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise MeasurementError(f"{path} at {commit} is not what the run simulated; give the run's commit")
    return commit


# tables

def number(value):
    return "" if value is None else f"{value:.4g}"


def rst_table(entries, named=False):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 8 8 8 7 20 14 12", "",
             "   * - Row", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Conditions", "     - Source", "     - Status"]
    for entry in entries:
        row = entry["row"]
        about = f"{entry['config']}: {row.about}" if named else row.about
        cells = [about, row.limit, number(entry["min"]), number(entry["typ"]), number(entry["max"]),
                 row.unit, entry["conditions"], entry["source"], entry["mark"]]
        lines.append(f"   * - {cells[0]}")
        for cell in cells[1:]:
            # a lone % would read as a section adornment
            lines.append("     -" if not cell else "     - \\%" if cell == "%" else f"     - {cell}")
    return lines + [""]


def unmet_lines(entries):
    lines = []
    for entry in entries:
        row = entry["row"]
        if entry["mark"].startswith(("open", "fail", "missed")):
            key = f", reason in signoff/pending under ``{entry['pending']}``" if entry["pending"] else ", not pending"
            lines.append(f"- ``{row.name}``: {row.worst} {row.unit} against {row.limit} {row.unit} "
                         f"({row.where.replace('=', ' ')}){key}.".replace("  ", " "))
        elif entry["mark"].startswith("not run") and not row.stretch:
            key = f", signoff/pending ``{entry['pending']}``" if entry["pending"] else ""
            lines.append(f"- ``{row.name}``: not run{key}.")
    return lines


def heading(text, mark="~"):
    return [text, mark * len(text), ""]


def sample_lines(folder, corners):
    """Mean and sigma of each sampled bench's figure, per range."""
    lines = []
    for bench, name, what in (("mismatch", "imbalance_ff", "Untrimmed bridge imbalance"),
                              ("offset", "offset_ff", "Decision offset (comparator and IF amplifier)")):
        for sensor_range, samples in sorted(samples_by_range(folder, bench, name, corners).items()):
            mean, sigma = np.mean(samples), np.std(samples, ddof=1)
            lines.append(f"   * - {what}, range {sensor_range:g}")
            lines += [f"     - {len(samples)}", f"     - {mean:.3g}", f"     - {sigma:.3g}", "     - fF"]
    if not lines:
        return []
    return [".. list-table::", "   :header-rows: 1", "",
            "   * - Figure at ss_cold", "     - Samples", "     - Mean", "     - Sigma", "     - Unit"] + lines + [""]


# run folders of a bench

def point_of(folder_name, corners):
    """Corner, parameters and sample of a run folder's name, e.g. ss_cold_range_1_sample_7."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            words = folder_name[len(corner) + 1:].split("_") if folder_name != corner else []
            if len(words) % 2:
                raise MeasurementError(f"run folder {folder_name}: parameters do not pair")
            point = {}
            for key, value in zip(words[::2], words[1::2]):
                try:
                    point[key] = float(value)
                except ValueError:
                    raise MeasurementError(f"run folder {folder_name}: {key} is not a number") from None
            return corner, point
    raise MeasurementError(f"run folder {folder_name} names no corner of the configuration")


def printed(path, name):
    """Every value printed as 'name = number' in a log."""
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                found.append(float(words[2]))
            except ValueError:
                raise MeasurementError(f"{path}: {name} is not a number") from None
    return found


def bench_runs(folder, bench, corners):
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return []
    return [(run, *point_of(run.name, corners)) for run in sorted(base.iterdir()) if run.is_dir()]


def samples_by_range(folder, bench, name, corners):
    found = {}
    for run, _, point in bench_runs(folder, bench, corners):
        if "sample" not in point:
            continue
        values = printed(run / "post.log", name)
        if len(values) != 1:
            raise MeasurementError(f"{run}: {len(values)} values of {name}, not one")
        found.setdefault(point.get("range", 0.0), []).append(values[0])
    return found


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt


CORNER_STYLES = {"tt": ("black", "o"), "ss_cold": ("tab:blue", "v"), "ss_hot": ("tab:red", "^"),
                 "ff_cold": ("tab:green", "s")}


def style(corner):
    return CORNER_STYLES.get(corner, ("tab:grey", "D"))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, over {PNG_LIMIT_BYTES}")
    return Path(path)


CONVERSION_FIGURES = (("cg1_db", "cg_fund", "Fundamental conversion gain (dB)"),
                      ("h3_ratio_db", "h3_ratio", "Third to fundamental (dB)"),
                      ("h5_ratio_db", "h5_ratio", "Fifth to fundamental (dB)"))


def conversion_points(folder, corners):
    """Mean of each conv run's windows, by corner, range and figure, as (fdrive, value) pairs."""
    points = {}
    for run, corner, point in bench_runs(folder, "conv", corners):
        if not (run / "post.log").is_file():
            continue
        for name, _, _ in CONVERSION_FIGURES:
            values = printed(run / "post.log", name)
            if not values:
                raise MeasurementError(f"{run}: no {name} in post.log")
            points.setdefault((corner, point["range"], name), []).append((point["fdrive"], float(np.mean(values))))
    return points


def plot_conversion(folder, corners, spec_rows, path, schematic=None):
    """cg1, h3 and h5 ratios against drive frequency, each corner and range, from the conv runs' post logs,
    with a schematic run's points in grey where one is given."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2))
    points = conversion_points(folder, corners)
    if not points:
        raise MeasurementError(f"{folder}: no conv runs")
    others = conversion_points(schematic, corners) if schematic else {}
    for axis, (name, row, label) in zip(axes, CONVERSION_FIGURES):
        first = True
        for (corner, _, figure_name), pairs in sorted(others.items()):
            if figure_name != name:
                continue
            axis.plot([pair[0] / 1e9 for pair in pairs], [pair[1] for pair in pairs], color="tab:grey",
                      marker=style(corner)[1], linestyle="none", markersize=8, fillstyle="none",
                      label="schematic run" if first else None)
            first = False
        for (corner, sensor_range, figure_name), pairs in sorted(points.items()):
            if figure_name != name:
                continue
            pairs.sort()
            color, marker = style(corner)
            axis.plot([pair[0] / 1e9 for pair in pairs], [pair[1] for pair in pairs], color=color, marker=marker,
                      linestyle="-" if sensor_range == 0 else "--", markersize=5,
                      fillstyle="full" if sensor_range == 0 else "none",
                      label=f"{corner}, range {sensor_range:g}")
        spec = spec_rows.get(row, {})
        for bound in ("min", "max"):
            if bound in spec:
                axis.axhline(spec[bound], color="grey", linestyle=":", linewidth=1)
        axis.set_xscale("log")
        axis.set_xticks([0.1, 0.2, 0.5, 1, 2])
        axis.set_xticklabels(["0.1", "0.2", "0.5", "1", "2"])
        axis.set_xlabel("drive frequency (GHz)")
        axis.set_title(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    return save(figure, path)


def label_points(axis, points):
    """Corner names beside the markers, alternating sides where two lie close on one x."""
    low, high = axis.get_ylim()
    last = {}
    for x, y, name in sorted(points):
        crowded = x in last and abs(y - last[x][0]) < 0.04 * (high - low) and last[x][1] > 0
        side = -1 if crowded else 1
        axis.annotate(name, (x, y), fontsize=6, xytext=(5 * side, 0), textcoords="offset points",
                      ha="left" if side > 0 else "right", va="center")
        last[x] = (y, side)


def plot_conditions(folder, crossed_folder, corners, crossed_corners, path):
    """Conversion gain at each corner's temperature and supply, and the IF amplifier's gain at 5 MHz,
    with the crossed corners where their run is given."""
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharey="row")
    by_name = {corner["name"]: corner for corner in corners}
    highest = {}
    for run, corner, point in bench_runs(folder, "conv", by_name):
        values = printed(run / "post.log", "cg1_db")
        if not values:
            raise MeasurementError(f"{run}: no cg1_db in post.log")
        highest[corner] = max(highest.get(corner, -math.inf), *values)
        color, _ = style(corner)
        for axis, key in zip(axes[0], ("temp", "vdd")):
            axis.plot([by_name[corner][key]] * len(values), values, linestyle="none", color=color,
                      marker="o" if point["fdrive"] < 1e9 else "x", markersize=5, fillstyle="none")
    for axis, key in zip(axes[0], ("temp", "vdd")):
        label_points(axis, [(by_name[corner][key], value, corner) for corner, value in highest.items()])
    sets = [(folder, by_name, False)]
    if crossed_folder is not None:
        sets.append((crossed_folder, {corner["name"]: corner for corner in crossed_corners}, True))
    labels = {"temp": [], "vdd": []}
    for run_folder, named, crossed in sets:
        for run, corner, _ in bench_runs(run_folder, "ifamp_stab", named):
            values = printed(run / "run.log", "gain_5mhz_db")
            if not values:
                raise MeasurementError(f"{run}: no gain_5mhz_db in run.log")
            color, marker = style(corner) if not crossed else ("tab:purple", "D")
            for axis, key in zip(axes[1], ("temp", "vdd")):
                axis.plot([named[corner][key]] * len(values), values, linestyle="none", color=color, marker=marker,
                          markersize=5, fillstyle="none")
                labels[key].append((named[corner][key], float(np.mean(values)), corner))
    for axis, key in zip(axes[1], ("temp", "vdd")):
        label_points(axis, labels[key])
    for axis in axes[0]:
        axis.set_ylabel("conversion gain (dB)")
    for axis in axes[1]:
        axis.set_ylabel("IF amplifier gain at 5 MHz (dB)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.margins(x=0.15)
    axes[0][0].set_title("Conversion gain, o 0.1 GHz, x 2 GHz")
    axes[0][1].set_title("Conversion gain against supply")
    axes[1][0].set_title("IF amplifier gain" + (", crossed corners in purple" if crossed_folder else ""))
    axes[1][1].set_title("IF amplifier gain against supply")
    axes[1][0].set_xlabel("temperature (C)")
    axes[1][1].set_xlabel("supply (V)")
    return save(figure, path)


def plot_samples(folder, corners, path):
    """Histograms of the 30 samples of the mismatch and offset benches, per range."""
    plt = pyplot()
    sets = [("mismatch", "imbalance_ff", "Untrimmed imbalance"), ("offset", "offset_ff", "Decision offset")]
    found = [(title, samples_by_range(folder, bench, name, corners)) for bench, name, title in sets]
    if not any(samples for _, samples in found):
        raise MeasurementError(f"{folder}: no sampled runs of the mismatch or offset bench")
    figure, axes = plt.subplots(len(found), 2, figsize=(8, 5.4))
    for line, (title, by_range) in zip(axes, found):
        for axis, sensor_range in zip(line, (0.0, 1.0)):
            samples = by_range.get(sensor_range, [])
            if not samples:
                axis.text(0.5, 0.5, "not run", ha="center", transform=axis.transAxes)
                continue
            mean, sigma = np.mean(samples), np.std(samples, ddof=1)
            axis.hist(samples, bins=10, color="tab:blue", edgecolor="white")
            axis.axvline(mean, color="black", linewidth=0.8)
            axis.set_title(f"{title}, range {sensor_range:g}: mean {mean:.3g}, sigma {sigma:.3g} fF")
            axis.set_xlabel("referred to sensor capacitance (fF)")
            axis.set_ylabel(f"samples of {len(samples)}")
    return save(figure, path)


def trial_codes(final):
    """Trial code at each of the six decisions of a search that ends at final, t5 first."""
    if not 0 <= final <= 63:
        raise MeasurementError(f"final code {final} is outside 0 to 63")
    codes, kept = [], 0
    for bit in range(5, -1, -1):
        codes.append(kept | 1 << bit)
        kept |= final & 1 << bit
    return codes


def plot_search(folder, corners, path):
    """Trial codes of each search against time, at the strobes that the deck writes.

    The deck writes the strobe and the comparator's input, not t, so the trial codes
    follow from the final code that it prints and the search's order, t5 first."""
    plt = pyplot()
    by_name = {corner["name"]: corner for corner in corners}
    runs = bench_runs(folder, "search", by_name)
    if not runs:
        raise MeasurementError(f"{folder}: no search runs")
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.4), sharex=True)
    # later corners are drawn thinner, so the searches that share their first trials all show
    order = {name: index for index, name in enumerate(by_name)}
    widths = {}
    for run, corner, point in sorted(runs, key=lambda run: order[run[1]]):
        table = measure.read_table(run / "search_1.txt")
        time = measure.column(table, "time")
        compin = measure.column(table, "compin")
        strobes = post.rising_edges(time, measure.column(table, "strobe"), by_name[corner]["vdd"] / 2)
        if len(strobes) != 7:
            raise MeasurementError(f"{run}: {len(strobes)} strobes, not six decisions and the limit check")
        (_, final, *_), = [row for row in post.tagged_rows((run / "run.log").read_text(), "search_run", 5)
                           if row[0] == 1]
        codes = trial_codes(int(final))
        column = int(point["range"])
        color, marker = style(corner)
        width = widths[column] = widths.get(column, 4.4) - 0.9
        axes[0][column].step(np.concatenate([[strobes[0] - 200e-9], strobes[:6], [strobes[6] + 100e-9]]) * 1e6,
                             [codes[0]] + codes[1:] + [int(final), int(final)], where="post", color=color,
                             linewidth=width, label=f"{corner}, ends at {int(final)}")
        inputs = np.interp(strobes, time, compin) * 1e3
        axes[1][column].plot(strobes * 1e6, inputs, color=color, linewidth=0.5)
        for index, (strobe, value) in enumerate(zip(strobes[:6], inputs[:6])):
            kept = int(final) >> (5 - index) & 1
            axes[1][column].plot(strobe * 1e6, value, color=color, marker=marker, markersize=5,
                                 fillstyle="full" if kept else "none")
    for column in (0, 1):
        axes[0][column].set_title(f"Trial code, range {column}")
        axes[0][column].set_ylim(0, 63)
        axes[0][column].legend(fontsize=6)
        axes[1][column].axhline(0, color="grey", linewidth=0.5)
        axes[1][column].set_title("Comparator input at the strobes (filled: bit kept)")
        axes[1][column].set_xlabel("time (us)")
        axes[1][column].set_yscale("symlog", linthresh=0.1)
    axes[0][0].set_ylabel("t[5:0]")
    axes[1][0].set_ylabel("mV")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    return save(figure, path)


# model bench slot

def plot_model(folder, corners, path):
    """IF amplitude against sensor capacitance from the model and the transistors, where the model bench ran.

    Returns None when the run holds no model bench."""
    runs = bench_runs(folder, MODEL_BENCH, corners)
    if not runs:
        return None
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2))
    labelled = set()
    for run, corner, point in runs:
        table = measure.read_table(run / MODEL_SWEEP_FILE)
        sensor, model, transistors = (measure.column(table, name) for name in MODEL_SWEEP_COLUMNS)
        color, marker = style(corner)
        sensor_range = int(point.get("range", 0))
        axis = axes[min(sensor_range, 1)]
        axis.plot(sensor, transistors, color=color, marker=marker, linestyle="none", markersize=5,
                  fillstyle="none", label=None if corner in labelled else corner)
        axis.plot(sensor, model, color=color, linewidth=0.8)
        labelled.add(corner)
    for sensor_range, axis in enumerate(axes):
        axis.set_title(f"range {sensor_range}", fontsize=9)
        axis.set_xlabel("sensor capacitance (fF)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("in-phase IF (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    return save(figure, path)


# the whole datasheet

def configuration_folders(run):
    """Configuration folders of a run: the folder itself when it holds spec/values.csv, else its children."""
    run = Path(run)
    if not run.is_dir():
        raise MeasurementError(f"{run}: no such run folder")
    if (run / "spec" / "values.csv").is_file():
        return {FRONT_END: run}
    found = {child.name: child for child in sorted(run.iterdir()) if (child / "spec").is_dir()}
    if FRONT_END not in found:
        raise MeasurementError(f"{run}: no {FRONT_END} folder and no spec/values.csv")
    return found


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def generate(run, schematic, out, commit, schematic_commit, project, command):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    project = Path(project)
    pending = read_pending(project / "signoff" / "pending")
    folders = configuration_folders(run)
    front = folders[FRONT_END]
    commit = run_commit(front, commit)

    config_path = project / "signoff" / f"{FRONT_END}.toml"
    entries, verdict, config, _ = read_run(front, config_path, pending, FRONT_END, project)
    schematic_folder = None
    if schematic:
        schematic_folder = configuration_folders(schematic)[FRONT_END]
        schematic_commit = schematic_commit or run_commit(schematic_folder, None)
    runs = f"whole sign-off run of commit {commit}"
    if schematic:
        runs += f" and the schematic run of commit {schematic_commit}"
    lines = [f".. Generated by `{command}` (make datasheet) from the {runs}. Do not edit.", "",
             f".. |runs| replace:: {runs}", ""]
    lines += heading("Front end, whole sign-off run")
    lines += [f"Verdict {verdict or 'not given'}. The bridge and the mixer are their extracted layouts, "
              "the other cells are schematics and the trim bank carries its drawn wiring as loads.", ""]
    lines += rst_table(entries)
    unmet = unmet_lines(entries)
    if unmet:
        lines += ["Rows not met or not run:", ""] + unmet + [""]
    samples = sample_lines(front, corner_names(config))
    if samples:
        lines += heading("Sampled rows")
        lines += ["Thirty fixed-seed mismatch samples a range at ss_cold, referred to sensor capacitance. "
                  "The decision offset is the comparator's and the IF amplifier's together, "
                  "with no cancellation built.", ""] + samples

    others = [name for name in (*DRAWN, CROSSED) if name in folders]
    if others:
        lines += heading("Drawn cells and crossed corners")
        lines += ["The drawn cells' rows run on their own extractions, and the crossed corners judge the "
                  "IF amplifier's loops with the bridge and the mixer extracted.", ""]
        drawn_entries, verdicts = [], []
        for name in others:
            found, verdict_of, _, checks = read_run(folders[name], project / "signoff" / f"{name}.toml", pending,
                                                    name, project)
            drawn_entries += found
            layout = [f"{check.upper()} {checks[check]}" for check in ("drc", "lvs") if check in checks]
            verdicts.append(f"- {name}: " + ", ".join(layout + [f"verdict {verdict_of or 'not given'}"]) + ".")
        lines += rst_table(drawn_entries, named=True) + verdicts + [""]
        unmet = unmet_lines(drawn_entries)
        if unmet:
            lines += ["Rows not met or not run:", ""] + unmet + [""]

    if schematic_folder:
        found, _, _, _ = read_run(schematic_folder, config_path, pending, FRONT_END, project)
        lines += heading("Front end, schematic run")
        lines += ["Every cell as its schematic (signoff sim --schematic), with estimated wire loads."
                  + (f" Note that this run is of commit {schematic_commit}, not {commit}, so a difference between the "
                     "two tables can come from the design as well as from the extraction."
                     if schematic_commit != commit else ""), ""]
        lines += rst_table(found)
        unmet = unmet_lines(found)
        if unmet:
            lines += ["Rows not met or not run:", ""] + unmet + [""]
    (out / "datasheet_tables.rst").write_text("\n".join(lines))

    names = corner_names(config)
    spec_rows = {spec["name"]: spec for spec in config["spec"]}
    crossed_config = read_config(project / "signoff" / f"{CROSSED}.toml", project) if CROSSED in folders else None
    written = [
        plot_conversion(front, names, spec_rows, out / "datasheet_conversion.png", schematic_folder),
        plot_conditions(front, folders.get(CROSSED), config["corner"],
                        crossed_config["corner"] if crossed_config else [], out / "datasheet_conditions.png"),
        plot_samples(front, names, out / "datasheet_mismatch.png"),
        plot_search(front, config["corner"], out / "datasheet_search.png"),
    ]

    model = plot_model(front, names, out / "datasheet_model.png")
    model_lines = [f".. Generated by `{command}` (make datasheet) from the {runs}. Do not edit.", ""]
    if model:
        written.append(model)
        model_lines += [".. figure:: datasheet_model.png", "",
                        "   In-phase IF at the beat against sensor capacitance at a 0.1 GHz drive, at a fixed code",
                        "   (24 in range 0, 35 in range 1, round high), from the model bench: the model with its",
                        "   parameters characterised at each corner (lines) and the transistors' whole chain",
                        "   (markers, extracted bridge and mixer, other cells schematic). The row model_agreement",
                        "   holds the largest difference to 5 % of the largest transistor figure.", ""]
    else:
        model_lines += ["The plot of IF amplitude against sensor capacitance, model against transistors, is absent "
                        "because the run holds no model bench. The model is not built yet (signoff/pending, model).",
                        ""]
    (out / "datasheet_model.rst").write_text("\n".join(model_lines))
    return [out / "datasheet_tables.rst", out / "datasheet_model.rst", *written]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bilharm.datasheet",
                                     description="Datasheet tables and plots from a sign-off run.")
    parser.add_argument("run", help="whole sign-off run, e.g. build/signoff")
    parser.add_argument("schematic", nargs="?", help="schematic run of the front end (signoff sim --schematic)")
    parser.add_argument("--out", default="doc", help="folder for the tables and plots")
    parser.add_argument("--commit", help="commit of the whole run, if its folder is not in that commit's checkout")
    parser.add_argument("--schematic-commit", help="commit of the schematic run")
    parser.add_argument("--project", default=".", help="project root with signoff/")
    arguments = parser.parse_args(argv[1:])
    command = "python3 -m bilharm.datasheet RUN" + (" SCHEMATIC" if arguments.schematic else "") + " --out DIR"
    for path in generate(arguments.run, arguments.schematic, arguments.out, arguments.commit,
                         arguments.schematic_commit, arguments.project, command):
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
