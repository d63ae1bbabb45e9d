import os
import subprocess
import threading
import time
from pathlib import Path

import pytest

from beammixer import runner
from beammixer.measure import MeasureError


class Counter:
    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.peak = 0

    def run_deck(self, deck, folder, name):
        with self.lock:
            self.running += 1
            self.peak = max(self.peak, self.running)
        time.sleep(0.05)
        with self.lock:
            self.running -= 1
        return f"{name} done"


@pytest.mark.skipif(not hasattr(os, "sched_setaffinity"), reason="no CPU affinity on this platform")
def test_pool_follows_the_cpu_affinity(monkeypatch, tmp_path):
    allowed = os.sched_getaffinity(0)
    if len(allowed) < 2:
        pytest.skip("fewer than two usable CPUs")
    counter = Counter()
    monkeypatch.setattr(runner, "run_deck", counter.run_deck)
    decks = {f"deck{index}": "" for index in range(8)}

    # the pool's threads inherit the affinity of the thread that starts them
    os.sched_setaffinity(0, sorted(allowed)[:2])
    try:
        assert runner.usable_cpus() == 2
        logs = runner.run_decks(decks, tmp_path)
    finally:
        os.sched_setaffinity(0, allowed)
    assert logs == {name: f"{name} done" for name in decks}
    assert counter.peak == 2


def test_cpu_count_without_affinity(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    assert runner.usable_cpus() == (os.cpu_count() or 1)


class FakeNgspice:
    """Stands in for ngspice: the first run of a deck with KLU loses its operating point."""

    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, command, cwd, **_):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout=self.logs.pop(0), stderr="")


LOST = "Warning: source stepping failed\nError: Timestep too small; time = 0\n"


def test_lost_operating_point_runs_again_without_klu(tmp_path, monkeypatch, capsys):
    fake = FakeNgspice([LOST, "v(a) = 1\n"])
    monkeypatch.setattr(runner.subprocess, "run", fake)
    log = runner.run_deck("deck\n.options klu\n.end\n", tmp_path, "array")
    assert log == "v(a) = 1\n"
    assert ".options klu" in fake.decks[0] and ".options klu" not in fake.decks[1]
    assert (tmp_path / "array.klu.log").read_text() == LOST
    assert "run again with the default solver" in capsys.readouterr().out


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    fake = FakeNgspice(["Error: Timestep too small; time = 3e-9\n"])
    monkeypatch.setattr(runner.subprocess, "run", fake)
    with pytest.raises(MeasureError, match="ngspice failed in model.sp"):
        runner.run_deck("deck\n.options klu\n.end\n", tmp_path, "model")
    assert len(fake.decks) == 1

    # a deck on the default solver that loses its operating point fails at once
    fake = FakeNgspice([LOST])
    monkeypatch.setattr(runner.subprocess, "run", fake)
    with pytest.raises(MeasureError):
        runner.run_deck("deck\n.end\n", tmp_path, "noise")
    assert len(fake.decks) == 1
