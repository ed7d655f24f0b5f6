"""pamet netlists, characterise, tau-bench, loops, slave-check, anchors, reference, validate and report."""

from __future__ import annotations

import argparse
import json
import sys
import tomllib
from pathlib import Path

from pamet import netlists
from pamet.sim import build_dir


def _netlists(arguments) -> int:
    for path in netlists.prepare(arguments.cells, Path(arguments.extracted)):
        print(f"wrote {path}")
    return 0


def _drive_proof(arguments) -> int:
    from pamet import drive

    command = f"pamet drive-proof {arguments.cell} --corner {arguments.corner}"
    rows, cost = drive.prove(arguments.cell, arguments.corner, arguments.jobs)
    path = drive.write(arguments.cell, arguments.corner, rows, cost, command, Path(arguments.out))
    print(f"wrote {path}")
    failing = [row["edge"] for row in rows if not row["holds"]]
    if failing:
        print(f"the Norton drive does not hold against voltage sources with data {', '.join(failing)}", file=sys.stderr)
        return 1
    return 0


def _characterise(arguments) -> int:
    from pamet import characterise

    options = ((["--sidecar-only"] if arguments.sidecar_only else []) + (["--slew-pairs"] if arguments.slew_pairs else [])
               + (["--single-step"] if arguments.single_step else [])
               + (["--centre-constraints"] if arguments.centre_constraints else [])
               + (["--nominal-slews"] if arguments.nominal_slews else []))
    generator = " ".join(["pamet characterise"] + options + ["--corner", arguments.corner] + arguments.cells)
    root = Path(arguments.out) if arguments.out else build_dir()
    records = root / "records" / arguments.corner
    for cell in arguments.cells:
        # a corner that can't be measured leaves its reason beside the records, so the anchor table can name it
        failed = records / f"{cell}.failed"
        spent = records / f"{cell}.cost.json"
        try:
            outcome = characterise.characterise(cell, arguments.corner, generator, arguments.jobs,
                                                arguments.sidecar_only, arguments.slew_pairs, not arguments.single_step,
                                                arguments.centre_constraints, arguments.nominal_slews)
        except Exception as error:
            # an earlier run's files would read as this run's
            from pamet import sidecar

            for stale in (records / f"{cell}.json", root / "lib" / arguments.corner / f"{cell}.lib",
                          sidecar.path_for(root / "lib" / arguments.corner, cell)):
                stale.unlink(missing_ok=True)
            records.mkdir(parents=True, exist_ok=True)
            failed.write_text(f"{type(error).__name__}: {error}\n")
            if getattr(error, "cost", None):
                spent.write_text(json.dumps(error.cost, indent=1) + "\n")
            else:
                spent.unlink(missing_ok=True)
            raise
        failed.unlink(missing_ok=True)
        spent.unlink(missing_ok=True)
        folder = root / "lib" / arguments.corner
        written = characterise.write(outcome, folder, records, generator)
        for path in written:
            print(f"wrote {path}")
    return 0


def _constraint_grid(arguments) -> int:
    from pamet import constraint_grid

    command = f"pamet constraint-grid --corner {arguments.corner} {arguments.cell}"
    grids = Path(arguments.grids)
    existing = tomllib.loads(grids.read_text()) if grids.is_file() else None
    grown = constraint_grid.grow(arguments.cell, arguments.corner, command, arguments.jobs, existing)
    for path in constraint_grid.write(grown, command, grids, Path(arguments.out), existing):
        print(f"wrote {path}")
    if not grown["holds"]:
        print(f"the constraint grid of {arguments.cell} at {arguments.corner} was not written: {grown['stop']}",
              file=sys.stderr)
        return 1
    return 0


def _tau_bench(arguments) -> int:
    from pamet import tau_bench

    lines = tau_bench.run_from_signoff(arguments.cell, Path(arguments.sidecar) if arguments.sidecar else None,
                                       arguments.jobs, arguments.loop)
    print("\n".join(lines))
    return 0


def _loops(arguments) -> int:
    from pamet import loops
    from pamet.corners import corner_table

    names = [entry.name for entry in corner_table()] if arguments.all else arguments.corners
    if not names:
        raise SystemExit("pamet loops: give --corners or --all")
    command = f"pamet loops {arguments.cell} " + ("--all" if arguments.all else "--corners " + " ".join(names))
    rows = loops.analyse(arguments.cell, names, arguments.jobs)
    print(f"wrote {loops.write(arguments.cell, rows, command, Path(arguments.out))}")
    print(f"wrote {loops.save(arguments.cell, rows, command, build_dir() / 'loops')}")
    return 0


def _slave_anchor(arguments) -> int:
    import json

    from pamet import characterise
    from pamet.files import write_atomic

    generator = f"pamet slave-anchor --out {arguments.out} --corner {arguments.corner} {arguments.cell}"
    record = characterise.slave_anchor(arguments.cell, arguments.corner, generator, arguments.jobs)
    target = Path(arguments.out) / "records" / arguments.corner / f"{arguments.cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(target, json.dumps(record, indent=1, default=float) + "\n")
    print(f"wrote {target}")
    return 0


def _slave_check(arguments) -> int:
    from pamet import loops
    from pamet.files import write_atomic

    command = f"pamet slave-check {arguments.cell} --corners " + " ".join(arguments.corners)
    target = Path(arguments.out) / f"slave-{arguments.cell.split('__')[-1]}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(target, loops.slave_check(arguments.cell, arguments.corners, command, arguments.jobs))
    print(f"wrote {target}")
    return 0


def _bench_surrogate(arguments) -> int:
    import json

    from pamet import anchors

    loops_data = json.loads((build_dir() / "loops" / f"{arguments.cell}.json").read_text())
    text = anchors.benchmark(arguments.cell, loops_data, Path(arguments.records), arguments.anchors,
                             Path(arguments.reference))
    target = Path(arguments.out) / f"bench-surrogate-{arguments.cell.split('__')[-1]}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text)
    return 0


def _anchors(arguments) -> int:
    from pamet import anchors

    for path in anchors.write(Path(arguments.records), arguments.cell, arguments.corners, Path(arguments.out)):
        print(f"wrote {path}")
    return 0


def _reference(arguments) -> int:
    from pamet import reference

    command = (f"pamet reference {arguments.cell} --corners {' '.join(arguments.corners)} --records "
               f"{arguments.records} --name {arguments.name}"
               + (f" --settings {arguments.settings}" if arguments.settings else "")
               + (f" --compare {' '.join(arguments.compare)} --before-name '{arguments.before_name}'"
                  if arguments.compare else ""))
    path = reference.write(Path(arguments.records), arguments.cell, arguments.corners, Path(arguments.out),
                           arguments.name, arguments.title, command,
                           Path(arguments.settings) if arguments.settings else None,
                           tuple(Path(item) for item in arguments.compare) if arguments.compare else None,
                           arguments.before_name)
    print(f"wrote {path}")
    return 0


def _surrogate(arguments) -> int:
    from pamet import loops, surrogate

    command = f"pamet surrogate {arguments.cell} --anchors " + " ".join(arguments.anchors)
    rows = loops.load(arguments.cell, build_dir() / "loops")
    written, verdicts = surrogate.write_sidecars(arguments.cell, Path(arguments.records), arguments.anchors, rows,
                                                 build_dir() / "surrogate", command)
    for name, verdict in verdicts.items():
        state = "predicted" if verdict.predicted else f"not predicted: {verdict.reason}"
        worst = f", worst {100 * verdict.worst_error:+.2f}% at {verdict.worst_corner}" if verdict.errors else ""
        print(f"{name}: {state}{worst}")
    print(f"wrote {len(written)} sidecars under {build_dir() / 'surrogate'}")
    return 0


def _validate(arguments) -> int:
    from pamet import validate

    command = (f"pamet validate --records {arguments.records} --anchors {' '.join(arguments.anchors)} "
               f"--holdout {arguments.holdout}" + (f" --reference {arguments.reference}" if arguments.reference else ""))
    passed, lines = validate.run(Path(arguments.records), arguments.anchors, Path(arguments.holdout),
                                 build_dir() / "validate", arguments.jobs, command,
                                 Path(arguments.reference) if arguments.reference else None)
    print("\n".join(lines))
    print("validate: PASS" if passed else "validate: FAIL")
    return 0 if passed else 1


def _short_window(arguments) -> int:
    from pamet import report, window
    from pamet.files import write_atomic

    command = (f"pamet short-window {arguments.cell} --corners {' '.join(arguments.corners)}"
               + (f" --others {' '.join(arguments.others)}" if arguments.others else "")
               + (" --prove" if arguments.prove else "") + f" --reference {arguments.reference}")
    reference = Path(arguments.reference)
    records = {}
    skipped = []
    for name in dict.fromkeys(arguments.corners + arguments.others):
        path = reference / "records" / name / f"{arguments.cell}.json"
        if path.is_file():
            records[name] = json.loads(path.read_text())
        elif name in arguments.corners:
            raise SystemExit(f"pamet short-window: {path} is missing; the reference at anchor {name} was not measured")
        else:
            skipped += [window.Unread(name, edge, "no reference was measured here") for edge in window.EDGES]
    everywhere = list(records)
    found = window.readings(arguments.cell, everywhere, reference / "lib", arguments.jobs, arguments.prove)
    rows = window.rows_of(found, records)
    window.surrogate_taus(arguments.cell, rows, Path(arguments.surrogate))
    folds = window.escape_folds([row for row in rows if row["corner"] in arguments.corners])
    target = Path(arguments.out) / f"short-window-{arguments.cell.split('__')[-1]}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    unread = [item for item in found if isinstance(item, window.Unread)] + skipped
    write_atomic(target, window.table(arguments.cell, rows, folds, command, report.commit(), unread,
                                      tuple(arguments.corners)))
    saved = build_dir() / "short-window" / f"{arguments.cell}.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(saved, json.dumps({"command": command, "rows": rows}, indent=1, default=float) + "\n")
    print(f"wrote {target}")
    return 0


def _report(arguments) -> int:
    from pamet import report, validate

    for path in report.write(build_dir() / "records", Path(arguments.out)):
        print(f"wrote {path}")
    for result in sorted((build_dir() / "validate").glob("validate-*.json")):
        for path in validate.histograms(result, build_dir() / "reports"):
            print(f"wrote {path}")
        target = Path(arguments.out) / result.with_suffix(".md").name
        target.write_text(validate.summary(result))
        print(f"wrote {target}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="pamet")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlists", help="copy the netlists that signoff extract wrote into build/netlists")
    command.add_argument("cells", nargs="+")
    command.add_argument("--extracted", default="build/extracted")
    command.set_defaults(run=_netlists)

    command = commands.add_parser("characterise", help="characterise cells at one corner")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", required=True)
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--sidecar-only", action="store_true",
                         help="remake only the sidecar: loop analysis and metastable runs, no tables")
    command.add_argument("--slew-pairs", action="store_true",
                         help="also both data edges at the four corners of the constraint grid's slews")
    command.add_argument("--out", default=None, help="folder for lib/ and records/ (default: the build folder)")
    command.add_argument("--single-step", action="store_true",
                         help="with --sidecar-only: no step or tolerance proof, where a full run has proven the "
                              "corner's settings")
    command.add_argument("--centre-constraints", action="store_true",
                         help="with --sidecar-only: also setup and hold at the grid centre on the settled setting, with "
                              "their step proof and, above the default rung, their proof at the next rung")
    command.add_argument("--nominal-slews", action="store_true",
                         help="with --sidecar-only: the reference at the nominal slews, its spacing proven there alone "
                              "and not again at the slew pairs off the diagonal")
    command.set_defaults(run=_characterise)

    command = commands.add_parser("constraint-grid", help="grow the constraint grids where setup and hold miss their "
                                                          "checks between points")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--jobs", type=int)
    command.add_argument("--grids", default="pamet/constraint_grids.toml")
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_constraint_grid)

    command = commands.add_parser("drive-proof", help="the Norton drive against voltage sources at one corner")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_drive_proof)

    command = commands.add_parser("tau-bench", help="τ and Tw against the sidecar, on signoff's netlist and header")
    command.add_argument("cell")
    command.add_argument("--sidecar", default=None, help="default: build/lib/CORNER/CELL.metastability.json")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--slave", dest="loop", action="store_const", const="slave", default="master",
                         help="the slave loop's τ instead of the master's τ and Tw")
    command.add_argument("--decisions", dest="loop", action="store_const", const="decisions",
                         help="only one run either side of each written s0, master and slave")
    command.set_defaults(run=_tau_bench)

    command = commands.add_parser("loops", help="trip point, G, C, τ_loop and τr of both loops at a list of corners")
    command.add_argument("cell")
    command.add_argument("--corners", nargs="+", default=[])
    command.add_argument("--all", action="store_true", help="every shipped corner and ours")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_loops)

    command = commands.add_parser("slave-anchor", help="a record of the slave loop alone at one corner")
    command.add_argument("cell")
    command.add_argument("--corner", required=True)
    command.add_argument("--out", default="build/ci-anchors")
    command.add_argument("--jobs", type=int, default=None)
    command.set_defaults(run=_slave_anchor)

    command = commands.add_parser("slave-check", help="the slave's release τ at both steps at a few corners")
    command.add_argument("cell")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_slave_check)

    command = commands.add_parser("bench-surrogate", help="simulator CPU seconds of the surrogate and the reference")
    command.add_argument("cell")
    command.add_argument("--anchors", nargs="+", required=True)
    command.add_argument("--records", default="build/anchors/records")
    command.add_argument("--reference", default="build/reference/records")
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_bench_surrogate)

    command = commands.add_parser("anchors", help="the anchor corners' reference runs as a table and a plot of τ")
    command.add_argument("cell")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--records", default="build/anchors/records")
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_anchors)

    command = commands.add_parser("reference", help="the reference runs at a list of corners as one report")
    command.add_argument("cell")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--records", default="build/reference/records")
    command.add_argument("--name", default="reference", help="the report is reports/NAME-CELL.md")
    command.add_argument("--title", default="Reference runs")
    command.add_argument("--settings", default=None,
                         help="also put each measured corner's settled tolerances into this table (pamet/settings.toml)")
    command.add_argument("--compare", nargs=4, default=None,
                         metavar=("BEFORE_SIDECAR", "BEFORE_RECORD", "SIDECAR", "RECORD"),
                         help="also set one corner's sidecar and record against earlier ones")
    command.add_argument("--before-name", default="before", help="what the earlier sidecar and record are called")
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_reference)

    command = commands.add_parser("surrogate", help="cross-validate the classes and write a sidecar at every corner")
    command.add_argument("cell")
    command.add_argument("--anchors", nargs="+", required=True)
    command.add_argument("--records", default="build/anchors/records")
    command.set_defaults(run=_surrogate)

    command = commands.add_parser("validate", help="the surrogate against the reference at the held-out points")
    command.add_argument("--anchors", nargs="+", required=True)
    command.add_argument("--records", default="build/anchors/records")
    command.add_argument("--holdout", default="tests/cases/holdout.toml")
    command.add_argument("--reference", default=None,
                         help="records of make reference: each whole held-out corner is judged against the proven "
                              "reference there instead of a run without proofs")
    command.add_argument("--jobs", type=int, default=None)
    command.set_defaults(run=_validate)

    command = commands.add_parser("short-window", help="the short-window search at the anchors against the reference")
    command.add_argument("cell")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--others", nargs="*", default=[],
                         help="corners that are no anchors: searched and read, and left out of the Tw model")
    command.add_argument("--prove", action="store_true", help="also the search at the next tighter tolerance")
    command.add_argument("--surrogate", default="build/surrogate", help="the surrogate's sidecars, for τ_s against them")
    command.add_argument("--reference", default="build/reference", help="the folder of make reference (lib, records)")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_short_window)

    command = commands.add_parser("report", help="short reports from the characterisation records")
    command.add_argument("--out", default="reports")
    command.set_defaults(run=_report)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
