import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import CELL

from pamet import corners, loop, measure, netlists, sim
from pamet.loop import LoopError, memo_time_constant, time_constant


@pytest.mark.parametrize("c1,c2", [(5e-15, 4e-15), (4e-15, 5e-15)])
def test_time_constant_against_a_hand_calculation(c1, c2):
    # two inverters, gains g1 and g2 into nodes of c1 and c2, output conductance g0 on each
    g0, g1, g2 = 5e-6, 1.2e-4, 7e-5
    conductance = np.array([[g0, g1], [g2, g0]])
    capacitance = np.diag([c1, c2])
    # λ² + g0(1/c1 + 1/c2)λ + (g0² - g1 g2)/(c1 c2) = 0
    b = g0 * (1 / c1 + 1 / c2)
    c = (g0 ** 2 - g1 * g2) / (c1 * c2)
    expected = 2 / (-b + np.sqrt(b * b - 4 * c))
    assert time_constant(conductance, capacitance) == pytest.approx(expected, rel=1e-12)


def test_a_loop_with_no_gain_is_refused():
    with pytest.raises(LoopError):
        time_constant(np.diag([1e-5, 1e-5]), np.diag([1e-15, 1e-15]))


def test_two_growing_modes_are_refused():
    with pytest.raises(LoopError):
        time_constant(np.diag([-1e-5, -2e-5]), np.diag([1e-15, 1e-15]))


def test_a_singular_capacitance_fails():
    with pytest.raises(np.linalg.LinAlgError):
        time_constant(np.array([[0, 1e-4], [1e-4, 0]]), np.zeros((2, 2)))


def test_memo_time_constant_of_a_symmetric_loop_is_the_eigen_solution():
    # two equal inverters with no coupling: λ = (gm - g0)/C, which is the memo's C_tot/(g_d(A0 - 1))
    g0, gm, c = 5e-6, 1e-4, 5e-15
    conductance = np.array([[g0, gm], [gm, g0]])
    capacitance = np.diag([c, c])
    assert memo_time_constant(conductance, capacitance) == pytest.approx(c / (gm - g0), rel=1e-12)
    assert memo_time_constant(conductance, capacitance) == pytest.approx(time_constant(conductance, capacitance),
                                                                       rel=1e-12)


@pytest.mark.parametrize("first,second", [(1.2e-4, 7e-5), (7e-5, 1.2e-4)])
def test_memo_time_constant_counts_the_coupling_twice_on_unequal_nodes(first, second):
    g0, coupling = 5e-6, 1e-15
    conductance = np.array([[g0, first], [second, g0]])
    capacitance = np.array([[5e-15, -coupling], [-coupling, 4e-15]])
    expected = np.sqrt((6e-15 / (first - g0)) * (5e-15 / (second - g0)))
    assert memo_time_constant(conductance, capacitance) == pytest.approx(expected, rel=1e-12)


def test_memo_time_constant_refuses_a_node_without_gain():
    with pytest.raises(LoopError):
        memo_time_constant(np.array([[1e-4, 5e-5], [1e-4, 1e-6]]), np.diag([1e-15, 1e-15]))


class FakeLoop:
    """Answers the loop decks of loop.analyse from two inverters whose output conductance grows with frequency."""

    def __init__(self, g1=1.2e-4, g2=7e-5, c1=5e-15, c2=4e-15):
        self.g1, self.g2, self.c1, self.c2 = g1, g2, c1, c2
        self.frequencies = []

    @staticmethod
    def output_conductance(frequency):
        return 5e-6 * (1 + frequency / 2e7)

    def admittance(self, frequency):
        g0 = self.output_conductance(frequency)
        omega = 2 * np.pi * frequency
        return np.array([[g0, self.g1], [self.g2, g0]]) + 1j * omega * np.diag([self.c1, self.c2])

    def render(self, template, **values):
        return (template, values.get("frequency"), values.get("driven"))

    def run(self, deck, needs=()):
        from pamet.ngspice import Result

        template, frequency, driven = deck
        if template == "loop_op.sp":
            return Result("trip", 0, {"trip": 0.78, "complement": 0.79})
        self.frequencies.append(frequency)
        column = self.admittance(frequency)[:, 0 if driven == "true" else 1]
        # the decks print the source currents, which flow out of the cell
        return Result("ac", 0, {"true_re": -column[0].real, "true_im": -column[0].imag,
                                "complement_re": -column[1].real, "complement_im": -column[1].imag})


def fake_bench():
    from types import SimpleNamespace

    return SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", vdd=1.8, corner=SimpleNamespace(name="ss_n40C_1v10"),
                           info={"loop": {"name": "master"}})


def patched(monkeypatch, fake):
    monkeypatch.setattr(loop, "_values", lambda bench, which: {})
    monkeypatch.setattr(loop.sim, "render", fake.render)
    monkeypatch.setattr(loop.sim, "run", fake.run)


def test_analyse_takes_conductance_at_a_hundredth_of_the_rate_against_a_hand_calculation(monkeypatch):
    fake = FakeLoop()
    patched(monkeypatch, fake)
    point = loop.analyse(fake_bench(), "loop")

    # the last G was taken at f/100 and the last C at f; the same quadratic as the hand calculation above
    g0 = fake.output_conductance(point.frequency / 100)
    b = g0 * (1 / fake.c1 + 1 / fake.c2)
    c = (g0 ** 2 - fake.g1 * fake.g2) / (fake.c1 * fake.c2)
    expected = 2 / (-b + np.sqrt(b * b - 4 * c))
    assert point.tau_loop == pytest.approx(expected, rel=1e-9)
    assert fake.frequencies[:4] == [1e7, 1e7, 1e9, 1e9]
    assert fake.frequencies[-4] == pytest.approx(point.frequency / 100, rel=1e-12)
    assert point.frequency == pytest.approx(1 / (2 * np.pi * expected), rel=0.01)
    # G at a fixed 1 MHz would have given another τ_loop for this loop
    g0 = fake.output_conductance(1e6)
    b, c = g0 * (1 / fake.c1 + 1 / fake.c2), (g0 ** 2 - fake.g1 * fake.g2) / (fake.c1 * fake.c2)
    assert abs(2 / (-b + np.sqrt(b * b - 4 * c)) / point.tau_loop - 1) > 0.05


def test_a_loop_that_does_not_regenerate_is_an_error_naming_the_corner(monkeypatch):
    fake = FakeLoop(g1=1e-6, g2=1e-6)
    patched(monkeypatch, fake)
    with pytest.raises(LoopError, match="ss_n40C_1v10, master loop, down to 1000 Hz: the loop should have one real "
                                        "positive eigenvalue"):
        loop.analyse(fake_bench(), "loop")
    assert fake.frequencies[::4] == [1e7, 1e5, 1e3, 10.0]


def test_a_slow_loop_is_found_by_lowering_the_frequency(monkeypatch):
    # output conductance that grows past the loop's gain above 1 MHz, so the first G at 10 MHz finds no regeneration
    fake = FakeLoop(c1=5e-12, c2=4e-12)
    monkeypatch.setattr(FakeLoop, "output_conductance", staticmethod(lambda frequency: 5e-6 * (1 + frequency / 1e5)))
    patched(monkeypatch, fake)
    point = loop.analyse(fake_bench(), "loop")
    assert fake.frequencies[:2] == [1e7, 1e7] and fake.frequencies[4] == 1e5
    g0 = 5e-6 * (1 + point.frequency / 100 / 1e5)
    b = g0 * (1 / fake.c1 + 1 / fake.c2)
    c = (g0 ** 2 - fake.g1 * fake.g2) / (fake.c1 * fake.c2)
    assert point.tau_loop == pytest.approx(2 / (-b + np.sqrt(b * b - 4 * c)), rel=1e-9)


def test_a_second_trip_point_is_an_error_naming_the_corner(monkeypatch):
    from pamet.ngspice import Result

    fake = FakeLoop()
    patched(monkeypatch, fake)
    monkeypatch.setattr(loop.sim, "run", lambda deck, needs=(): Result("trip", 0, {"trip": 0.3, "complement": 1.5,
                                                                                   "trip_second": 1.2}))
    with pytest.raises(LoopError, match="ss_n40C_1v10, master loop: more than one trip point"):
        loop.analyse(fake_bench(), "loop")


def netlist_copy(tmp_path, monkeypatch):
    source = Path("build/netlists") / f"{CELL}.spice"
    (tmp_path / "netlists").mkdir()
    shutil.copy(source, tmp_path / "netlists" / source.name)
    monkeypatch.setenv("PAMET_BUILD", str(tmp_path))
    return source.read_text()


def test_each_loop_gets_a_netlist_file_of_its_own_that_never_changes(tmp_path, monkeypatch):
    netlist_copy(tmp_path, monkeypatch)
    info = measure.cell_info(CELL)
    master = netlists.loop_netlist(CELL, (info["loop"]["true"], info["loop"]["complement"]))
    before = master.read_text()
    slave = netlists.loop_netlist(CELL, (info["slave"]["true"], info["slave"]["complement"]))
    assert master != slave and master.read_text() == before
    assert f"{info['slave']['true']} {info['slave']['complement']}" in slave.read_text()
    assert f"{info['loop']['true']} {info['loop']['complement']}" in before
    assert netlists.loop_netlist(CELL, (info["loop"]["true"], info["loop"]["complement"])) == master


def _analyse(job):
    # pool workers outlive a test, so each job sets its build folder itself
    which, folder = job
    os.environ["PAMET_BUILD"] = folder
    return loop.analyse(measure.Bench.make(CELL, corners.corner("tt_025C_1v80")), which)


@pytest.mark.spice
def test_two_loops_analysed_at_once_give_what_each_gives_alone(tmp_path, monkeypatch):
    # a fresh build folder, so neither analysis is answered from the cache of the other
    netlist_copy(tmp_path, monkeypatch)
    together = sim.pmap(_analyse, [("loop", str(tmp_path)), ("slave", str(tmp_path))], jobs=2)
    for point in together:
        assert point.tau_loop > 0
    (tmp_path / "alone" / "netlists").mkdir(parents=True)
    shutil.copy(tmp_path / "netlists" / f"{CELL}.spice", tmp_path / "alone" / "netlists")
    alone = [_analyse((which, str(tmp_path / "alone"))) for which in ("loop", "slave")]
    monkeypatch.setenv("PAMET_BUILD", str(tmp_path))
    assert [point.trip for point in together] == [point.trip for point in alone]
    assert [point.tau_loop for point in together] == [point.tau_loop for point in alone]
    assert together[0].trip != together[1].trip


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_n40C_1v10"])
def test_conductance_at_a_hundredth_of_the_rate_agrees_with_one_at_one_hertz(corner_name):
    # At ss_n40C_1v10 the loop's rate is about 80 kHz, where G at 1 MHz left no positive eigenvalue. G taken at
    # 1 Hz with the same C is a second look at the iteration's answer.
    bench = measure.Bench.make(CELL, corners.corner(corner_name))
    point = loop.analyse(bench, "loop")
    assert point.frequency == pytest.approx(1 / (2 * np.pi * point.tau_loop), rel=0.01)
    info = bench.info["loop"]
    conductance = loop.admittance(bench, info, point.trip, point.complement, 1.0).real
    capacitance = np.array(point.capacitance)
    assert loop.time_constant(conductance, capacitance) == pytest.approx(point.tau_loop, rel=0.01)
