import os
import stat

import pytest

from gotif import spice


def test_read_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read(tmp_path / "absent.dat")


def test_read_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out)\n0 0\n1e-9 zero\n")
    with pytest.raises(spice.SimulationError):
        spice.read(path)


DECK = """* divider
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
r2 out 0 3k
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
wrdata {output} v(out)
.endc
.end
"""


def test_run_and_read(tmp_path):
    spice.run(DECK.format(output="divider.dat"), tmp_path, "divider", ["divider.dat"])
    columns = spice.read(tmp_path / "divider.dat")
    assert columns["v(out)"][-1] == pytest.approx(0.75, rel=1e-6)
    assert columns["time"][-1] == pytest.approx(2e-9)


def test_run_without_output(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.format(output="other.dat"), tmp_path, "divider", ["divider.dat"])


def test_run_with_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        deck = DECK.format(output="divider.dat").replace("r2 out 0 3k", "r2 out 0 {missing}")
        spice.run(deck, tmp_path, "divider", ["divider.dat"])



def fake_ngspice(folder, code, log="ngspice done\n", output=None):
    """An ngspice stand-in on PATH that prints LOG, writes OUTPUT and exits with CODE."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    write = f"printf 'time v(out)\\n0 0\\n1e-9 1\\n' > {output}\n" if output else ""
    script.write_text(f"#!/bin/sh\n{write}printf '{log}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder) + os.pathsep + os.environ["PATH"]


def test_run_fails_on_exit_code_with_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", 1, output="out.dat"))
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck", ["out.dat"])


def test_run_passes_on_exit_zero_with_its_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", 0, output="out.dat"))
    log = spice.run("* deck\n.end\n", tmp_path / "run", "deck", ["out.dat"])
    assert "ngspice done" in log


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", 0, log="Error: no such vector v(x)\\n", output="out.dat"))
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.end\n", tmp_path / "run", "deck", ["out.dat"])


def test_read_keeps_a_repeated_scale(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("time v(a) time v(b)\n0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = spice.read(path)
    assert list(columns["time"]) == [0.0, 1e-9]
    assert list(columns["v(a)"]) == [1.0, 3.0]
    assert list(columns["v(b)"]) == [2.0, 4.0]


def test_read_refuses_two_columns_of_one_name(tmp_path):
    path = tmp_path / "clash.dat"
    path.write_text("time v(a) v(a)\n0 1 2\n1e-9 3 4\n")
    with pytest.raises(spice.SimulationError):
        spice.read(path)


def test_read_refuses_a_short_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.read(path)


def test_analysis_time_known_answer():
    log = "Circuit: * deck\n\nTotal analysis time (seconds) = 839.25\nTotal elapsed time (seconds) = 845.1\n"
    assert spice.analysis_time(log) == pytest.approx(839.25)


@pytest.mark.parametrize("log", ["no rusage here\n", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_analysis_time_missing_or_twice_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.analysis_time(log)
