import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from pamet import liberty
from pamet.cellmodel import Arc, CellModel, Pin
from pamet.tables import Table

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
GENERATOR = "pamet characterise --corner tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1"

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
SLEWS = (0.01, 0.5, 1.5)


def conventions():
    levels = (0.0, 0.5, 1.0)
    waveform = Table(
        "driver_waveform_template",
        ("input_net_transition", "normalized_voltage"),
        SLEWS,
        tuple(tuple(v * slew / 0.6 for v in levels) for slew in SLEWS),
        levels,
    )
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[f"input_threshold_pct_{edge}"] = 50.0
        thresholds[f"output_threshold_pct_{edge}"] = 50.0
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 20.0
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 80.0
    return SimpleNamespace(
        source="sky130_fd_sc_hd__tt_025C_1v80.lib",
        library_units={
            "time_unit": "1ns",
            "voltage_unit": "1V",
            "leakage_power_unit": "1nW",
            "current_unit": "1mA",
            "pulling_resistance_unit": "1kohm",
        },
        capacitive_load_unit=(1.0, "pf"),
        time_scale=1e-9,
        cap_scale=1e-12,
        thresholds=thresholds,
        slew_derate_from_library=1.0,
        operating_conditions=SimpleNamespace(
            name=CORNER, process=1.0, voltage=1.8, temperature=25.0, tree_type="balanced_tree"),
        nom_process=1.0,
        nom_voltage=1.8,
        nom_temperature=25.0,
        voltage_map={"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
        default_max_transition=1.5,
        driver_waveform=waveform,
        driver_waveform_name="ramp",
        templates={},
    )


def delay(base):
    values = tuple(tuple(base + 0.1 * slew + 3.7 * load + 0.001 * (3 * i + j)
                         for j, load in enumerate((0.0005, 0.0123, 0.16)))
                   for i, slew in enumerate((0.01, 1.5)))
    return Table("del_1_7_7", DELAY_VARIABLES, (0.01, 1.5), values, (0.0005, 0.0123, 0.16))


def constraint(base):
    values = tuple(tuple(base + 0.07 * i - 0.031 * j + 0.0001 * (3 * i + j) for j in range(3))
                   for i in range(3))
    return Table("vio_3_3_1", CONSTRAINT_VARIABLES, SLEWS, values, SLEWS)


def dfxtp():
    return CellModel(
        cell=CELL,
        corner=CORNER,
        area=20.0192,
        pins=[
            Pin("CLK", "input", clock=True, rise_capacitance=0.001877, fall_capacitance=0.001712, max_transition=1.5),
            Pin("D", "input", rise_capacitance=0.0016741234567, fall_capacitance=0.001681, max_transition=1.25),
            Pin("Q", "output", function="IQ", max_capacitance=0.162058),
        ],
        ff={"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"},
        arcs=[
            Arc("D", "CLK", "setup_rising",
                {"rise_constraint": constraint(0.0508281), "fall_constraint": constraint(0.1033184)}),
            Arc("D", "CLK", "hold_rising",
                {"rise_constraint": constraint(-0.0285176), "fall_constraint": constraint(-0.0468281)}),
            Arc("Q", "CLK", "rising_edge",
                {"cell_rise": delay(0.2692208), "cell_fall": delay(0.2652426),
                 "rise_transition": delay(0.0234424), "fall_transition": delay(0.0170130)},
                timing_sense="non_unate"),
        ],
        notes=["nominal loads from the kit's own del_1_7_7 axis", "hold measured at 10 % push-out"],
    )


def assert_close(a, b):
    assert math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-300), (a, b)


def assert_same_table(a: Table, b: Table):
    assert (a.template, a.variables) == (b.template, b.variables)
    for axis_a, axis_b in ((a.index_1, b.index_1), (a.index_2, b.index_2)):
        assert len(axis_a) == len(axis_b)
        for x, y in zip(axis_a, axis_b):
            assert_close(x, y)
    assert [len(row) for row in a.values] == [len(row) for row in b.values]
    for row_a, row_b in zip(a.values, b.values):
        for x, y in zip(row_a, row_b):
            assert_close(x, y)


def assert_same_model(a: CellModel, b: CellModel):
    assert (a.cell, a.corner, a.ff, a.notes) == (b.cell, b.corner, b.ff, b.notes)
    assert_close(a.area, b.area)
    assert [(p.name, p.direction, p.clock, p.function) for p in a.pins] == \
           [(p.name, p.direction, p.clock, p.function) for p in b.pins]
    for pin_a, pin_b in zip(a.pins, b.pins):
        for key in ("rise_capacitance", "fall_capacitance"):
            x, y = getattr(pin_a, key), getattr(pin_b, key)
            assert (x is None) == (y is None)
            if x is not None:
                assert_close(x, y)
    assert len(a.arcs) == len(b.arcs)
    for arc_a, arc_b in zip(a.arcs, b.arcs):
        assert (arc_a.pin, arc_a.related_pin, arc_a.timing_type, arc_a.timing_sense) == \
               (arc_b.pin, arc_b.related_pin, arc_b.timing_type, arc_b.timing_sense)
        assert list(arc_a.tables) == list(arc_b.tables)
        for kind in arc_a.tables:
            assert_same_table(arc_a.tables[kind], arc_b.tables[kind])


@pytest.fixture
def lib(tmp_path):
    path = tmp_path / f"{CELL}__{CORNER}.lib"
    liberty.write(dfxtp(), conventions(), path, GENERATOR)
    return path


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


# Round trip

def test_round_trip(lib):
    assert_same_model(liberty.read(lib), dfxtp())


def test_header(lib):
    text = lib.read_text()
    assert text.startswith("/*\n * Generated by " + GENERATOR + "\n")
    assert f'library ("pamet_{CELL}_{CORNER}")' in text
    assert 'voltage_map ("VPWR", 1.8);' in text
    assert "default_max_transition : 1.5;" in text
    assert 'normalized_driver_waveform ("driver_waveform_template")' in text


def test_values_keep_their_digits(lib):
    model = liberty.read(lib)
    assert model.pins[1].rise_capacitance == 0.0016741234567
    assert model.arcs[0].tables["rise_constraint"] == dfxtp().arcs[0].tables["rise_constraint"]


def test_one_dimensional_table(tmp_path):
    model = dfxtp()
    pulse = Table("constraint_3_0_1", ("related_pin_transition",), SLEWS, ((0.1686861,), (0.8333333,), (2.5,)))
    model.arcs.insert(0, Arc("CLK", "CLK", "min_pulse_width", {"rise_constraint": pulse}))
    path = tmp_path / "pulse.lib"
    liberty.write(model, conventions(), path, GENERATOR)
    assert 'values ("0.1686861, 0.8333333, 2.5");' in path.read_text()
    assert_same_model(liberty.read(path), model)


# Refusals

def test_nan_is_refused_and_nothing_written(tmp_path):
    model = dfxtp()
    table = model.arcs[2].tables["cell_rise"]
    rows = [list(row) for row in table.values]
    rows[1][2] = float("nan")
    model.arcs[2].tables["cell_rise"] = Table(
        table.template, table.variables, table.index_1, tuple(map(tuple, rows)), table.index_2)
    path = tmp_path / "nan.lib"
    with pytest.raises(liberty.LibertyError, match="non-finite"):
        liberty.write(model, conventions(), path, GENERATOR)
    assert list(tmp_path.iterdir()) == []


def test_infinite_area_is_refused(tmp_path):
    model = dfxtp()
    model.area = float("inf")
    with pytest.raises(liberty.LibertyError, match="non-finite"):
        liberty.write(model, conventions(), tmp_path / "inf.lib", GENERATOR)
    assert list(tmp_path.iterdir()) == []


def test_arc_on_unknown_pin_is_refused(tmp_path):
    model = dfxtp()
    model.arcs[2].pin = "QN"
    with pytest.raises(liberty.LibertyError, match="QN"):
        liberty.write(model, conventions(), tmp_path / "qn.lib", GENERATOR)
    assert list(tmp_path.iterdir()) == []


def test_template_with_two_variable_sets_is_refused(tmp_path):
    model = dfxtp()
    table = model.arcs[0].tables["rise_constraint"]
    model.arcs[0].tables["rise_constraint"] = Table(
        table.template, ("constrained_pin_transition", "related_pin_transition"),
        table.index_1, table.values, table.index_2)
    with pytest.raises(liberty.LibertyError, match="vio_3_3_1"):
        liberty.write(model, conventions(), tmp_path / "twice.lib", GENERATOR)
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_the_old_file(lib):
    before = lib.read_text()
    model = dfxtp()
    model.pins[0].rise_capacitance = float("nan")
    with pytest.raises(liberty.LibertyError):
        liberty.write(model, conventions(), lib, GENERATOR)
    assert lib.read_text() == before
    assert [p.name for p in lib.parent.iterdir()] == [lib.name]


def test_truncated_file_is_refused(lib):
    text = lib.read_text()
    lib.write_text(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError):
        liberty.read(lib)


def test_unknown_attribute_is_refused(lib):
    text = lib.read_text().replace("area : ", "cell_footprint : \"dfxtp\";\n    area : ", 1)
    lib.write_text(text)
    with pytest.raises(liberty.LibertyError, match="cell_footprint"):
        liberty.read(lib)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "nokit.lib")


# Other readers

def test_opensta_reads_without_warning(lib, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {lib}\n"
        f"puts \"cells [llength [get_lib_cells pamet_{CELL}_{CORNER}/{CELL}]]\"\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "cells 1" in output, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output


def test_yosys_reads_without_error(lib):
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {lib}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    assert "warning" not in output.lower(), output


STA_DESIGN = f"""module top(clk, d, q);
  input clk, d;
  output q;
  {CELL} ff (.CLK(clk), .D(d), .Q(q));
endmodule
"""


@pytest.mark.parametrize("clock_slew, data_slew", [(1.0, 0.1), (1.2, 1.2), (0.1, 1.0)])
def test_opensta_looks_up_every_committed_constraint_table_as_we_do(tmp_path, clock_slew, data_slew):
    # the tables give their own indices, and two of different indices share one template
    committed = Path("models") / CORNER / f"{CELL}.lib"
    (tmp_path / "top.v").write_text(STA_DESIGN)
    checks = [(path, edge) for path in ("max", "min") for edge in ("rise", "fall")]
    script = tmp_path / "checks.tcl"
    script.write_text("\n".join(
        [f"read_liberty {committed.resolve()}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
         "create_clock -name clk -period 10 [get_ports clk]", f"set_clock_transition {clock_slew} [get_clocks clk]",
         f"set_input_transition {data_slew} [get_ports d]", "set_input_delay 0 -clock clk [get_ports d]"]
        + [f"report_checks -path_delay {path} -{edge}_to [get_pins ff/D] -digits 6" for path, edge in checks]) + "\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    found = [float(line.split()[0]) for line in output.splitlines() if line.strip().endswith(("library setup time",
                                                                                             "library hold time"))]
    assert len(found) == 4, output
    model = liberty.read(committed)
    for (path, edge), value in zip(checks, found):
        kind = "setup" if path == "max" else "hold"
        arc = next(arc for arc in model.arcs if arc.timing_type == f"{kind}_rising")
        ours = arc.tables[f"{edge}_constraint"].lookup(clock_slew, data_slew)
        # OpenSTA subtracts setup from the required time and adds hold to it
        assert (-value if kind == "setup" else value) == pytest.approx(ours, abs=2e-6), (kind, edge, output)
