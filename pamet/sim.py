"""Deck rendering, the run cache keyed by content, and the worker pool."""

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import sys
from functools import lru_cache
from pathlib import Path

import jinja2
import joblib

from pamet.ngspice import Result, SimError, simulate

INCLUDE = re.compile(r"""^\s*\.(?:include|inc|lib)\s+["']?([^"'\s]+)["']?""", re.IGNORECASE | re.MULTILINE)


def build_dir() -> Path:
    return Path(os.environ.get("PAMET_BUILD", "build"))


def cores() -> int:
    return len(os.sched_getaffinity(0))


# Decks

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("pamet", "decks"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def number(value) -> str:
    """A number for a deck: repr() of a Python float, which keeps every digit (numpy's repr would not parse)."""
    value = float(value)
    if not math.isfinite(value):
        raise SimError(f"{value!r} can't go into a deck")
    return repr(value)


_templates.filters["num"] = number


def render(template: str, **values) -> str:
    return _templates.get_template(template).render(**values)


def pwl(points) -> str:
    """A PWL source body, every time and level written with repr() so no digit is lost."""
    return "PWL(" + " ".join(f"{number(t)} {number(v)}" for t, v in points) + ")"


# Cache keys

@lru_cache(maxsize=None)
def _digest(path: str, size: int, mtime: int) -> str:
    file = Path(path)
    text = file.read_bytes()
    digest = hashlib.sha256(text)
    for name in INCLUDE.findall(text.decode(errors="replace")):
        child = file.parent / name
        if not child.is_file():
            raise SimError(f"{file} includes {name}, which does not exist")
        digest.update(content_digest(child).encode())
    return digest.hexdigest()


def content_digest(path: Path) -> str:
    """SHA-256 of a model or netlist file and of everything it includes, by content only."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SimError(f"missing model or netlist file: {path}")
    status = path.stat()
    return _digest(str(path), status.st_size, status.st_mtime_ns)


def cache_key(deck: str) -> str:
    """The deck with every included path replaced by the digest of its content."""
    def swap(match: re.Match) -> str:
        return match.group(0).replace(match.group(1), "sha256:" + content_digest(Path(match.group(1))))
    return INCLUDE.sub(swap, deck)


@lru_cache(maxsize=None)
def _memory(location: str) -> joblib.Memory:
    return joblib.Memory(location=location, verbose=0)


# CPU seconds of every run asked for in this process, as each run measured itself when it was simulated
_ledger: list[float] = []


def spent() -> tuple[int, float]:
    """Runs asked for in this process so far, and their simulator CPU seconds (a cached run counts its own)."""
    return len(_ledger), sum(_ledger)


def run(deck: str, needs: tuple[str, ...] = ()) -> Result:
    """Run one deck through the cache. A failed run comes back cached as failed; needed measures are checked."""
    if not deck.lstrip().startswith("*"):
        raise SimError("a deck must start with its title line")
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    key = cache_key(deck)
    cached = _memory(str(build_dir() / "cache")).cache(simulate, ignore=["deck", "runs"])
    # a folder per process, so two processes that run one deck at once never share its folder
    folder = str(build_dir() / "runs" / str(os.getpid()))
    result = cached(key, deck, folder)

    # A run stopped by a signal says nothing of its deck, so it is run again and never taken as a failed run.
    if result.status < 0:
        result, _ = cached.call(key, deck, folder)
        if result.status < 0:
            raise SimError(f"run {result.name} was stopped by signal {-result.status}")
    _ledger.append(result.seconds)
    for name in needs:
        result.value(name)
    return result


# Pool

def _indexed(function, index: int, item):
    return index, function(item)


def pmap(function, items, jobs: int | None = None, progress: str | None = None) -> list:
    """Run function over items in the pool, one worker per core; results keep the order of items.

    With progress, a line on standard error tells how many of the jobs are done as each one ends, and how many
    runs they made where a job's result carries its run count second (as characterisation's jobs do).
    """
    items = list(items)
    if not items:
        return []
    jobs = jobs or min(cores(), len(items))
    if jobs == 1:
        finished = ((index, function(item)) for index, item in enumerate(items))
    else:
        backend = os.environ.get("PAMET_BACKEND", "loky")
        finished = joblib.Parallel(n_jobs=jobs, backend=backend, return_as="generator_unordered")(
            joblib.delayed(_indexed)(function, index, item) for index, item in enumerate(items))
    results: list = [None] * len(items)
    runs = 0
    for done, (index, result) in enumerate(finished, start=1):
        results[index] = result
        if progress is not None:
            if isinstance(result, tuple) and len(result) == 3 and isinstance(result[1], int):
                runs += result[1]
            print(f"{progress}: {done} of {len(items)} jobs done, {runs} runs", file=sys.stderr, flush=True)
    return results
