#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import seq_netlist
from seq_netlist import OUTPUT_PINS

FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
STA_FIGURES = ["setup_ns", "hold_ns", "gating_setup_ns", "gating_hold_ns"]
ROUTED_SPICE = "spice/hg_seq_routed.spice"


class FlowError(Exception):
    pass


def instances(netlist):
    """Cell, instance name and pin-to-net map of every standard cell in a flat Verilog netlist."""
    found = []
    for cell, name, body in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", netlist,
                                       re.MULTILINE | re.DOTALL):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\(\s*(\\?\S+?\s?)\)", body)}
        found.append((cell, name, pins))
    return found


def clock_gate(netlist, clock="clk"):
    """The OR gate that PH0 meets first, checked to be the clock's only load and to take its
    enable from a flop clocked by its own output through clock buffers alone."""
    cells = instances(netlist)
    if not cells:
        raise FlowError("no standard cells in the routed netlist")
    loads = [(cell, name, pin, pins) for cell, name, pins in cells
             for pin, net in pins.items() if net == clock and pin not in OUTPUT_PINS]
    if len(loads) != 1:
        raise FlowError(f"PH0 has {len(loads)} loads: {', '.join(f'{c} {n}' for c, n, _, _ in loads)}")
    cell, name, clock_pin, pins = loads[0]
    if not re.fullmatch(r"sky130_fd_sc_hd__or\d_\d+", cell):
        raise FlowError(f"PH0 meets {cell} {name} first, not an OR gate")

    gated = pins.get("X")
    enables = [net for pin, net in pins.items() if pin not in OUTPUT_PINS and pin != clock_pin]
    if gated is None or len(enables) != 1:
        raise FlowError(f"the clock gate {name} has no single enable and output")
    drivers = {net: (cell, pins) for cell, _, pins in cells for pin, net in pins.items() if pin in OUTPUT_PINS}
    flop = drivers.get(enables[0])
    if flop is None or not re.fullmatch(r"sky130_fd_sc_hd__df\w+", flop[0]):
        raise FlowError(f"the clock gate's enable {enables[0]} does not come from a flip-flop")

    net = flop[1].get("CLK")
    for _ in range(len(cells)):
        if net == gated:
            return name, cell
        driver = drivers.get(net)
        if driver is None or not re.fullmatch(r"sky130_fd_sc_hd__(clk)?buf_\d+", driver[0]):
            break
        net = driver[1].get("A")
    raise FlowError("the flop that stops the clock is not clocked from the gate's output")


def route_violations(metrics):
    """Routing DRC and antenna violations that the flow counted after detailed routing."""
    total = 0
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"the flow's metrics have no count {key}")
        total += value
    return total


def worst_slack(text):
    """Worst of the setup, hold and gating slacks that one corner's timing session printed."""
    values = []
    for name in STA_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one line '{name} = X', found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {found[0]}: no timed path")
        values.append(value)
    return min(values)


def spice_difference(fresh, committed):
    """None where the committed SPICE of the routed netlist equals the fresh one, else the first line that differs."""
    if fresh == committed:
        return None
    old = committed.splitlines()
    new = fresh.splitlines()
    for number, (old_line, new_line) in enumerate(zip(old, new), 1):
        if old_line != new_line:
            return f"line {number} is {old_line!r} in {ROUTED_SPICE} and {new_line!r} from the flow"
    return f"{ROUTED_SPICE} has {len(old)} lines and the flow's {len(new)}"


def run(command, log, timeout, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout, env=env)
    if status.returncode != 0:
        raise FlowError(f"{command[0]} failed with status {status.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/seq_flow"))
    parser.add_argument("--cores", default="2")
    parser.add_argument("--renew", action="store_true", help=f"write {ROUTED_SPICE} from this run")
    args = parser.parse_args(argv)

    root = Path.cwd().resolve()
    work = Path(args.out).resolve() / "flow"
    results = work / "results/sky130hd/hg_seq/base"
    try:
        flow_home = os.environ["FLOW_HOME"]
        pdk_root = os.environ["PDK_ROOT"]
        work.mkdir(parents=True, exist_ok=True)

        # abc hangs in synthesis under a long TMPDIR, so the flow gets the system's default
        flow_env = {name: value for name, value in os.environ.items() if name not in ("TMPDIR", "TEMP", "TMP")}
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={root}/flow/hg_seq.mk", f"HG_ROOT={root}",
             f"WORK_HOME={work}", f"NUM_CORES={args.cores}", "finish"],
            work / "flow.log", FLOW_TIMEOUT_S, flow_env)

        routed = (results / "6_final.v").read_text()
        gate, gate_cell = clock_gate(routed)
        print(f"PH0 meets {gate_cell} {gate} first")

        # the pd bench simulates the committed SPICE, so it must be this run's
        spice = seq_netlist.generate(routed, seq_netlist.kit_file().read_text())
        (work / "hg_seq_routed.spice").write_text(spice)
        if args.renew:
            (root / ROUTED_SPICE).write_text(spice)
        difference = spice_difference(spice, (root / ROUTED_SPICE).read_text())

        metrics = json.loads((work / "logs/sky130hd/hg_seq/base/5_2_route.json").read_text())
        violations = route_violations(metrics)

        slacks = {}
        for corner, library in CORNERS.items():
            env = dict(os.environ, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
                       SEQ_SDC=str(root / "flow/hg_seq.sdc"), SEQ_LIB=f"{pdk_root}/{LIBERTY.format(library)}")
            log = work / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-exit", str(root / "flow/seq_sta.tcl")], log, STA_TIMEOUT_S, env)
            slacks[corner] = worst_slack(log.read_text())
    except (FlowError, seq_netlist.NetlistError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")
    if difference:
        print(f"seq_flow: the routed netlist's SPICE differs from {ROUTED_SPICE} ({difference}); the new one is "
              f"{work / 'hg_seq_routed.spice'}, and make seq-netlist renews it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
