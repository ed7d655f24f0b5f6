import os
import shutil
import stat

import pytest
from conftest import CELL, CORNER

from pamet import characterise, corners, kit, loop, measure, netlists, sim
from pamet.bisect import Unresolved
from pamet.ngspice import SimError


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("PAMET_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


def attempt(build):
    outcome = characterise.characterise(CELL, CORNER, "test", jobs=1)
    characterise.write(outcome, build / "lib" / CORNER, build / "records" / CORNER, "test")


def nothing_written(build):
    return not (build / "lib").exists() and not (build / "records").exists()


@pytest.fixture
def netlist(build, tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(f"build/netlists/{CELL}.spice", extracted)
    netlists.prepare([CELL], extracted)


def test_missing_netlist_fails_and_writes_nothing(build):
    with pytest.raises(netlists.NetlistError, match="make netlists"):
        attempt(build)
    assert nothing_written(build)


def test_missing_model_file_fails_and_writes_nothing(build, netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        attempt(build)
    assert nothing_written(build)


def test_garbled_ngspice_output_fails_and_writes_nothing(build, netlist, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'tr%ip = 0.7x9'\necho 'c0mplement = '\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(SimError, match="garbled|unparsed"):
        attempt(build)
    assert nothing_written(build)


def raise_unresolved(skew):
    raise Unresolved(f"{CELL} at {CORNER}, master loop, data rise: skew {skew!r} s stayed unresolved", [skew])


def test_an_unresolved_search_in_a_worker_arrives_whole():
    with pytest.raises(Unresolved) as raised:
        sim.pmap(raise_unresolved, [76e-12, 77e-12], jobs=2)
    assert raised.value.skews in ([76e-12], [77e-12])
    assert f"{CELL} at {CORNER}, master loop, data rise" in str(raised.value)


def pool_context():
    bench = measure.Bench.make(CELL, corners.corner(CORNER))
    timing = measure.Timing(71.33e-12, 0.5, 0.5, 0.0005, characterise.STEP_FRACTION)
    slave = loop.LoopPoint("slave", 0.7983, 0.7784, 2.28e9, ((0, 0), (0, 0)), ((0, 0), (0, 0)), 69.67e-12, 66.8e-12, 4)
    return characterise.Context(bench, timing, None, 10.0, slave)


def test_a_job_that_fails_in_a_worker_names_cell_corner_and_job():
    # no delay plan was made, so the clock-to-Q job fails in the worker before any run
    with pytest.raises(characterise.CharacteriseError) as raised:
        sim.pmap(characterise._job, [(pool_context(), ("nldm", 0.5, 0.0005))] * 2, jobs=2)
    assert str(raised.value).startswith(f"{CELL} at {CORNER}, clock-to-Q, CLK slew 0.5 ns, load 0.0005 pF: "
                                        "AttributeError")


def test_an_unresolved_job_keeps_its_type_and_skews_with_the_job_named(monkeypatch):
    def stuck(context, job, payload):
        raise Unresolved("skew 1.8e-10 s stayed unresolved, so it can't close the bracket", [1.8e-10])

    monkeypatch.setattr(characterise, "_run_job", stuck)
    with pytest.raises(Unresolved) as raised:
        characterise._job((pool_context(), ("slave", "fall", characterise.STEP_FRACTION / 2, 1)))
    assert raised.value.skews == [1.8e-10]
    assert str(raised.value).startswith(f"{CELL} at {CORNER}, slave loop, data fall, step τ_loop·0.0125, "
                                        "fine tolerance: skew")
