import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "gain_decode.sv"
TABLE = ROOT / "rtl" / "tb" / "gain_decode_table.mem"

BENCHES = {
    "check": ("gain_decode_tb", ROOT / "rtl" / "tb" / "gain_decode_tb.sv", [f"+table={TABLE}"]),
    "reset": ("gain_decode_reset_tb", ROOT / "rtl" / "tb" / "gain_decode_reset_tb.sv", []),
}


def summary(text):
    """Returns (checks, failures) from a testbench's log; each line must appear exactly once."""
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
        if not found[0].isdigit():
            raise ValueError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise ValueError("the testbench checked nothing")
    return counts["checks"], counts["failures"]


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")

    work.mkdir(parents=True, exist_ok=True)
    total = 0
    for name, (top, bench, plusargs) in BENCHES.items():
        image = work / f"{name}.vvp"
        log = work / f"{name}.log"

        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(bench)],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            log.write_text(compiled.stdout + compiled.stderr)
            raise RuntimeError(f"{name}: iverilog failed, see {log}")

        simulated = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
        log.write_text(simulated.stdout + simulated.stderr)
        if simulated.returncode != 0:
            raise RuntimeError(f"{name}: vvp exited with {simulated.returncode}, see {log}")

        try:
            checks, failures = summary(simulated.stdout)
        except ValueError as error:
            raise RuntimeError(f"{name}: {error}, see {log}") from error
        print(f"{name}: {failures} of {checks} checks failed, log in {log}", file=sys.stderr)
        total += failures
    return total


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        total = run(work)
    except (RuntimeError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
