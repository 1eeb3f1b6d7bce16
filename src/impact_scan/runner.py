# ---------------------------------------------------------------------------
# runner.py   Decks mapped over an executor
# ---------------------------------------------------------------------------
import os
import time
from concurrent.futures import Executor, ThreadPoolExecutor

from .errors import ScanError
from .spice import Deck, run_deck


def timed_run(deck: Deck) -> tuple[dict, float]:
    started = time.monotonic()
    result = run_deck(deck)
    return result, time.monotonic() - started


def run_all(decks: list[Deck], executor: Executor | None = None, workers: int | None = None,
            seconds: list[float] | None = None) -> list[dict]:
    """Run every deck, one per worker, and raise once with every failure. Each
    deck's seconds of one worker go to seconds, in the decks' order."""
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1)
    try:
        # the heaviest sessions start first, so the last to end is a short one
        order = sorted(range(len(decks)), key=lambda index: -decks[index].weight)
        submitted = {index: executor.submit(timed_run, decks[index]) for index in order}
        futures = [submitted[index] for index in range(len(decks))]
        results, failures = [], []
        for deck, future in zip(decks, futures):
            try:
                result, spent = future.result()
                results.append(result)
                if seconds is not None:
                    seconds.append(spent)
            except ScanError as error:
                failures.append(str(error))
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise ScanError(320, f"{len(failures)} of {len(decks)} decks failed:\n  " + "\n  ".join(failures))
    return results


def run_groups(groups: list[list[Deck]], workers: int | None = None,
               seconds: list[list[float]] | None = None) -> list[list[dict]]:
    """Run several groups of decks as one batch and hand back each group's
    results, and each group's seconds of one worker if asked."""
    spent = []
    results = iter(run_all([deck for group in groups for deck in group], workers=workers, seconds=spent))
    times = iter(spent)
    if seconds is not None:
        seconds.extend([next(times) for _ in group] for group in groups)
    return [[next(results) for _ in group] for group in groups]
