#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# dwa_flow.py  the logic through the stock OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------------------
"""Run ORFS on rtl/dwa_logic.sv with flow/dwa, time the routed block at the slow and fast corner
and print the worst slacks and the violations left after detailed routing.

    python3 benches/dwa_flow.py [FOLDER]

FOLDER (default $SIGNOFF_DIR) takes the flow's whole work tree; nothing is written elsewhere.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/dwa/config.mk"
SDC = ROOT / "flow/dwa/dwa.sdc"
TIMING = ROOT / "flow/dwa/timing.tcl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CORES = 2
FIGURES = ("setup", "hold", "pq_to_sel", "antenna_nets")
LINE = re.compile(r"^dwa_timing (\w+) (\S+)$", re.M)


class FlowError(Exception):
    pass


# ---- Reports -------------------------------------------------------------------------------
def read_timing(text):
    """The figures that timing.tcl printed, each exactly once and finite."""
    found = {}
    for name, value in LINE.findall(text):
        if name in found:
            raise FlowError(f"timing printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"timing printed {name} as {value}") from None
        if found[name] != found[name] or abs(found[name]) > 1e6:
            raise FlowError(f"timing printed {name} as {value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"timing printed no {', '.join(missing)}")
    return found


def read_drc_errors(text):
    """Violations left by the detailed router's last iteration, from its metrics."""
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no violation count") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"the router's violation count reads {count!r}")
    return count


def worst(corners):
    """Worst setup and hold slack over the corners, and the violations left."""
    return {"setup_slack_ns": min(figures["setup"] for figures in corners.values()),
            "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
            "pq_to_sel_ns": min(figures["pq_to_sel"] for figures in corners.values()),
            "antenna_nets": max(int(figures["antenna_nets"]) for figures in corners.values())}


# ---- Flow ----------------------------------------------------------------------------------
def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{command[0]} failed ({log}):\n" + "\n".join(tail))


def flow(folder):
    flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")
    libraries = {corner: Path(pdk_root) / LIBERTY / name for corner, name in CORNERS.items()}
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"no {path}")

    # The flow writes its tree and a few files into its working folder, so both are the run's own.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    variables = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}"]
    # Under `make test` the calling make's flags, job server and level reach this make through the
    # environment; the stock flow then found no rule for its floorplan's SDC (doc/failures.md 60).
    clean = {name: value for name, value in os.environ.items()
             if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")}
    run(["make", "-f", str(Path(flow_home) / "Makefile"), *variables, "finish"], folder / "flow.log", cwd=work,
        env=clean)

    results = work / "results/sky130hd/dwa/base"
    drc_errors = read_drc_errors((work / "logs/sky130hd/dwa/base/5_2_route.json").read_text())

    # one corner a session, so that no clock latency mixes the two
    corners = {}
    for corner, library in libraries.items():
        log, checks = folder / f"timing_{corner}.log", folder / f"checks_{corner}.txt"
        environment = dict(os.environ, DWA_LIBERTY=str(library), DWA_RESULTS=str(results), DWA_SDC=str(SDC),
                           DWA_CHECKS=str(checks))
        run(["openroad", "-exit", "-no_init", str(TIMING)], log, cwd=work, env=environment)
        text = log.read_text()
        if re.search(r"STA-16\d\d", text):
            raise FlowError(f"the parasitics do not match the routed netlist ({log})")
        if checks.read_text().strip():
            raise FlowError(f"paths left untimed at {corner}: {checks}")
        corners[corner] = read_timing(text)
    return worst(corners), drc_errors, corners


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dwa_flow: give a folder or set SIGNOFF_DIR")
    start = time.monotonic()
    try:
        figures, drc_errors, corners = flow(Path(folder).resolve())
    except (OSError, FlowError) as problem:
        sys.exit(f"dwa_flow: {problem}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner, values in corners.items():
        print(f"dwa_flow: {corner}: setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns, "
              f"pq to sel {values['pq_to_sel']:.3f} ns")
    print(f"dwa_flow: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {drc_errors + figures['antenna_nets']}")


if __name__ == "__main__":
    main()
