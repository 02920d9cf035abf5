import pytest

from hagstone import ngspice
from hagstone.ngspice import Environment, SimulationError


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    return monkeypatch


def test_vref_defaults_to_nominal(signoff_run):
    assert Environment().vref == 1.2


def test_vref_from_the_run(signoff_run):
    signoff_run.setenv("SIGNOFF_VREF", "1.17")
    assert Environment().vref == 1.17


def test_garbled_vref_fails(signoff_run):
    signoff_run.setenv("SIGNOFF_VREF", "1.2 V")
    with pytest.raises(SimulationError):
        Environment()


def test_missing_netlist_fails(signoff_run, tmp_path):
    (tmp_path / "netlist.spice").unlink()
    with pytest.raises(SimulationError):
        Environment()


def test_allocator_is_installed():
    assert ngspice.allocator() is not None, "libjemalloc2 is not installed"


def test_allocator_preloaded_once(monkeypatch):
    monkeypatch.setattr(ngspice, "allocator", lambda: "libjemalloc.so.2")
    monkeypatch.setenv("LD_PRELOAD", "libother.so")
    assert ngspice.process_environment()["LD_PRELOAD"] == "libjemalloc.so.2 libother.so"
    monkeypatch.setenv("LD_PRELOAD", "libjemalloc.so.2")
    assert ngspice.process_environment()["LD_PRELOAD"] == "libjemalloc.so.2"


def test_no_allocator_leaves_preload_alone(monkeypatch):
    monkeypatch.setattr(ngspice, "allocator", lambda: None)
    monkeypatch.delenv("LD_PRELOAD", raising=False)
    assert "LD_PRELOAD" not in ngspice.process_environment()
