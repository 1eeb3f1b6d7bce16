# ---------------------------------------------------------------------------
# runner.py   Decks mapped over an executor
# ---------------------------------------------------------------------------
import os
from concurrent.futures import Executor, ThreadPoolExecutor

from .errors import ScanError
from .spice import Deck, run_deck


def run_all(decks: list[Deck], executor: Executor | None = None, workers: int | None = None) -> list[dict]:
    """Run every deck, one per worker, and raise once with every failure."""
    own = executor is None
    if own:
        executor = ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1)
    try:
        futures = [executor.submit(run_deck, deck) for deck in decks]
        results, failures = [], []
        for deck, future in zip(decks, futures):
            try:
                results.append(future.result())
            except ScanError as error:
                failures.append(str(error))
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise ScanError(320, f"{len(failures)} of {len(decks)} decks failed:\n  " + "\n  ".join(failures))
    return results


def run_groups(groups: list[list[Deck]], workers: int | None = None) -> list[list[dict]]:
    """Run several groups of decks as one batch and hand back each group's results."""
    results = iter(run_all([deck for group in groups for deck in group], workers=workers))
    return [[next(results) for _ in group] for group in groups]
