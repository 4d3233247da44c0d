"""Progress follower"""

import io
import subprocess
import sys

from bulrush import follow


def test_shows_progress_and_figures_only(tmp_path):
    print("following a finished log")
    log = tmp_path / "command.log"
    log.write_text("model: corner tt\n     -.--ns INFO gpi chatter\nlane: at 3.20 ns of 27.89 ns, 120 CPU-s\n"
                   "errors = 0\npartial line")
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    out = io.StringIO()
    follow.follow(log, child.pid, "lane", out=out, poll=0.01)
    assert out.getvalue().splitlines() == ["model: corner tt", "lane: at 3.20 ns of 27.89 ns, 120 CPU-s",
                                           "errors = 0"]


def test_quiet_run_still_reports(tmp_path):
    print("following a run that writes nothing")
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])
    out = io.StringIO()
    follow.follow(tmp_path / "absent.log", child.pid, "lane", out=out, quiet_period=0.1, poll=0.02)
    child.wait()
    lines = out.getvalue().splitlines()
    assert lines and all(line.startswith("lane: running for") for line in lines)
    assert "log not written yet" in lines[0]
