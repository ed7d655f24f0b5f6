"""The extracted cell netlists that every deck includes."""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

from pamet.files import write_atomic
from pamet.sim import build_dir

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class NetlistError(RuntimeError):
    pass


def netlist_path(cell: str) -> Path:
    return build_dir() / "netlists" / f"{cell}.spice"


def prepare(cells: list[str], extracted: Path = Path("build/extracted")) -> list[Path]:
    """Copy what `signoff extract` wrote into build/netlists, checking each file holds its cell."""
    written = []
    for cell in cells:
        source = extracted / f"{cell}.spice"
        if not source.is_file():
            raise NetlistError(f"{source} is missing; run `signoff extract signoff/pamet.toml` first")
        text = source.read_text()
        names = [match.group(1) for match in SUBCKT.finditer(text)]
        if names != [cell]:
            raise NetlistError(f"{source} should hold the one subcircuit {cell}, and holds {names}")
        target = netlist_path(cell)
        target.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(target, text)
        written.append(target)
    return written


def ports(cell: str, path: Path | None = None) -> tuple[str, ...]:
    path = Path(path) if path is not None else netlist_path(cell)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run `make netlists` first")
    found = [tuple(match.group(2).split()) for match in SUBCKT.finditer(path.read_text()) if match.group(1) == cell]
    if len(found) != 1:
        raise NetlistError(f"{path} has {len(found)} subcircuits {cell}, not one")
    return found[0]


def connections(cell: str, path: Path | None = None) -> str:
    """The instance's port list: supplies to their rails, signals to lower-case nets of the same name."""
    return " ".join(SUPPLIES.get(port, port.lower()) for port in ports(cell, path))


def loop_netlist(cell: str, nodes: tuple[str, str]) -> Path:
    """A copy of the cell whose subcircuit also brings out the two loop nodes, so a deck can force them."""
    path = netlist_path(cell)
    text = path.read_text()
    internal = set(re.findall(r"\b(a_\d+_\d+)\b", text))
    for node in nodes:
        if node not in internal:
            raise NetlistError(f"{path} has no net {node}")
    header = SUBCKT.search(text)
    opened = f".subckt {cell}__loop {header.group(2)} {' '.join(nodes)}"
    derived = text[:header.start()] + opened + text[header.end():]
    derived = re.sub(rf"^\.ends\s+{re.escape(cell)}\s*$", f".ends {cell}__loop", derived, flags=re.MULTILINE | re.IGNORECASE)

    # named by content, so a file that a running deck includes never changes under its path
    digest = hashlib.sha256(derived.encode()).hexdigest()[:16]
    target = path.with_name(f"{cell}.loop.{digest}.spice")
    if not target.is_file() or target.read_text() != derived:
        write_atomic(target, derived)
    return target
