# ---------------------------------------------------------------------------
# runner.py   Decks mapped over an executor
# ---------------------------------------------------------------------------
import contextlib
import functools
import os
import sys
import threading
import time
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import Callable

from .errors import ScanError
from .spice import Deck, Usage, run_deck

EVERY = 10.0
SESSION_COLUMNS = "deck\tstatus\tweight\twall_s\tcore_s"


def default_workers() -> int:
    """One worker per processor that this process may run on. os.cpu_count()
    counts the machine's processors and ignores the affinity that CI sets."""
    count = len(os.sched_getaffinity(0))
    if count < 1:
        raise ScanError(321, "this process may run on no processor")
    return count


def workers_or_default(workers: int | None) -> int:
    if workers is None:
        return default_workers()
    if workers < 1:
        raise ScanError(321, f"{workers} workers asked for; at least one is needed")
    return workers


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------
def clock_text(seconds: float) -> str:
    seconds = round(seconds)
    if seconds < 60:
        return f"{seconds} s"
    minutes, seconds = divmod(seconds, 60)
    if minutes < 60:
        return f"{minutes} min {seconds:02d} s"
    hours, minutes = divmod(minutes, 60)
    return f"{hours} h {minutes:02d} min"


class Progress:
    """Sessions done of all, time spent and an estimate of the time left, as
    plain lines at most one in EVERY seconds, and always after the last.
    The estimate weighs each session by its deck's weight. Sessions replayed
    from the cache cost nothing, so they leave the weights that time is
    shared over."""

    def __init__(self, label: str, weights: list[float], clock: Callable[[], float] = time.monotonic,
                 write: Callable[[str], None] | None = None, every: float = EVERY):
        self.label, self.weights, self.clock, self.every = label, weights, clock, every
        self.write = write or (lambda line: print(line, file=sys.stderr, flush=True))
        self.started = self.last = clock()
        self.done = self.cached = 0
        self.done_weight = 0.0
        self.open_weight = float(sum(weights))
        self.lock = threading.Lock()

    def left(self, spent: float) -> float | None:
        """Seconds left at the rate of the weight done so far; None until
        a session has run."""
        if self.done_weight <= 0:
            return None
        return spent * self.open_weight / self.done_weight

    def line(self, spent: float) -> str:
        text = f"{self.label}: {self.done} of {len(self.weights)} sessions done"
        if self.cached:
            text += f" ({self.cached} from the cache)"
        text += f", {clock_text(spent)} spent"
        left = self.left(spent)
        if self.done < len(self.weights):
            text += f", about {clock_text(left)} left" if left is not None else ", no estimate yet"
        return text

    def end(self, index: int, cached: bool) -> None:
        with self.lock:
            self.done += 1
            self.open_weight -= self.weights[index]
            if cached:
                self.cached += 1
            else:
                self.done_weight += self.weights[index]
            now = self.clock()
            if self.done == len(self.weights) or now - self.last >= self.every:
                self.last = now
                self.write(self.line(now - self.started))


# ---------------------------------------------------------------------------
# Session times
# ---------------------------------------------------------------------------
class SessionLog:
    """Each session's wall and CPU seconds, a line each, as sessions end."""

    def __init__(self, path: Path):
        self.path = path
        self.lock = threading.Lock()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(SESSION_COLUMNS + "\n")

    def add(self, name: str, weight: float, usage: Usage, failed: bool) -> None:
        status = "failed" if failed else "cached" if usage.cached else "run"
        with self.lock, open(self.path, "a") as stream:
            stream.write(f"{name}\t{status}\t{weight:g}\t{usage.wall:.3f}\t{usage.core:.3f}\n")


_stage = {"label": "impact-scan", "log": None}


@contextlib.contextmanager
def stage(label: str, log: Path | None = None):
    """Name the progress lines of the pools opened inside, and log their
    sessions' times to log."""
    saved = dict(_stage)
    _stage.update(label=label, log=SessionLog(log) if log else None)
    try:
        yield
    finally:
        _stage.update(saved)


def read_sessions(path: Path) -> list[dict]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ScanError(322, f"missing session times {path}") from None
    if not lines or lines[0] != SESSION_COLUMNS:
        raise ScanError(323, f"{path}: first line is not '{SESSION_COLUMNS}'")
    sessions = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        try:
            name, status = fields[0], fields[1]
            weight, wall, core = float(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise ScanError(323, f"{path}:{number}: unparsed line '{line}'") from None
        if len(fields) != 5 or status not in ("run", "cached", "failed") or min(weight, wall, core) < 0:
            raise ScanError(323, f"{path}:{number}: unparsed line '{line}'")
        sessions.append({"deck": name, "status": status, "weight": weight, "wall": wall, "core": core})
    return sessions


# ---------------------------------------------------------------------------
# Pools
# ---------------------------------------------------------------------------
Outcome = tuple[object, Usage, ScanError | None]


def timed_run(deck: Deck) -> Outcome:
    usage = Usage()
    try:
        return run_deck(deck, usage=usage), usage, None
    except ScanError as error:
        return None, usage, error


def run_pool(jobs: list[Callable[[], Outcome]], names: list[str], weights: list[float],
             executor: Executor | None = None, workers: int | None = None) -> list[Outcome]:
    """Every job's outcome in the jobs' order. Each job is a session that
    reports its own seconds; progress and the stage's session log follow
    the sessions as they end."""
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=workers_or_default(workers))
    progress = Progress(_stage["label"], weights)
    log = _stage["log"]
    outcomes = [None] * len(jobs)
    try:
        # the heaviest sessions start first, so the last to end is a short one
        order = sorted(range(len(jobs)), key=lambda index: -weights[index])
        submitted = {executor.submit(jobs[index]): index for index in order}
        for future in as_completed(submitted):
            index = submitted[future]
            outcomes[index] = future.result()
            _, usage, error = outcomes[index]
            if log:
                log.add(names[index], weights[index], usage, error is not None)
            progress.end(index, usage.cached)
    finally:
        if own:
            executor.shutdown()
    return outcomes


def run_all(decks: list[Deck], executor: Executor | None = None, workers: int | None = None,
            usages: list[Usage] | None = None) -> list[dict]:
    """Run every deck, one per worker, and raise once with every failure. Each
    deck's seconds go to usages, in the decks' order, failed ones too."""
    outcomes = run_pool([functools.partial(timed_run, deck) for deck in decks], [deck.name for deck in decks],
                        [deck.weight for deck in decks], executor, workers)
    if usages is not None:
        usages.extend(usage for _, usage, _ in outcomes)
    failures = [str(error) for _, _, error in outcomes if error is not None]
    if failures:
        raise ScanError(320, f"{len(failures)} of {len(decks)} decks failed:\n  " + "\n  ".join(failures))
    return [result for result, _, _ in outcomes]


def run_groups(groups: list[list[Deck]], workers: int | None = None,
               usages: list[list[Usage]] | None = None, executor: Executor | None = None) -> list[list[dict]]:
    """Run several groups of decks as one batch and hand back each group's
    results, and each group's session seconds if asked."""
    spent = []
    results = iter(run_all([deck for group in groups for deck in group], executor, workers, spent))
    times = iter(spent)
    if usages is not None:
        usages.extend([next(times) for _ in group] for group in groups)
    return [[next(results) for _ in group] for group in groups]
