import pytest

from pamet.corners import Corner, CornerError, corner, corner_table, parse_name


def test_sixteen_kit_corners_and_six_of_ours():
    table = corner_table()
    names = [entry.name for entry in table]
    assert len(names) == 22 == len(set(names))
    assert sum(entry.origin == "kit" for entry in table) == 16
    assert [entry.name for entry in table if entry.origin == "ours"] == [
        "ss_n40C_1v20", "tt_025C_1v20", "ff_125C_1v20", "ss_n40C_1v10", "tt_025C_1v10", "ff_125C_1v10"]
    assert not any("ccsnoise" in name for name in names)


def test_name_is_parsed():
    assert parse_name("tt_100C_1v80") == ("tt", 1.8, 100.0)
    assert corner("ss_n40C_1v28") == Corner("ss_n40C_1v28", "ss", 1.28, -40.0, "kit", "ss_n40C_1v28")
    with pytest.raises(CornerError):
        parse_name("tt_25C_1v8")


@pytest.mark.parametrize("name, source", [
    ("ss_n40C_1v20", "ss_n40C_1v28"),
    ("ss_n40C_1v10", "ss_n40C_1v28"),
    ("tt_025C_1v20", "tt_025C_1v80"),
    ("tt_025C_1v10", "tt_025C_1v80"),
    ("ff_125C_1v20", "ff_n40C_1v56"),
    ("ff_125C_1v10", "ff_n40C_1v56"),
])
def test_our_corner_takes_nearest_shipped(name, source):
    ours = corner(name)
    assert ours.origin == "ours"
    assert ours.conventions_from == source


def test_unknown_library_refused():
    with pytest.raises(CornerError, match="sky130_fd_sc_hd"):
        corner_table("nokit")


def test_unknown_corner_refused():
    with pytest.raises(CornerError, match="nokit_tt_025C_1v80"):
        corner("nokit_tt_025C_1v80")
