"""One ngspice batch run in a fresh folder, and the parse of what it printed.

The run cache is keyed on this module's code as well as on the deck, so any edit here reruns every deck.
"""

from __future__ import annotations

import hashlib
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


class SimError(RuntimeError):
    """A deck that can't be run, or a run that failed."""


def simulate(key: str, deck: str, runs: str) -> Result:
    folder = Path(runs) / hashlib.sha256(key.encode()).hexdigest()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                 capture_output=True, text=True, errors="replace")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        declared = {name.lower() for pair in DECLARED.findall(deck) for name in pair if name}
        return parse_output(process.stdout + "\n" + process.stderr, declared, process.returncode, key, seconds)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# lines that void a run wherever they appear
FATAL = re.compile(r"timestep too small|singular matrix|fatal error|run simulation\(s\) aborted|"
                   r"no such vector|doAnalyses", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*\bfailed!", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DECLARED = re.compile(r"^\s*(?:\.meas\w*\s+\w+\s+(\w+)|print\s+(\w+)\s*$)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Result:
    key: str
    status: int
    measures: dict[str, float] = field(default_factory=dict)
    failed_measures: tuple[str, ...] = ()
    errors: tuple[str, ...] = ()
    seconds: float = 0.0

    @property
    def name(self) -> str:
        title = self.key.split("\n", 1)[0].lstrip("* ")
        return f"{title} [{hashlib.sha256(self.key.encode()).hexdigest()[:12]}]"

    @property
    def ok(self) -> bool:
        return self.status == 0 and not self.errors

    def value(self, name: str) -> float:
        if not self.ok:
            raise SimError(f"run {self.name} failed: {'; '.join(self.errors) or f'exit status {self.status}'}")
        if name not in self.measures:
            raise SimError(f"run {self.name}: measure {name} failed")
        return self.measures[name]

    def get(self, name: str) -> float | None:
        """A measure that may fail without failing the run, such as a crossing that a held value never makes."""
        if not self.ok:
            raise SimError(f"run {self.name} failed: {'; '.join(self.errors) or f'exit status {self.status}'}")
        return self.measures.get(name)


def parse_output(text: str, declared: set[str], status: int, key: str = "", seconds: float = 0.0) -> Result:
    measures: dict[str, float] = {}
    failed: set[str] = set()
    errors: list[str] = []
    for line in text.splitlines():
        if match := MEASURE_ERROR.match(line):
            failed.add(match.group(1).lower())
            continue
        if match := MEASURE_FAILED.match(line):
            failed.add(match.group(1).lower())
            continue
        if FATAL.search(line) or ERROR.match(line):
            errors.append(line.strip())
            continue
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if len(words) == 2 and name in declared:
            match = re.match(rf"\s*({NUMBER})(\s|$)", words[1])
            if not match:
                errors.append(f"unparsed measure line: {line.strip()}")
                continue
            if name in measures:
                errors.append(f"measure {name} printed twice")
            measures[name] = float(match.group(1))
    missing = declared - set(measures) - failed
    if missing and status == 0:
        errors.append(f"output garbled: no result and no failure for {', '.join(sorted(missing))}")
    return Result(key, status, measures, tuple(sorted(failed)), tuple(errors), seconds)
