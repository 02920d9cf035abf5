#!/usr/bin/env python3
"""controller bench: the controller's self-checking Icarus bench and its reset test."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ["rtl/cal_ctrl.sv", "benches/controller/canary_macro.sv"]

# top module, its file and the figures that it prints
BENCHES = [
    ("cal_ctrl_tb", "benches/controller/cal_ctrl_tb.sv", ("failures", "cases")),
    ("cal_ctrl_reset_tb", "benches/controller/cal_ctrl_reset_tb.sv", ("unknown_outputs",)),
]


class BenchError(RuntimeError):
    pass


def read_figures(log, names):
    """Whole-number figures printed once each as 'name = N'; a missing, repeated or garbled one is an error."""
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=(.*)$", log, re.MULTILINE)
        if not lines:
            raise BenchError(f"controller: {name} was not printed")
        if len(lines) > 1:
            raise BenchError(f"controller: {name} was printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"controller: {name} = {value!r} is not a count")
        figures[name] = int(value)
    return figures


def run(command, log):
    """Runs command from the project's root, keeps its output in log and returns it."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"controller: {' '.join(command)} exited with {result.returncode}:\n{text}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for top, bench, names in BENCHES:
        image = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(image), *MODELS, bench], folder / f"{top}.compile.log")
        output = run(["vvp", "-n", str(image)], folder / f"{top}.log")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(line, file=sys.stderr)
        figures.update(read_figures(output, names))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(str(error))
