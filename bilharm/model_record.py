"""Tables of the model-level search records (model/search_record.sv) and their noise inputs."""

import csv
import math
import sys
from pathlib import Path

from bilharm.measure import MeasurementError

FIELDS = ("corner", "range", "case", "sensor_ff", "code", "round", "done", "at_limit",
          "residual_ff", "residual_pct", "verdict")


def parse(text, source="record"):
    """Rows of 'record ...' lines, as dicts; any other non-blank line is refused."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if words[0] != "record" or len(words) != len(FIELDS) + 1:
            raise MeasurementError(f"{source} line {number}: not a record line: {line!r}")
        row = dict(zip(FIELDS, words[1:]))
        try:
            for name in ("range", "code", "round", "done", "at_limit"):
                row[name] = int(row[name])
            for name in ("sensor_ff", "residual_ff", "residual_pct"):
                row[name] = float(row[name])
        except ValueError as error:
            raise MeasurementError(f"{source} line {number}: {error}") from None
        if row["verdict"] not in ("pass", "FAIL"):
            raise MeasurementError(f"{source} line {number}: verdict {row['verdict']!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{source}: no record lines")
    return rows


def read(paths):
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        rows += parse(path.read_text(), str(path))
    return rows


def sweep_table(rows):
    """One line a case, failures marked."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Range", "     - Case", "     - Sensor (fF)", "     - Code",
             "     - at_limit", "     - Residual (%)", "     - Verdict"]
    for row in rows:
        shown = f"{row['residual_pct']:+.2f}" if row["done"] else "no done"
        lines += [f"   * - {row['corner']}", f"     - {row['range']}", f"     - {row['case']}",
                  f"     - {row['sensor_ff']:.2f}", f"     - {row['code']}", f"     - {row['at_limit']}",
                  f"     - {shown}", f"     - {row['verdict'].lower()}"]
    failed = sum(row["verdict"] == "FAIL" for row in rows)
    return "\n".join(lines) + f"\n\n{failed} of {len(rows)} cases failed.\n"


def noise_summary(rows, limit_pct=4.0):
    """Per corner and range: count, share within the limit, and the residual's spread."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["range"]), []).append(row)
    summary = []
    for (corner, sensor_range), group in sorted(groups.items()):
        residuals = sorted(abs(row["residual_pct"]) for row in group if row["done"])
        within = sum(1 for row in group if row["done"] and abs(row["residual_pct"]) <= limit_pct)
        unfinished = sum(1 for row in group if not row["done"])
        middle = residuals[len(residuals) // 2] if residuals else math.nan
        high = residuals[min(len(residuals) - 1, math.ceil(0.99 * len(residuals)) - 1)] if residuals else math.nan
        summary.append({"corner": corner, "range": sensor_range, "count": len(group), "within": within,
                        "unfinished": unfinished, "median_pct": middle, "p99_pct": high,
                        "worst_pct": residuals[-1] if residuals else math.nan})
    return summary


def noise_table(summary):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Range", "     - Values", "     - Within 4 %", "     - No done",
             "     - Median (%)", "     - 99th percentile (%)", "     - Worst (%)"]
    for item in summary:
        lines += [f"   * - {item['corner']}", f"     - {item['range']}", f"     - {item['count']}",
                  f"     - {item['within']}", f"     - {item['unfinished']}", f"     - {item['median_pct']:.2f}",
                  f"     - {item['p99_pct']:.2f}", f"     - {item['worst_pct']:.2f}"]
    return "\n".join(lines) + "\n"


def row_values(values_csv, row, where):
    """Values of one row of a run's spec/values.csv whose 'where' starts with the given text."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: not a values table")
        found = []
        for line in reader:
            if line["row"] == row and line["where"].startswith(where):
                try:
                    found.append(float(line["value"]))
                except ValueError:
                    raise MeasurementError(f"{path}: {row} at {line['where']}: {line['value']!r}") from None
    if not found:
        raise MeasurementError(f"{path}: no {row} at {where}")
    return found


def noise_inputs(values_csv, sensor_range):
    """Offset sigma (fF, from the 3 sigma of the sampled offset row) and decision noise (fF rms, tt)."""
    offset_3sigma = max(row_values(values_csv, f"offset_r{sensor_range}", "ss_cold"))
    noise = max(row_values(values_csv, f"decision_noise_r{sensor_range}", f"tt range={sensor_range}"))
    return offset_3sigma / 3.0, noise


def main(argv):
    command, *arguments = argv
    if command == "sweeps":
        print(sweep_table(read(arguments)), end="")
    elif command == "noise":
        print(noise_table(noise_summary(read(arguments))), end="")
    elif command == "noise-inputs":
        values_csv, sensor_range = arguments
        sigma, noise = noise_inputs(values_csv, int(sensor_range))
        print(f"+offset_sigma_ff={sigma:.4f} +noise_ff={noise:.4f}")
    else:
        raise MeasurementError(f"unknown command {command}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, ValueError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        sys.exit(1)
