# ---------------------------------------------------------------------------
# run.py -- ngspice decks under a process pool
# ---------------------------------------------------------------------------
"""Run decks with `ngspice -b`, one thread each, one run folder a worker."""

from __future__ import annotations

import multiprocessing
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from edris.charz import measure, setup
from edris.charz.decks import Deck


class RunError(RuntimeError):
    """An ngspice run that failed, or a pool that could not start."""


@dataclass(frozen=True)
class Result:
    key:    str
    output: str
    cpu_s:  float
    table:  object = None       # a resolved search table


# ---------------------------------------------------------------------------
# Worker
# ---------------------------------------------------------------------------

_folder: Path | None = None


def _claim(folders) -> None:
    """Take one run folder for the life of this worker."""
    global _folder
    _folder = Path(folders.get())


def _cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck: Deck) -> Result:
    """One deck in this worker's folder; its CPU time is the child's."""
    folder = _folder
    if folder is None:
        raise RunError("run_deck called outside a worker")
    path = folder / f"{deck.key}.sp"
    path.write_text(deck.text)

    before = _cpu()
    process = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                             capture_output=True, text=True)
    cpu = _cpu() - before

    output = process.stdout + process.stderr
    (folder / f"{deck.key}.out").write_text(output)
    if process.returncode != 0:
        raise RunError(f"{deck.key}: ngspice exited with status {process.returncode} "
                       f"(output in {folder / (deck.key + '.out')})")
    for line in output.splitlines():
        if "Simulation interrupted" in line or line.startswith("Error on line"):
            raise RunError(f"{deck.key}: ngspice: {line.strip()} "
                           f"(output in {folder / (deck.key + '.out')})")
    return Result(deck.key, output, cpu)


def run_search(table) -> Result:
    """Every round of a table in this worker (a constraint search, or a delay
    table's pilots, probes and grid); its CPU, and the table itself."""
    cpu = 0.0
    while not table.done:
        deck, probes = table.deck()
        result = run_deck(deck)
        cpu += result.cpu_s
        table.record(measure.parse(result.output, deck.expected, deck.key, deck.optional),
                     probes)
    return Result(table.key, "", cpu, table)


def run_job(job) -> Result:
    return run_deck(job) if isinstance(job, Deck) else run_search(job)


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def worker_count() -> int:
    """Cores as `nproc` gives them, which honours taskset."""
    try:
        text = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout
        count = int(text.strip())
    except (OSError, subprocess.CalledProcessError, ValueError) as error:
        raise RunError(f"nproc gave no core count: {error}") from None
    if count < 1:
        raise RunError(f"nproc gave {count} cores")
    return count


def prepare(base: Path, workers: int) -> list[Path]:
    """Empty run folders, each with its own .spiceinit."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    init = setup.spiceinit()
    folders = []
    for k in range(workers):
        folder = base / f"worker{k}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(init)
        folders.append(folder)
    return folders


def run_all(decks: list, base: Path, workers: int | None = None) -> dict[str, Result]:
    """Every deck and table once; the first failure stops the run.

    Tables take many rounds, so they are started first.
    """
    decks = sorted(decks, key=lambda job: isinstance(job, Deck))
    workers = min(workers or worker_count(), max(1, len(decks)))
    folders = prepare(base, workers)

    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for folder in folders:
        queue.put(str(folder))

    results = {}
    with ProcessPoolExecutor(max_workers=workers, mp_context=context,
                             initializer=_claim, initargs=(queue,)) as pool:
        futures = [pool.submit(run_job, deck) for deck in decks]
        try:
            for future in futures:
                result = future.result()
                results[result.key] = result
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results

