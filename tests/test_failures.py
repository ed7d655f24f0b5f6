import os
import shutil
import stat

import pytest
from conftest import CELL, CORNER

from pamet import characterise, kit, netlists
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
