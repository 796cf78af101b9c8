#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TIMEOUT_S = 600
BENCHES = {
    "seq_tb": (["benches/seq_tb.sv", "benches/hg_seq_model.sv"], "failures", "checks"),
    "seq_reset": (["benches/seq_reset.sv"], "reset_unknowns", "samples"),
}


class BenchError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = N' in a simulation's output."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def result(text, name, count):
    """The figure of a finished simulation, which must have made some checks."""
    if "$finish called" not in text:
        raise BenchError("the simulation did not reach $finish")
    if figure(text, count) == 0:
        raise BenchError(f"the simulation made no checks ({count} = 0)")
    return figure(text, name)


def simulate(top, sources, rtl, folder):
    binary = folder / top
    for path in sources + [rtl]:
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *sources, str(rtl)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {top} with status {run.returncode}:\n{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default="rtl/hg_seq.sv")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/seq_tb"))
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, (sources, name, count) in BENCHES.items():
            output = simulate(top, sources, args.rtl, folder)
            for line in output.splitlines():
                if line.endswith(" failures"):
                    print(line)
            figures[name] = result(output, name, count)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
