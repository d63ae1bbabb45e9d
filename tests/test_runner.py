import os
import threading
import time

import pytest

from beammixer import runner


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
