import pytest

from ricbo import spice

DECK = """* RC
V1 a 0 PULSE(0 1 1n 1p 1p 2n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
.endc
.end
"""

LAST = ["let last = v(b)[length(v(b)) - 1]", 'echo "last = $&last"']


def test_a_session_runs_batches_that_follow_the_ones_before(tmp_path):
    with spice.Session(DECK, tmp_path, "rc") as session:
        first = spice.values(session.send(["tran 10p 5n"] + LAST), ["last"])["last"]
        session.send(["alter @v1[pulse] = [ 0 2 1n 1p 1p 2n 10n ]"])
        second = spice.values(session.send(["tran 10p 5n"] + LAST), ["last"])["last"]
    assert second == pytest.approx(2 * first, rel=1e-3)
    assert "@@ batch 4 done" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("line", ["nosuchcommand", "print v(nosuchnode)", "alter @vnone[pulse] = [ 0 1 ]"])
def test_a_batch_with_an_error_fails(tmp_path, line):
    with pytest.raises(spice.SimulationError):
        with spice.Session(DECK, tmp_path, "rc") as session:
            session.send(["tran 10p 5n", line])


def test_ngspice_leaving_within_a_batch_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="exit"):
        with spice.Session(DECK, tmp_path, "rc") as session:
            session.send(["quit"])
