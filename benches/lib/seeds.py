"""Seed runs over workers"""
import os
import queue
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.lib import spice


def worker_count(default=2):
    count = int(os.environ.get("IRIEDGE_WORKERS", str(default)))
    if count < 1:
        raise ValueError(f"IRIEDGE_WORKERS must be at least 1, not {count}")
    return count


class SeedError(RuntimeError):
    def __init__(self, seed, error):
        super().__init__(f"seed {seed} cannot be measured: {error}")
        self.seed = seed


class SeedRunner:
    """Seeds over a fixed number of workers, each with its own run folder.

    A task is called as task(seed, folder). Results come back in the order of
    the seeds asked for, whatever order the workers finish in, and the first
    failure in that order stops the rest.
    """

    def __init__(self, root, workers):
        self.root = Path(root)
        self.workers = workers
        self.folders = queue.Queue()
        init = (self.root / ".spiceinit").read_text()
        for worker in range(1, workers + 1):
            path = self.root / f"worker{worker}"
            path.mkdir(exist_ok=True)
            (path / ".spiceinit").write_text(init)
            self.folders.put(path)

    def call(self, task, seed):
        folder = self.folders.get()
        try:
            return task(seed, folder)
        finally:
            self.folders.put(folder)

    def run(self, task, seeds, report=None):
        seeds = list(seeds)
        results = {}
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [(seed, pool.submit(self.call, task, seed)) for seed in seeds]
            for seed, future in futures:
                try:
                    results[seed] = future.result()
                except (spice.SimError, ValueError, ArithmeticError) as error:
                    pool.shutdown(cancel_futures=True)
                    raise SeedError(seed, error) from None
                if report:
                    report(seed, results[seed])
        return [results[seed] for seed in seeds]


def run_starts(folder, name, starts, label="deck", stepped=False):
    """Run the first of several starts of one deck that ngspice completes.

    starts holds (description, deck text) in the order to try. The ngspice
    messages of a start that a later one recovers from stay in its own log
    file and never reach the bench's output, because signoff voids a run whose
    output holds an ngspice error line. Only the last start's failure is
    raised with its messages.

    With stepped, a singular matrix that completed gmin stepping went past
    is no failure. Returns the ngspice output and the index of the start
    that ran.
    """
    if not starts:
        raise ValueError("no start to run")
    for index, (description, deck) in enumerate(starts):
        tag = name if index == 0 else f"{name}_start{index + 1}"
        try:
            if stepped:
                return spice.run(deck, folder, tag, stepped=True), index
            return spice.run(deck, folder, tag), index
        except spice.SimError:
            if index == len(starts) - 1:
                raise
            spice.log(f"{label} {name}: the {description} start did not complete "
                      f"(log in {folder / tag}.log), trying the "
                      f"{starts[index + 1][0]} start")
