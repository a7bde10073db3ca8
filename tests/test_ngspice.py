"""ngspice session: the tries of a transient that stops with 'timestep too small'."""

import re

import numpy as np
import pytest

from lean_clock.ngspice import STEP_NUDGE, Session, SimulationError

STOP = 10e-9
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")


class FakeSession(Session):
    """A session whose transients fail at the given times, one a try, and whose vectors end at the last."""

    def __init__(self, failures):
        self.where, self.log, self.method, self.fallback = "fake", "fake.log", "trap", "gear"
        self.failures, self.tries, self.option, self.reached = list(failures), [], None, 0.0

    def command(self, text):
        if text.startswith("option method="):
            self.option = text.split("=")[1]
        match = TRAN.match(text)
        if not match:
            return
        self.tries.append((self.option, float(match.group(3))))
        self.reached = float(match.group(2))
        if self.failures:
            at = self.failures.pop(0)
            if at is not None:
                self.reached = at
                raise SimulationError(f"fake: '{text}' failed: doAnalyses: TRAN:  Timestep too small; time = {at:.4g}, "
                                      f"timestep = 2.5e-24: trouble with node \"vd#branch\"")

    def vector(self, name):
        return np.linspace(0, self.reached, 11)


def test_a_clean_run_takes_one_try():
    session = FakeSession([None])
    found = session.tran(STOP, 2e-12, [])
    print(f"tries {session.tries}")
    assert session.tries == [("trap", 2e-12)] and found["time"][-1] > STOP


def test_a_failure_mid_run_tries_gear_and_then_a_shorter_step():
    session = FakeSession([6.441e-9, 6.441e-9, None])
    found = session.tran(STOP, 2e-12, [])
    print(f"tries {session.tries}")
    assert session.tries == [("trap", 2e-12), ("gear", 2e-12), ("trap", pytest.approx(2e-12 * (1 - STEP_NUDGE)))]
    assert found["time"][-1] > STOP and session.option == "trap"


def test_a_failure_after_the_stop_keeps_the_points():
    session = FakeSession([STOP + 5e-12])
    found = session.tran(STOP, 2e-12, [])
    assert session.tries == [("trap", 2e-12)] and found["time"][-1] == pytest.approx(STOP + 5e-12)


def test_three_failures_fail_the_run():
    session = FakeSession([6.441e-9] * 3)
    print("checking that a run failing in every try raises")
    with pytest.raises(SimulationError, match="Timestep too small"):
        session.tran(STOP, 2e-12, [])
    assert len(session.tries) == 3 and session.option == "trap"


def test_a_gear_run_falls_back_to_trap():
    session = FakeSession([6.441e-9, None])
    session.tran(STOP, 1e-6, [], method="gear")
    assert session.tries == [("gear", 1e-6), ("trap", 1e-6)]


def test_another_error_is_not_tried_again():
    session = FakeSession([])

    def singular(text):
        if text.startswith("tran"):
            session.tries.append(text)
            raise SimulationError("fake: 'tran' failed: singular matrix")

    session.command = singular
    print("checking that a singular matrix fails at once")
    with pytest.raises(SimulationError, match="singular"):
        session.tran(STOP, 2e-12, [])
    assert len(session.tries) == 1


# PWL sources: long lists and times after a long hold

DECK = """* pwl source
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.end
"""


def pwl_run(points, stop, step, folder):
    """Volts at node a of a run of the source given these points, in a process of its own."""
    from lean_clock.template import kit_root

    session = Session(kit_root(), folder / "ngspice.log", "pwl test")
    session.load(DECK)
    session.alter_pwl("v1", points)
    session.command("save time v(a)")
    return session.tran(stop, step, ["v(a)"])


def test_a_long_pwl_list_is_built_in_a_vector(tmp_path):
    from lean_clock.bench import pool_map

    times = np.linspace(0, STOP, 201)
    points = list(zip(times, np.sin(times / 1e-9)))
    found = pool_map(pwl_run, [(points, STOP, 10e-12, tmp_path)])[0]
    error = np.max(np.abs(found["v(a)"] - np.interp(found["time"], *np.array(points).T)))
    print(f"201 points: largest error {error:.3g} V")
    assert error < 1e-6


def test_a_ramp_after_a_long_hold_keeps_its_place(tmp_path):
    from lean_clock.bench import pool_map

    # a 31 ps ramp 0.5 ms into a run, which seven digits would place only to within 0.1 ns
    start = 0.5e-3 + 12.345e-12
    points = [(0.0, 0.0), (start, 0.0), (start + 31e-12, 1.0)]
    found = pool_map(pwl_run, [(points, start + 100e-12, 1e-6, tmp_path)])[0]
    middle = np.interp(0.5, found["v(a)"], found["time"])
    print(f"50% point at {(middle - 0.5e-3) * 1e12:.3f} ps after 0.5 ms, expected {(start + 15.5e-12 - 0.5e-3) * 1e12:.3f}")
    assert abs(middle - (start + 15.5e-12)) < 0.5e-12


def test_a_command_over_the_limit_fails():
    session = Session.__new__(Session)
    session.where = "limit test"
    with pytest.raises(SimulationError, match="1001 characters"):
        session.command("x" * 1001)
