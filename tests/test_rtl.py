import os
import re
import subprocess
from pathlib import Path

import pytest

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
