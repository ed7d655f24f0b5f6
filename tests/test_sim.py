import os
import stat

import pytest

from pamet import ngspice, sim

DECK = """* pamet test deck
.include "{model}"
V1 a 0 1
R1 a 0 1k
.dc V1 0 1 0.5
.meas dc current FIND i(V1) AT=1
.end
"""


def fake_ngspice(folder, output, status=0):
    """An ngspice stand-in on PATH that prints the given text."""
    tool = folder / "ngspice"
    tool.write_text(f"#!/bin/sh\ncat <<'OUT'\n{output}\nOUT\nexit {status}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("PAMET_BUILD", str(tmp_path / "build"))
    model = tmp_path / "model.spice"
    model.write_text("* a model file\n")
    return tmp_path, DECK.format(model=model)


def test_parse_measures_and_failures():
    text = "current = -1.000000e-03\nError: measure  other  when(WHEN) : out of interval\n"
    result = ngspice.parse_output(text, {"current", "other"}, 0)
    assert result.ok and result.value("current") == -1e-3
    assert result.get("other") is None
    with pytest.raises(sim.SimError, match="other failed"):
        result.value("other")


@pytest.mark.parametrize("text,why", [
    ("current = -1.0e-03\nError: no such vector v(x)\n", "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\ncurrent = 1\n", "Timestep too small"),
    ("current = garbage\n", "unparsed"),
    ("nothing useful\n", "garbled"),
    ("current = 1\ncurrent = 2\n", "twice"),
])
def test_failed_runs_are_never_numbers(text, why):
    result = ngspice.parse_output(text, {"current"}, 0)
    assert not result.ok
    with pytest.raises(sim.SimError, match=why):
        result.value("current")


def test_nonzero_exit_fails():
    result = ngspice.parse_output("current = 1\n", {"current"}, 1)
    with pytest.raises(sim.SimError):
        result.value("current")


def test_garbled_output_fails_and_leaves_no_run_folder(build, monkeypatch):
    folder, deck = build
    tools = folder / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{fake_ngspice(tools, 'c#u%r%r%e%n%t 1.0')}:{os.environ['PATH']}")
    with pytest.raises(sim.SimError, match="garbled"):
        sim.run(deck, needs=("current",))
    assert not any(path.is_file() for path in (folder / "build" / "runs").rglob("*"))


def test_missing_model_file_fails_before_running(build):
    folder, deck = build
    (folder / "model.spice").unlink()
    with pytest.raises(sim.SimError, match="missing model"):
        sim.run(deck, needs=("current",))
    assert not (folder / "build" / "runs").exists()


def test_missing_nested_include_fails(build):
    folder, deck = build
    (folder / "model.spice").write_text('.include "absent.spice"\n')
    with pytest.raises(sim.SimError, match="absent.spice"):
        sim.run(deck)


def test_key_follows_content_not_path(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("* same\n")
    second.write_text("* same\n")
    assert sim.cache_key(DECK.format(model=first)) == sim.cache_key(DECK.format(model=second))
    second.write_text("* other\n")
    assert sim.cache_key(DECK.format(model=first)) != sim.cache_key(DECK.format(model=second))


def test_deck_numbers_keep_every_digit():
    import numpy
    assert sim.number(numpy.float64(1.9457202490765727e9)) == "1945720249.0765727"
    assert sim.pwl([(1e-9 - 1e-21, 0.9)]) == "PWL(9.99999999999e-10 0.9)"
    with pytest.raises(sim.SimError):
        sim.number(float("inf"))


def test_real_run_through_the_cache(build):
    folder, deck = build
    first = sim.run(deck, needs=("current",))
    assert first.value("current") == pytest.approx(-1e-3, rel=1e-6)
    assert not any(path.is_file() for path in (folder / "build" / "runs").rglob("*"))
    assert sim.run(deck).measures == first.measures


def counted(value):
    return value, value + 1, 0.5


@pytest.mark.parametrize("jobs", [1, 2])
def test_the_pool_prints_jobs_done_of_total_and_their_runs(capsys, jobs):
    results = sim.pmap(counted, [3, 1, 2], jobs, "nokit_cell at nokit")
    assert results == [(3, 4, 0.5), (1, 2, 0.5), (2, 3, 0.5)]
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 3
    assert lines[-1] == "nokit_cell at nokit: 3 of 3 jobs done, 9 runs"
    assert all(line.startswith("nokit_cell at nokit: ") for line in lines)


def test_the_pool_is_quiet_without_a_label(capsys):
    assert sim.pmap(counted, [1], 1) == [(1, 2, 0.5)]
    assert capsys.readouterr().err == ""


def ngspice_on_path(folder, monkeypatch, body: str) -> None:
    """A stand-in ngspice of the given shell lines, put first on PATH."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_a_run_stopped_by_a_signal_is_run_again_and_never_cached_as_failed(build, monkeypatch):
    # the stand-in kills itself on its first call and answers on its second
    folder, deck = build
    ngspice_on_path(folder, monkeypatch, f'if [ ! -e "{folder}/called" ]; then touch "{folder}/called"; kill -TERM $$; fi\n'
                                         "echo 'current = 1.0'\n")
    assert sim.run(deck, needs=("current",)).value("current") == 1.0
    assert sim.run(deck, needs=("current",)).value("current") == 1.0


def test_a_run_stopped_by_a_signal_twice_fails(build, monkeypatch):
    folder, deck = build
    ngspice_on_path(folder, monkeypatch, "kill -TERM $$\n")
    with pytest.raises(sim.SimError, match="stopped by signal 15"):
        sim.run(deck)
