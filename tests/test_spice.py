"""ngspice plumbing shared by the benches: the run folder's start-up file and the log check."""
import os
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402

# the lines that ngspice 45 printed for `stop when time > 20n` before `tran` and `resume`
PAUSED = """1 : condition met: stop  when time > 2e-08
doAnalyses: pause requested
tran simulation interrupted
v(b)[0] = 0.000000e+00
length(time) = 2.310000e+02
"""


def test_paused_analysis_is_no_error():
    spice.check_log(PAUSED)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 4.50336e-08, timestep = 6.25e-24: trouble with node \"fref\"",
    "doAnalyses: iteration limit reached",
    "Error: no such vector v(nothere)",
    "run simulation(s) aborted",
])
def test_failed_analysis_is_an_error(line):
    with pytest.raises(spice.SimError):
        spice.check_log(PAUSED + line + "\n")


def test_pause_words_inside_another_line_still_fail():
    with pytest.raises(spice.SimError):
        spice.check_log("doAnalyses: pause requested, then TRAN: Timestep too small\n")



def test_spiceinit_is_never_read_empty_while_threads_write_it(tmp_path):
    # CI's loop bench at tt exited 1 when its fine-step deck started while another thread
    # rewrote the run folder's .spiceinit, which ngspice then read empty.
    target = tmp_path / ".spiceinit"
    spice.write_spiceinit(tmp_path)
    expected = target.read_text()
    assert "num_threads=1" in expected and "osdi " in expected
    other = "set num_threads=1\n"
    done = threading.Event()
    seen = []

    def reader():
        while not done.is_set():
            seen.append(target.read_text())

    def writer():
        for _ in range(200):
            # another whole text in place makes the next call write the file again
            partial = tmp_path / f"other.{threading.get_ident()}"
            partial.write_text(other)
            os.replace(partial, target)
            spice.write_spiceinit(tmp_path)

    check = threading.Thread(target=reader)
    writers = [threading.Thread(target=writer) for _ in range(4)]
    check.start()
    for thread in writers:
        thread.start()
    for thread in writers:
        thread.join()
    done.set()
    check.join()
    assert seen and set(seen) <= {expected, other}
    spice.write_spiceinit(tmp_path)
    assert target.read_text() == expected
    assert not list(tmp_path.glob("*.partial"))
