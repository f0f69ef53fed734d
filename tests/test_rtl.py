import os
import re
import subprocess
from pathlib import Path

import pytest

from bilharm import flow_figures
from bilharm.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["tb_balance_search", "tb_balance_search_reset"]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_CELLS = ["-l", str(KIT_VERILOG / "sg13g2_stdcell.v"), "-l", str(KIT_VERILOG / "sg13g2_udp.v")]


@pytest.mark.parametrize("bench", BENCHES)
def test_icarus_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "rtl/balance_search.sv", f"tests/rtl/{bench}.sv", *KIT_CELLS],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    counts = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert counts, f"{bench} printed no count:\n{run.stdout[-2000:]}"
    passed, failed = map(int, counts[-1])
    assert passed > 0 and failed == 0, run.stdout[-4000:]


# figures of the flow script
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 70.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


def timing(corner, setup, hold, strobe):
    return (f"Startpoint: x\n{corner}_setup_slack_ns = {setup}\n{corner}_hold_slack_ns = {hold}\n"
            f"strobe_latency_{corner}_ns = {strobe}\n")


def test_known_figures():
    lines = flow_figures.summary(ROUTE_LOG, {"slow": timing("slow", 2.29, 0.35, 1.26),
                                             "fast": timing("fast", 2.59, 0.11, 0.53)})
    assert lines == ["route_violations = 3", "setup_slack_ns = 2.2900", "hold_slack_ns = 0.1100",
                     "strobe_latency_slow_ns = 1.2600", "strobe_latency_fast_ns = 0.5300"]


@pytest.mark.parametrize("slow, fast", [((-0.4, 0.2), (0.3, 0.1)), ((0.3, 0.1), (-0.4, 0.2))])
def test_worst_slack_in_either_corner(slow, fast):
    lines = flow_figures.summary(ROUTE_LOG, {"slow": timing("slow", *slow, 1.0),
                                             "fast": timing("fast", *fast, 0.5)})
    assert "setup_slack_ns = -0.4000" in lines and "hold_slack_ns = 0.1000" in lines


def test_refuses_missing_and_garbled_figures():
    good = {"slow": timing("slow", 1, 1, 1), "fast": timing("fast", 1, 1, 1)}
    with pytest.raises(MeasurementError, match="no violation count"):
        flow_figures.summary("routing finished\n", good)
    with pytest.raises(MeasurementError, match="0 values"):
        flow_figures.summary(ROUTE_LOG, {"slow": good["slow"], "fast": "Error: no paths\n"})
    with pytest.raises(MeasurementError, match="not a number"):
        flow_figures.summary(ROUTE_LOG, {"slow": timing("slow", "nan?", 1, 1), "fast": good["fast"]})
    with pytest.raises(MeasurementError, match="unconstrained"):
        flow_figures.summary(ROUTE_LOG, {"slow": timing("slow", "1e+30", 1, 1), "fast": good["fast"]})
    with pytest.raises(MeasurementError, match="no such file"):
        flow_figures.read("/nonexistent/timing_slow.log")
