"""Figures of the flow run: router violations, worst slack over the corners, strobe latency at each."""

import math
import re
import sys
from pathlib import Path

from bilharm.measure import MeasurementError

CORNERS = ("slow", "fast")


def route_violations(text):
    """The router's violation count after its last iteration."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise MeasurementError("the router's log has no violation count")
    return int(counts[-1])


def corner_figures(text, corner):
    """Setup slack, hold slack and strobe latency that the timing script printed at one corner, in ns."""
    found = {}
    for key, name in (("setup", f"{corner}_setup_slack_ns"), ("hold", f"{corner}_hold_slack_ns"),
                      ("strobe", f"strobe_latency_{corner}_ns")):
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            raise MeasurementError(f"{name}: {len(values)} values printed at the {corner} corner")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{name}: {values[0]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise MeasurementError(f"{name}: {values[0]} (an unconstrained path?)")
        found[key] = value
    return found


def summary(route_log, timing_logs):
    """Lines 'name = value' for the flow rows, worst slack over the corners."""
    violations = route_violations(route_log)
    corners = {corner: corner_figures(timing_logs[corner], corner) for corner in CORNERS}
    lines = [f"route_violations = {violations}",
             f"setup_slack_ns = {min(figures['setup'] for figures in corners.values()):.4f}",
             f"hold_slack_ns = {min(figures['hold'] for figures in corners.values()):.4f}"]
    for corner, figures in corners.items():
        lines.append(f"strobe_latency_{corner}_ns = {figures['strobe']:.4f}")
    return lines


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text(errors="replace")


if __name__ == "__main__":
    try:
        route_file, slow_file, fast_file = sys.argv[1:4]
        print("\n".join(summary(read(route_file), {"slow": read(slow_file), "fast": read(fast_file)})))
    except (MeasurementError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
