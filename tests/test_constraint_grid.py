"""The checked constraint grid: its file, its template name, the checks between points and the grid's growth."""

import tomllib
from types import SimpleNamespace

import pytest

from pamet import characterise, constraint_grid, constraints
from pamet.liberty import Arc, CellModel
from pamet.tables import Table

PS = 1e-12
CELL = "sky130_fd_sc_hd__dfxtp_1"
SHIPPED = SimpleNamespace(template="vio_3_3_1", index_1=(0.01, 0.5, 1.5), index_2=(0.01, 0.5, 1.5))
GROWN = {"related_pin_transition": [0.01, 0.071, 0.5, 1.5],
         "constrained_pin_transition": [0.01, 0.071, 0.188, 0.5, 1.5]}
PLAIN = {"related_pin_transition": [0.01, 0.5, 1.5], "constrained_pin_transition": [0.01, 0.5, 1.5]}


def _entry(grown=None, **tables):
    """A corner's entry with the setup rise table grown as given and the others on the shipped points."""
    entry = {"setup_rising": {"rise_constraint": GROWN if grown is None else grown, "fall_constraint": PLAIN},
             "hold_rising": {"rise_constraint": PLAIN, "fall_constraint": PLAIN}}
    entry.update(tables)
    return {CELL: {"tt_025C_1v80": entry}}


def test_each_tables_checked_grid_is_read_for_its_cell_and_corner():
    grids = characterise.checked_grids(CELL, "tt_025C_1v80", SHIPPED, _entry())
    assert grids[("setup", "rise")] == ((0.01, 0.071, 0.5, 1.5), (0.01, 0.071, 0.188, 0.5, 1.5))
    assert grids[("hold", "fall")] == ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    assert set(grids) == set(characterise.CONSTRAINT_ARCS)


@pytest.mark.parametrize("table, message", [
    ({}, "no constraint grid"),
    ({CELL: {"ss_100C_1v40": _entry()[CELL]["tt_025C_1v80"]}}, "no constraint grid"),
    (_entry(hold_rising={"rise_constraint": PLAIN}), "has tables"),
    ({CELL: {"tt_025C_1v80": {"setup_rising": _entry()[CELL]["tt_025C_1v80"]["setup_rising"]}}}, "has arcs"),
    (_entry(recovery_rising={"rise_constraint": PLAIN}), "has arcs"),
    (_entry({"related_pin_transition": [0.01, 0.5, 1.5]}), "has keys"),
    (_entry(GROWN | {"index_3": [1]}), "has keys"),
    (_entry(GROWN | {"related_pin_transition": "0.01, 0.5, 1.5"}), "not a list"),
    (_entry(GROWN | {"related_pin_transition": [0.01, True, 1.5]}), "not a list"),
    (_entry(GROWN | {"related_pin_transition": [0.01, 0.5, 0.071, 1.5]}), "increasing"),
    (_entry(GROWN | {"related_pin_transition": [0.01, 0.071, 1.5]}), "shipped points"),
    (_entry(GROWN | {"constrained_pin_transition": [0.01, 0.5, 1.5, 2.0]}), "shipped points"),
    (_entry(GROWN | {"constrained_pin_transition": [0.005, 0.01, 0.5, 1.5]}), "shipped points")])
def test_a_missing_or_garbled_grid_is_refused(table, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.checked_grids(CELL, "tt_025C_1v80", SHIPPED, table)


def test_the_committed_grid_file_reads_against_each_corners_shipped_template():
    from pamet import corners, kit

    table = tomllib.loads((characterise.resources.files("pamet") / characterise.CONSTRAINT_GRIDS).read_text())
    assert table
    for cell, entries in table.items():
        for corner in entries:
            shipped = characterise._grid(kit.shipped_grids(corners.corner(corner), cell), "setup_rising",
                                         "rise_constraint")
            characterise.checked_grids(cell, corner, shipped, table)


def test_a_grown_grid_takes_the_kits_template_name_with_its_sizes():
    shipped_grid = (SHIPPED.index_1, SHIPPED.index_2)
    assert characterise.template_name("vio_3_3_1", shipped_grid, shipped_grid) == "vio_3_3_1"
    grown = ((0.01, 0.071, 0.5, 1.5), (0.01, 0.071, 0.188, 0.5, 1.5))
    assert characterise.template_name("vio_3_3_1", grown, shipped_grid) == "vio_4_5_1"
    assert characterise.template_name("vio_3_3_1", grown[::-1], shipped_grid) == "vio_5_4_1"
    assert characterise.template_name("constraint", grown, shipped_grid) == "constraint_4_5"


def _model(values):
    """Setup and hold tables on a 3 by 3 grid whose corners all differ, in ns."""
    axes = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    variables = ("related_pin_transition", "constrained_pin_transition")
    arcs = [Arc("D", "CLK", f"{kind}_rising",
                {f"{edge}_constraint": Table("vio_3_3_1", variables, axes[0], values[(kind, edge)], axes[1])
                 for edge in ("rise", "fall")}) for kind in ("setup", "hold")]
    return CellModel(CELL, "tt_025C_1v80", 20.0, [], {}, arcs, [])


TABLES = {("setup", "rise"): ((0.073, 0.183, 0.255), (0.0, 0.098, 0.154), (-0.006, 0.086, 0.135)),
          ("setup", "fall"): ((0.114, 0.336, 0.667), (0.008, 0.225, 0.552), (-0.062, 0.153, 0.476)),
          ("hold", "rise"): ((-0.032, -0.126, -0.165), (0.024, -0.064, -0.102), (0.025, -0.062, -0.099)),
          ("hold", "fall"): ((-0.034, -0.237, -0.499), (0.067, -0.141, -0.426), (0.129, -0.077, -0.366))}
SETTING = (constraints.STEP_FRACTION, 160, 0, "voltage")


def test_a_check_sets_the_lookup_off_the_grid_against_the_direct_search():
    # at CLK 1.0 ns, D 0.1 ns, in the last CLK interval: u = 0.5, v = 0.09 / 0.49
    v = 0.09 / 0.49
    expected = 0.5 * (0.008 + v * (0.225 - 0.008)) + 0.5 * (-0.062 + v * (0.153 + 0.062))
    results = {(kind, edge, 1.0, 0.1, *SETTING): constraints.Constraint(kind, edge, 1.0, 0.1, 3e-12, 4e-10, 20,
                                                                       1e-12)
               for kind, edge in constraint_grid.ARCS}
    rows = characterise.between_checks(_model(TABLES), results, {arc: [(1.0, 0.1)] for arc in constraint_grid.ARCS},
                                       SETTING, 1e-9)
    setup_fall = next(row for row in rows if (row["kind"], row["edge"]) == ("setup", "fall"))
    assert setup_fall["table_ps"] == pytest.approx(expected * 1000)
    assert setup_fall["direct_ps"] == pytest.approx(3.0)
    assert setup_fall["holds"] is (abs(expected * 1000 - 3.0) <= 2.0)
    assert len(rows) == 4


def test_a_check_whose_search_failed_stops_the_run():
    results = {(kind, edge, 1.0, 0.1, *SETTING): constraints.Constraint(kind, edge, 1.0, 0.1, 3e-12, 4e-10, 20,
                                                                       1e-12)
               for kind, edge in constraint_grid.ARCS}
    results[("hold", "fall", 1.0, 0.1, *SETTING)] = characterise.Failed("Unresolved: no bracket")
    with pytest.raises(characterise.CharacteriseError, match="no bracket"):
        characterise.between_checks(_model(TABLES), results, {("hold", "fall"): [(1.0, 0.1)]}, SETTING, 1e-9)


def _job(kind, edge, c, d, step=constraints.STEP_FRACTION):
    job = (kind, edge, c, d, step, 160, 0, "voltage")
    return {"job": characterise.describe(job), "key": list(job), "runs": 20, "seconds": 25.0}


def test_the_cost_splits_the_grid_searches_from_the_checks():
    grids = {arc: ((0.01, 1.5), (0.01, 1.5)) for arc in constraint_grid.ARCS}
    record = {"cost": [_job("setup", "rise", 0.01, 1.5), _job("hold", "fall", 0.071, 0.01),
                       _job("setup", "rise", 0.5, 0.5, constraints.STEP_FRACTION / 2),
                       {"job": "clock-to-Q, CLK slew 0.01 ns, load 0.0005 pF", "key": ["nldm", 0.01, 0.0005],
                        "runs": 1, "seconds": 1.0}]}
    cost = constraint_grid.searches_cost(record, grids, {("hold", "fall"): [(0.071, 0.01)]})
    assert cost["grid"] == {"searches": 1, "runs": 20, "seconds": 25.0}
    assert cost["checks"] == {"searches": 1, "runs": 20, "seconds": 25.0}
    # a check of another table at the same slews is not this search
    with pytest.raises(constraints.GridError, match="neither"):
        constraint_grid.searches_cost(record, grids, {("hold", "rise"): [(0.071, 0.01)]})
    with pytest.raises(constraints.GridError, match="neither"):
        constraint_grid.searches_cost(record, grids, {})


def _grids(**grown):
    grids = {arc: ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5)) for arc in constraint_grid.ARCS}
    grids.update({tuple(name.split("_")): grid for name, grid in grown.items()})
    return grids


def test_the_grid_file_keeps_other_entries_and_writes_only_grids_that_held():
    existing = _entry()
    existing[CELL]["ss_100C_1v40"] = existing[CELL].pop("tt_025C_1v80")
    grown = {"cell": CELL, "corner": "tt_025C_1v80", "holds": True,
             "grids": _grids(hold_fall=((0.01, 0.5, 1.5), (0.01, 0.188, 0.5, 1.5)))}
    table = tomllib.loads(constraint_grid.grids_text(existing, grown, "pamet constraint-grid"))
    assert table[CELL]["ss_100C_1v40"] == existing[CELL]["ss_100C_1v40"]
    written = table[CELL]["tt_025C_1v80"]
    assert written["hold_rising"]["fall_constraint"]["constrained_pin_transition"] == [0.01, 0.188, 0.5, 1.5]
    assert written["setup_rising"]["fall_constraint"] == PLAIN
    table = tomllib.loads(constraint_grid.grids_text(existing, grown | {"holds": False}, "pamet constraint-grid"))
    assert "tt_025C_1v80" not in table[CELL]


def _grow_with(monkeypatch, missing, existing=None):
    """grow on a stub characterisation whose checks miss wherever missing(arc, grid, point) says."""
    from pamet import kit

    shipped = kit.ShippedTable("D", "CLK", "setup_rising", "rise_constraint", "vio_3_3_1", (0.01, 0.5, 1.5),
                               (0.01, 0.5, 1.5))
    monkeypatch.setattr(constraint_grid.kit, "shipped_grids", lambda corner, cell: [shipped])
    monkeypatch.setattr(constraint_grid.report, "commit", lambda: "nokit")
    rounds = []

    def characterise_stub(cell, corner, generator, jobs, constraint_grids, between):
        rounds.append(dict(constraint_grids))
        rows = [constraints.Between(*arc, c, d, 10 * PS if missing(arc, constraint_grids[arc], (c, d)) else 0.0,
                                    0.0).row() for arc, pairs in between.items() for c, d in pairs]
        return SimpleNamespace(record={"between": rows, "cost": []})

    monkeypatch.setattr(constraint_grid.characterise, "characterise", characterise_stub)
    return constraint_grid.grow(CELL, "tt_025C_1v80", "test", existing=existing), rounds


ARCS = constraint_grid.ARCS
SHIPPED_GRID = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))


def test_each_table_grows_by_the_slews_of_its_own_checks_that_miss(monkeypatch):
    # the first round misses for hold with falling data alone, in the middle of the first D interval at CLK 0.5 ns
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: arc == ("hold", "fall") and len(grid[1]) == 3
                               and point == (0.5, 0.071))
    assert grown["holds"] and len(grown["rounds"]) == 2
    # a last characterisation sets the grown tables against the pairs off every grid, which no round checked
    assert len(rounds) == 3 and rounds[2] == rounds[1]
    assert {(row["clock_slew_ns"], row["data_slew_ns"]) for row in grown["off_grid"]} == set(constraint_grid.OFF_GRID)
    assert "off every grid" in constraint_grid.report_text(grown, "test")
    assert rounds[0] == _grids()
    assert rounds[1] == _grids(hold_fall=((0.01, 0.5, 1.5), (0.01, 0.071, 0.5, 1.5)))
    assert grown["grids"] == rounds[1]


def test_the_growth_starts_from_the_grids_of_the_file_and_only_adds_points(monkeypatch):
    # setup fall misses at the linear middle of its first D interval at CLK 1.5 ns until D 0.255 ns is a point
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: arc == ("setup", "fall")
                               and 0.255 not in grid[1] and point == (1.5, 0.255), _entry())
    start = characterise.checked_grids(CELL, "tt_025C_1v80", SHIPPED, _entry())
    assert grown["start"] == "file" and rounds[0] == start
    assert grown["grids"] == start | {("setup", "fall"): ((0.01, 0.5, 1.5), (0.01, 0.255, 0.5, 1.5))}
    assert "starts from the grids that `pamet/constraint_grids.toml` held" in constraint_grid.report_text(grown, "test")
    # a file without this cell and corner leaves the shipped template as the start
    other = {CELL: {"ss_100C_1v40": _entry()[CELL]["tt_025C_1v80"]}}
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: False, other)
    assert grown["start"] == "shipped" and rounds[0] == _grids()


def test_a_garbled_grid_in_the_file_stops_the_growth_before_any_run(monkeypatch):
    with pytest.raises(characterise.CharacteriseError, match="strictly increasing"):
        _grow_with(monkeypatch, lambda arc, grid, point: False,
                   _entry({"related_pin_transition": [0.01, 0.5, 0.071, 1.5],
                           "constrained_pin_transition": [0.01, 0.5, 1.5]}))


def test_a_grid_that_never_holds_is_not_written(monkeypatch):
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: arc == ("setup", "rise"))
    assert not grown["holds"] and "more than" in grown["stop"]
    text = constraint_grid.report_text(grown, "test")
    assert "were not written" in text
    assert "tt_025C_1v80" not in constraint_grid.grids_text({}, grown, "test")


def test_a_grid_still_missing_after_the_last_round_is_not_written(monkeypatch):
    # one new point a round on CLK alone stays within the axis limit, so the rounds run out first
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: point == (constraints.midpoint(*grid[0][-2:]),
                                                                               grid[1][0]))
    assert not grown["holds"] and len(rounds) == constraint_grid.MAX_ROUNDS
    assert "rounds" in grown["stop"]


def test_an_interval_too_narrow_to_check_stops_the_growth(monkeypatch):
    # the first CLK interval halves in the log each round until no picosecond lies inside it
    grown, rounds = _grow_with(monkeypatch, lambda arc, grid, point: point == (constraints.midpoint(*grid[0][:2]),
                                                                               grid[1][0]))
    assert not grown["holds"] and "picosecond" in grown["stop"]
    assert len(grown["rounds"]) == len(rounds) < constraint_grid.MAX_ROUNDS


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_names_each_tables_worst_check_by_its_error_over_its_bound(order):
    # 3 ps over a 2 ps bound is worse than 6 ps over the 7.5 ps bound of a 150 ps value
    checks = [constraints.Between("setup", "fall", 0.1, 0.1, 156 * PS, 150 * PS).row(),
              constraints.Between("setup", "fall", 1.0, 0.1, 6 * PS, 3 * PS).row()][::order]
    checks += [constraints.Between(kind, edge, 0.1, 0.1, 0.0, 0.0).row() for kind, edge in ARCS
               if (kind, edge) != ("setup", "fall")]
    grown = {"cell": CELL, "corner": "tt_025C_1v80", "shipped": SHIPPED_GRID, "grids": _grids(), "holds": False,
             "commit": "nokit", "stop": "test",
             "rounds": [{"grids": _grids(), "checks": checks,
                         "cost": {part: {"searches": 0, "runs": 0, "seconds": 0.0} for part in ("grid", "checks")}}]}
    line = next(line for line in constraint_grid.report_text(grown, "test").splitlines()
                if "setup_rising fall_constraint" in line and "/" in line)
    assert "| 1 / 0.1 |" in line and "| 1.50 |" in line


def test_written_grids_read_back_as_the_checked_grids():
    grids = _grids(setup_rise=((0.01, 0.071, 0.116, 0.5, 1.5), (0.01, 0.188, 0.307, 0.5, 1.5)),
                   hold_fall=((0.01, 0.071, 0.5, 1.5), (0.01, 0.5, 1.5)))
    table = tomllib.loads(constraint_grid.grids_text({}, {"cell": CELL, "corner": "tt_025C_1v80", "holds": True,
                                                          "grids": grids}, "test"))
    assert characterise.checked_grids(CELL, "tt_025C_1v80", SHIPPED, table) == grids


@pytest.mark.parametrize("table", [
    {CELL: {"tt_025C_1v80": [0.01, 0.5, 1.5]}},
    _entry(hold_rising=[0.01, 0.5, 1.5]),
    _entry(0.5)])
def test_a_grid_entry_that_is_a_bare_value_is_refused_with_the_files_name(table):
    with pytest.raises(characterise.CharacteriseError, match="constraint_grids.toml"):
        characterise.checked_grids(CELL, "tt_025C_1v80", SHIPPED, table)
