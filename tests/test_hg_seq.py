import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = [
    "reset and normal wake",
    "pd pulse in the second cycle, PH0 running",
    "pd pulse in the second cycle, PH0 stopped after pd",
    "release with PH0 stopped",
    "pd pulse shorter than a cycle, after cycle 56",
    "runt first edge",
]


def run_bench(rtl, folder):
    binary = folder / "hg_seq_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/hg_seq_tb.sv"), str(rtl)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_directed_cases_of_the_sequencer(tmp_path):
    output = run_bench(ROOT / "rtl/hg_seq.sv", tmp_path)
    for case in CASES:
        assert f"{case}: 0 failures" in output, output
    assert re.search(r"^failures = 0$", output, re.MULTILINE), output
