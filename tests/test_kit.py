import time
from pathlib import Path

import pytest

from pamet import kit
from pamet.corners import Corner, corner
from pamet.kit import KitError

DFXTP = "sky130_fd_sc_hd__dfxtp_1"
TT = "tt_025C_1v80"


def shipped_header() -> list[str]:
    lines = []
    with kit.shipped_liberty(TT).open() as text:
        for line in text:
            if line.lstrip().startswith("cell ("):
                return lines
            lines.append(line)
    raise AssertionError("the shipped file has no cell group")


def fake_kit(root: Path, header: list[str]) -> Corner:
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    cell = f'    cell ("{DFXTP}") {{\n        area : 20.0;\n    }}\n}}\n'
    (folder / f"sky130_fd_sc_hd__{TT}.lib").write_text("".join(header) + cell)
    return Corner(TT, "tt", 1.8, 25.0, "kit", TT)


# Conventions

def test_tt_header():
    conventions = kit.conventions(corner(TT))
    assert conventions.source == TT
    assert conventions.library_units["time_unit"] == "1ns"
    assert conventions.time_scale == 1e-9
    assert conventions.capacitive_load_unit == (1.0, "pf")
    assert conventions.cap_scale == 1e-12
    for edge in ("rise", "fall"):
        assert conventions.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert conventions.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert conventions.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert conventions.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert conventions.slew_derate_from_library == 1.0
    assert conventions.operating_conditions.name == TT
    assert conventions.operating_conditions.voltage == 1.8
    assert conventions.driver_waveform_name == "ramp"
    assert conventions.templates["del_1_7_7"] == ("input_net_transition", "total_output_net_capacitance")


def test_our_corner_renamed():
    ours = kit.conventions(corner("tt_025C_1v10"))
    assert ours.source == TT
    assert ours.operating_conditions.name == "tt_025C_1v10"
    assert ours.operating_conditions.voltage == 1.1
    assert ours.operating_conditions.temperature == 25.0
    assert (ours.nom_voltage, ours.nom_temperature) == (1.1, 25.0)
    assert ours.voltage_map["VPWR"] == ours.voltage_map["VPB"] == 1.1
    assert ours.voltage_map["VGND"] == ours.voltage_map["VNB"] == 0.0
    assert kit.conventions(corner(TT)).voltage_map["VPWR"] == 1.8


# The kit's ramp reaches level v at v * slew / 0.6, since slew is measured from 20% to 80%
@pytest.mark.parametrize("slew", [
    0.3,   # between 0.2823108 and 0.5
    1.0,   # last interval, 0.6507428 to 1.5
    2.0,   # past the last slew
])
def test_driver_edge(slew):
    edge = kit.conventions(corner(TT)).driver_edge(slew)
    assert [level for _, level in edge] == [0.0, 0.5, 1.0]
    for time_ns, level in edge:
        assert time_ns == pytest.approx(level * slew / 0.6, rel=1e-6, abs=1e-12)


# Cells

def test_dfxtp_degrade_and_area():
    assert kit.degrade_pct(corner(TT), DFXTP) == 10.0
    assert kit.cell_area(DFXTP) == pytest.approx(20.0192, abs=1e-9)


def test_dfxtp_grids():
    grids = kit.shipped_grids(corner(TT), DFXTP)
    cell_rise = [g for g in grids if (g.pin, g.related_pin, g.table) == ("Q", "CLK", "cell_rise")]
    assert len(cell_rise) == 1
    assert cell_rise[0].template == "del_1_7_7"
    assert (len(cell_rise[0].index_1), len(cell_rise[0].index_2)) == (7, 7)

    setup = [g for g in grids if g.timing_type == "setup_rising"]
    assert {g.table for g in setup} == {"rise_constraint", "fall_constraint"}
    assert all(g.pin == "D" and len(g.index_1) == 3 and len(g.index_2) == 3 for g in setup)
    assert kit.pin_names(corner(TT), DFXTP) == ["CLK", "D", "Q"]


def test_cell_parse_is_quick():
    start = time.perf_counter()
    kit.shipped_grids(corner(TT), "sky130_fd_sc_hd__dlxtp_1")
    assert time.perf_counter() - start < 1.0


# Device models

def test_model_header():
    lines = kit.model_header("tt")
    assert lines
    assert not any(line.split()[0].lower() == ".lib" for line in lines)
    includes = [line for line in lines if line.startswith(".include")]
    assert includes
    for line in includes:
        path = Path(line.split(None, 1)[1].strip('"'))
        assert path.is_absolute() and path.is_file()
    assert any(line.startswith(".param") for line in lines)


def test_unknown_process_refused():
    with pytest.raises(KitError):
        kit.model_header("nokit")


# Missing and garbled input

def test_missing_cell_refused():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell"):
        kit.shipped_grids(corner(TT), "sky130_fd_sc_hd__nocell")
    with pytest.raises(KitError):
        kit.cell_area("sky130_fd_sc_hd__nocell")


def test_missing_liberty_refused(tmp_path, monkeypatch):
    tt = corner(TT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.shipped_liberty(TT)
    with pytest.raises(KitError):
        kit.conventions(tt)


def test_unset_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_fake_kit_reads(tmp_path, monkeypatch):
    tt = fake_kit(tmp_path, shipped_header())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.conventions(tt).operating_conditions.name == TT


@pytest.mark.parametrize("garble", ["truncated", "time unit", "no waveform", "wrong corner", "empty value"])
def test_garbled_header_refused(tmp_path, monkeypatch, garble):
    header = shipped_header()
    if garble == "truncated":
        header = header[:len(header) // 2]
    elif garble == "time unit":
        header = [line.replace('"1ns"', '"1 fortnight"') for line in header]
    elif garble == "no waveform":
        header = [line.replace("normalized_driver_waveform", "driver_waveform_unknown") for line in header]
    elif garble == "wrong corner":
        header = [line.replace("voltage : 1.8000000000", "voltage : 1.6000000000") for line in header]
    else:
        header = [line.replace('tree_type : "balanced_tree"', "tree_type : ") for line in header]
    tt = fake_kit(tmp_path, header)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.conventions(tt)
