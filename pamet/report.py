"""Short Markdown reports from the characterisation records."""

from __future__ import annotations

import json
import subprocess
from pathlib import Path


class ReportError(RuntimeError):
    pass


def commit() -> str:
    """The commit of the working tree, marked dirty when it has uncommitted changes."""
    process = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], capture_output=True, text=True)
    if process.returncode != 0:
        raise ReportError(f"git describe failed: {process.stderr.strip()}")
    return process.stdout.strip()


def _metastability(record: dict) -> str:
    cell, corner = record["cell"], record["corner"]
    loop, slave = record["loop"], record["slave"]
    lines = [f"# Metastability of {cell} at {corner}", "",
             f"Made by `{record['command']}` at commit {record['commit']}, with every value from its own ngspice runs "
             f"on the extracted netlist. Slews are {record['timing']['clock_slew_ns'] * 1000:g} ps on CLK and "
             f"{record['timing']['data_slew_ns'] * 1000:g} ps on D, with {record['timing']['load_pf'] * 1000:g} fF on Q.", "",
             "| data edge | s0 (ps) | t_nom (ps) | τ (ps) | τ new, old (ps) | Tw (ps) | Tw new, old (ps) | τ from t_res, new side (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for edge in ("rise", "fall"):
        row = next(row for row in record["convergence"] if row["edge"] == edge)
        side = record["sides"][edge]
        lines.append(f"| {edge} | {row['s0_ps']:.3f} | {side['t_nom_ps']:.2f} | {row['tau_ps']:.2f} | "
                     f"{side['new_tau_ps']:.2f}, {side['old_tau_ps']:.2f} | {row['tw_ps']:.3f} | "
                     f"{side['new_tw_ps']:.3f}, {side['old_tw_ps']:.3f} | {record['runs'][edge]['new_tres_fit_tau_ps']:.2f} |")
    lines += ["", "## Loops", "",
              "τ_loop is 1/λ of the linearised loop, with G at the operating point and C at f = 1/(2π·τ_loop).", "",
              "| loop | trip (V) | other node (V) | f (GHz) | τ_loop (ps) |", "|---|---|---|---|---|"]
    for name, point in (("master", loop), ("slave", slave)):
        if point:
            lines.append(f"| {name} | {point['trip']:.4f} | {point['complement']:.4f} | {point['frequency'] / 1e9:.3f} | "
                         f"{point['tau_loop'] * 1e12:.2f} |")
    lines += ["", "## Step convergence", "",
              "The metastable runs use a maximum step of τ_loop/40. Each edge was characterised again at half that step, "
              "and τ must hold within 0.15% and Tw within 1%.", "",
              "| data edge | step (ps) | τ (ps) | τ at half step (ps) | change | Tw (ps) | Tw at half step (ps) | change | holds |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in record["convergence"]:
        lines.append(f"| {row['edge']} | {row['max_step_ps']:.3f} | {row['tau_ps']:.3f} | {row['tau_half_ps']:.3f} | "
                     f"{100 * row['tau_change']:.4f}% | {row['tw_ps']:.4f} | {row['tw_half_ps']:.4f} | "
                     f"{100 * row['tw_change']:.4f}% | {'yes' if row['holds'] else 'no'} |")
    lines += ["", "## Setup and hold at the grid centre", "",
              "| constraint | data edge | CLK slew (ps) | D slew (ps) | value (ps) | clean clock-to-Q (ps) | runs |",
              "|---|---|---|---|---|---|---|"]
    for row in record["constraints"]:
        if row["clock_slew_ns"] == record["timing"]["clock_slew_ns"] and row["data_slew_ns"] == record["timing"]["data_slew_ns"]:
            lines.append(f"| {row['kind']} | {row['edge']} | {row['clock_slew_ns'] * 1000:g} | {row['data_slew_ns'] * 1000:g} | "
                         f"{row['value'] * 1e12:.2f} | {row['t_nom'] * 1e12:.2f} | {row['runs']} |")
    return "\n".join(lines) + "\n"


def write(records: Path, out: Path, command: str) -> list[Path]:
    files = sorted(records.glob("*/*.json"))
    if not files:
        raise ReportError(f"no characterisation records under {records}; run make characterise")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for file in files:
        record = json.loads(file.read_text())
        target = out / f"metastability-{record['cell'].split('__')[-1]}-{record['corner']}.md"
        target.write_text(_metastability(record))
        written.append(target)
    return written
