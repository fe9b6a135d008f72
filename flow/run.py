import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


def drc_count(report, log):
    """Violations in the detailed router's final DRC report, checked against its last count in the log."""
    if not report.is_file():
        raise FlowError(f"no DRC report {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations, {log} ends with {counts[-1]}")
    return listed


def timing(text):
    """Worst setup and hold slack over the corners, and the antenna count, from timing.tcl's log."""
    corners = re.findall(r"^corner (\w+) setup (\S+) hold (\S+)$", text, re.MULTILINE)
    if sorted(name for name, _, _ in corners) != ["fast", "slow"]:
        raise FlowError(f"expected the slow and fast corners once each, found {corners}")
    antennas = re.findall(r"^antenna violations (\d+)$", text, re.MULTILINE)
    if len(antennas) != 1:
        raise FlowError("no antenna count")
    try:
        slacks = [(float(setup), float(hold)) for _, setup, hold in corners]
    except ValueError as error:
        raise FlowError(f"unreadable slack: {error}") from error

    # a corner with nothing timed reads about 1e30
    if not all(abs(value) < 1e6 for pair in slacks for value in pair):
        raise FlowError(f"slacks {slacks} include an untimed corner")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks), int(antennas[0])


def make(work, target, log, *settings):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *settings, target]
    # yosys-abc can hang on a long TMPDIR when TERM is unset, as in CI
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as stream:
        done = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"make {target} exited with {done.returncode}, see {log}")
    return log.read_text()


def run(out):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # a fresh run folder, so that make rebuilds every step and no earlier result is read
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(work, "finish", out / "flow.log")
    design = Path("sky130hd", "gain_decode", "base")
    violations = drc_count(work / "reports" / design / "5_route_drc.rpt",
                           work / "logs" / design / "5_2_route.log")

    text = make(work, "run", out / "timing.log", f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=7_timing")
    setup, hold, antennas = timing(text)
    return setup, hold, violations + antennas


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        setup, hold, violations = run(out)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
