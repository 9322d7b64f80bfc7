import pytest

from sevmir_meas import ngspice

DECK = """divider
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
r2 b 0 1k
.tran 10n {end}
.control
set num_threads=1
run
write run.raw v(b)
.endc
.end
"""


def test_run_transient_reads_the_plot(tmp_path):
    plot = ngspice.run_transient(tmp_path / "run", DECK.format(end="2u"), 2e-6, "divider")
    assert plot.vector("v(b)").real[-1] == pytest.approx(0.5, rel=1e-6)


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="ends at"):
        ngspice.run_transient(tmp_path / "run", DECK.format(end="1u"), 2e-6, "divider")


def test_failed_run_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="ngspice exited|no transient|run.raw"):
        ngspice.run_transient(tmp_path / "run", "broken\nr1 a\n.end\n", 1e-6, "broken")
