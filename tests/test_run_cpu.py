"""CPU line of a run's log and the table of a run folder."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import run_cpu  # noqa: E402
import spice  # noqa: E402


def fake_ngspice(folder, monkeypatch, text, code=0):
    tool = Path(folder, "bin")
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{text}'\necho warning on stderr >&2\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{Path('/usr/bin')}:{Path('/bin')}")


def test_log_ends_with_the_cpu_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, " Reference value :  1.00000e-09\\nNo. of Data Rows : 3\\n")
    deck = tmp_path / "isf.sp"
    deck.write_text("* deck\n.control\ntran 1.2496e-12 4.1266e-08 0 1.2496e-12\n.endc\n.end\n")
    out = spice.run(deck, tmp_path)
    assert "Data Rows" in out and "stderr" not in out
    log = (tmp_path / "isf.log").read_text()
    assert "warning on stderr" in log
    cpu, simulated = run_cpu.read_log(tmp_path / "isf.log")
    assert cpu >= 0 and simulated == pytest.approx(41.266e-9)


def test_failed_run_still_writes_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "nothing\\n", code=1)
    deck = tmp_path / "ripple.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path)
    assert run_cpu.read_log(tmp_path / "ripple.log")[1] is None


def test_table_groups_runs_by_kind(tmp_path):
    for name, cpu in (("f_b0_f0_t6", 5.0), ("f_b1_f64_t6", 7.0), ("f_b13_f51_t6_T-20", 6.0), ("noise_03", 1.0)):
        (tmp_path / f"{name}.log").write_text(" Reference value :  2.5e-09\n" + spice.CPU_LINE.format(cpu))
        (tmp_path / f"{name}.sp").write_text("* deck\n.control\ntran 4p 2.6n\n.endc\n" if name.startswith("f_") else "* noise\n")
    (tmp_path / "command.log").write_text("cpu_s = 1\n")
    rows = run_cpu.table(tmp_path)
    assert rows["frequency"]["runs"] == 2 and rows["frequency"]["cpu"] == pytest.approx(12.0)
    assert rows["frequency, temperature"]["runs"] == 1
    assert rows["frequency"]["simulated"] == pytest.approx(5.2e-9)
    assert rows["noise at a bias point"]["cpu"] == pytest.approx(1.0)
    assert rows["noise at a bias point"]["simulated"] == 0


def test_log_without_a_cpu_line_fails(tmp_path):
    (tmp_path / "isf.log").write_text("Total analysis time (seconds) = 6.4\n")
    with pytest.raises(run_cpu.RunCpuError):
        run_cpu.table(tmp_path)
