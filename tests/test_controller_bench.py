import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "controller.py"
spec = importlib.util.spec_from_file_location("controller_bench", BENCH)
controller_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(controller_bench)

BenchError = controller_bench.BenchError

OUTPUT = """FAIL wait 8, limit 13, flip on read 1, weak cells ffff: locked at code 14, expected 15
failures = 3
cases = 17
benches/controller/cal_ctrl_tb.sv:326: $finish called at 453452000000 (1ps)
"""


def test_reads_known_figures():
    assert controller_bench.read_figures(OUTPUT, ("failures", "cases")) == {"failures": 3, "cases": 17}


def test_failure_message_is_not_a_figure():
    # "code 14" inside a message must not be read as a figure named code
    with pytest.raises(BenchError):
        controller_bench.read_figures(OUTPUT, ("code",))


def test_missing_line_fails():
    with pytest.raises(BenchError):
        controller_bench.read_figures(OUTPUT.replace("cases = 17\n", ""), ("failures", "cases"))


@pytest.mark.parametrize("garbled", ["failures = 3x", "failures = -3", "failures = 2.5", "failures =", "failures = x"])
def test_garbled_line_fails(garbled):
    with pytest.raises(BenchError):
        controller_bench.read_figures(OUTPUT.replace("failures = 3", garbled), ("failures", "cases"))


def test_repeated_figure_fails():
    with pytest.raises(BenchError):
        controller_bench.read_figures(OUTPUT + "failures = 0\n", ("failures", "cases"))


# whole runs on small benches written here

def small_bench(cases, name, body):
    path = cases / f"controller_{name}.sv"
    path.write_text(f"module {name};\n  initial begin\n{body}\n  end\nendmodule\n")
    return path


def run_bench(monkeypatch, cases, benches):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "controller_run"))
    monkeypatch.setattr(controller_bench, "BENCHES", benches)
    controller_bench.main()


def test_whole_run_prints_every_figure(monkeypatch, cases, capsys):
    search = small_bench(cases, "search", '    $display("failures = 0");\n    $display("cases = 17");')
    reset = small_bench(cases, "reset", '    $display("unknown_outputs = 2");')
    run_bench(monkeypatch, cases, [("search", str(search), ("failures", "cases")),
                                   ("reset", str(reset), ("unknown_outputs",))])
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "cases = 17", "unknown_outputs = 2"]


def test_missing_figure_fails(monkeypatch, cases):
    search = small_bench(cases, "search", '    $display("failures = 0");')
    with pytest.raises(BenchError):
        run_bench(monkeypatch, cases, [("search", str(search), ("failures", "cases"))])


def test_failed_compile_fails(monkeypatch, cases):
    broken = small_bench(cases, "broken", "    this is not verilog;")
    with pytest.raises(BenchError):
        run_bench(monkeypatch, cases, [("broken", str(broken), ("failures",))])


def test_fatal_simulation_fails(monkeypatch, cases):
    fatal = small_bench(cases, "fatal", '    $display("failures = 0");\n    $fatal(1, "stopped");')
    with pytest.raises(BenchError):
        run_bench(monkeypatch, cases, [("fatal", str(fatal), ("failures",))])
