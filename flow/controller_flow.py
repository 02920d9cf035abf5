#!/usr/bin/env python3
"""cal_ctrl through the stock OpenROAD flow, with its routing and slack figures."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
RESULTS = "sky130hd/cal_ctrl/base"

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
CHECKS = ["setup", "hold", "recovery", "removal"]


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# Report parsing

def route_violations(report, log):
    """Violations that detailed routing left, from its report, checked against its log."""
    entries = []
    for line in read(report).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            entries.append([])
        elif line[0].isspace() and entries and re.match(r"\s+\w[\w ]*(:|\s=)", line):
            entries[-1].append(line.strip())
        else:
            raise FlowError(f"{report}: unread line {line!r}")
    if any(not any(detail.startswith("bbox = (") for detail in entry) for entry in entries):
        raise FlowError(f"{report}: a violation has no bbox")

    text = read(log)
    if "Complete detail routing" not in text:
        raise FlowError(f"{log}: detailed routing did not finish")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{log}: no violation count")
    if int(counts[-1]) != len(entries):
        raise FlowError(f"{report} lists {len(entries)} violations, {log} counts {counts[-1]}")
    return len(entries)


def worst_slacks(text):
    """Worst slack of each check, from the 'slack CHECK VALUE' lines of slack.tcl."""
    worst = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowError(f"unread slack line {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"unread slack line {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack line without a number {line!r}")
        worst[fields[1]] = min(slack, worst.get(fields[1], slack))
    missing = [check for check in CHECKS if check not in worst]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} paths")
    return worst


def corner_figures(corner, text):
    """Each check's worst slack at one corner, and the worst of them as the corner's slack."""
    worst = worst_slacks(text)
    figures = {f"{check}_{corner}_ns": worst[check] for check in CHECKS}
    figures[f"slack_{corner}_ns"] = min(worst.values())
    return figures


def antenna_violations(text):
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("no antenna count")
    return int(nets[-1])


def constraint_problems(path):
    """check_setup's complaints, which must be none for a slack to stand."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{path}: {lines[0]}")


# Flow

def run(command, log, stage, env=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{stage}: {cpu:.1f} s CPU, {time.monotonic() - start:.1f} s wall", file=sys.stderr)
    if result.returncode != 0:
        tail = read(log).splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{stage} failed, see {log}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def flow(work):
    flow_home = environment("FLOW_HOME")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # KLAYOUT_CMD is emptied because every sub-make otherwise starts KLayout
    # for its version, and no stage before the GDS needs it.
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1", "KLAYOUT_CMD="]
    for stage in STAGES:
        run(make + [stage], work / f"{stage}.log", stage)


def timing(work, corner):
    pdk = environment("PDK_ROOT")
    library, rc = CORNERS[corner]
    env = dict(os.environ,
               ROUTED_ODB=str(work / "results" / RESULTS / "5_route.odb"),
               CORNER_LIB=str(pdk / KIT_LIB / library),
               CORNER_RULES=str(pdk / RC_RULES.format(rc)),
               CONTROLLER_SDC=str(FLOW / "cal_ctrl.sdc"),
               CORNER_SPEF=str(work / f"{corner}.spef"),
               CORNER_CHECK=str(work / f"check_setup_{corner}.txt"),
               CORNER_PATHS=str(work / f"paths_{corner}.txt"))
    log = work / f"slack_{corner}.log"
    run(["openroad", "-no_splash", "-threads", "1", "-exit", str(FLOW / "slack.tcl")],
        log, f"sta {corner}", env)
    constraint_problems(env["CORNER_CHECK"])
    text = read(log)
    return corner_figures(corner, text), antenna_violations(text)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "controller_flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    flow(work)
    route = route_violations(work / "reports" / RESULTS / "5_route_drc.rpt",
                             work / "logs" / RESULTS / "5_2_route.log")
    figures = {"route_violations": route}
    for corner in CORNERS:
        slacks, antennas = timing(work, corner)
        figures["antenna_violations"] = max(antennas, figures.get("antenna_violations", 0))
        figures.update(slacks)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"controller_flow: {error}", file=sys.stderr)
        sys.exit(1)
