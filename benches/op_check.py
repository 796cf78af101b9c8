#!/usr/bin/env python3
"""Fails a run whose operating point fell back to a transient one."""
import os
import sys
from pathlib import Path

FALLBACK = "Transient op started"
FINISHED = "Simulation executed from .control section"


def check(text):
    """Returns 1 for a proper operating point, 0 for a transient fallback; raises on a log that did not finish."""
    if FINISHED not in text:
        raise ValueError("the log does not show a finished run")
    return 0 if FALLBACK in text else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        proper = check(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"op_check: {log}: {error}", file=sys.stderr)
        return 1
    if not proper:
        print("op_check: the operating point fell back to a transient one", file=sys.stderr)
        return 1
    print(f"op_proper = {proper}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
