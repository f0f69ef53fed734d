"""Table of a sampled search record: each mismatch sample's final code, flags and residual."""

import re
import sys
from pathlib import Path

from bilharm import post
from bilharm.measure import MeasurementError


def figures(text):
    """The figures that a post printed, name to list of values."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


def sample_rows(folder):
    """One row a sample folder: range, sample, code, round, done, at_limit, signed residual in %."""
    rows = []
    for sample in sorted(Path(folder).glob("*_sample_*"), key=lambda path: path.name):
        match = re.search(r"range_(\d)(?:\.0)?_sample_(\d+)$", sample.name)
        if not match:
            raise MeasurementError(f"{sample.name}: not a range and sample folder")
        log = sample / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such file")
        (_, code, rounding, done, limit), = post.tagged_rows(log.read_text(errors="replace"), "search_run", 5)
        printed = sample / "post.log"
        residual = figures(printed.read_text()).get("residual_signed_pct") if printed.is_file() else None
        rows.append((int(match[1]), int(match[2]), int(code), int(rounding), int(done), int(limit),
                     residual[0] if residual else None))
    if not rows:
        raise MeasurementError(f"no sample folders under {folder}")
    return sorted(rows)


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Range", "     - Sample", "     - Code", "     - round", "     - done", "     - at_limit",
             "     - Residual (%)"]
    for sensor_range, sample, code, rounding, done, limit, residual in rows:
        shown = "no figure" if residual is None else f"{residual:+.2f}"
        lines += [f"   * - {sensor_range}", f"     - {sample}", f"     - {code}", f"     - {rounding}",
                  f"     - {done}", f"     - {limit}", f"     - {shown}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        print(table(sample_rows(sys.argv[1])), end="")
    except (MeasurementError, IndexError) as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
