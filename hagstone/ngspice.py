"""Runs ngspice decks for the command benches, one thread a run."""
import ctypes.util
import os
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# d_cosim cannot roll back a rejected time step, so its two warnings void a run.
# A co-simulator that did not load leaves its ports unconnected and warns only.
FATAL = ("timestep too small", "Transient solution failed", "simulation(s) aborted",
         "doAnalyses: ", "Error: ", "singular matrix", "time reversal", "XSPICE time is behind",
         "Unable to open input file", "mismatched XSPICE/co-simulator")


# Every kit device gets its own copy of its model's bins, close to 1 MB a
# device and 3 GB for the macro. With jemalloc preloaded a macro deck takes
# about a third less CPU time than under glibc's allocator and writes
# bit-identical results, so ngspice runs with it wherever it is installed.
ALLOCATOR = "jemalloc"


class SimulationError(RuntimeError):
    pass


def allocator():
    """File name of the preloaded allocator, or None when it is not installed."""
    return ctypes.util.find_library(ALLOCATOR)


def process_environment():
    """The environment of an ngspice run: ours, with the allocator preloaded."""
    environment = dict(os.environ)
    library = allocator()
    if library is not None:
        preloaded = environment.get("LD_PRELOAD", "").split()
        if library not in preloaded:
            environment["LD_PRELOAD"] = " ".join([library] + preloaded)
    return environment


class Environment:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None

        # VREF is the bandgap's nominal 1.2 V unless a run sets it (--at vref=1.17)
        try:
            self.vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        except ValueError:
            raise SimulationError(f"SIGNOFF_VREF is not a number: {os.environ['SIGNOFF_VREF']!r}") from None
        try:
            self.temp = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
        except ValueError:
            raise SimulationError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
        self.root = Path(__file__).resolve().parent.parent
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, *cells):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / 'cells' / cell}" for cell in cells]
        return "\n".join(lines) + "\n"


def run(deck, name, folder):
    """Writes deck as folder/name.sp, runs it and returns its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=process_environment(),
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, name, log)
    return text


def check_log(text, name, log):
    """Raises SimulationError when an ngspice log holds a marker that voids the run."""
    for marker in FATAL:
        if marker in text:
            raise SimulationError(f"{name}: '{marker.strip()}' in {log}")
