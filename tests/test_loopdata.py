import pytest

from hilowell import loopdata
from hilowell.benchio import BenchError

GRID = "supply 1.2\nreplica 0 0.80 101.5\nreplica 0 0.85 103.0\nreplica 0.05 0.80 99.0\nreplica 0.05 0.85 -1\n"


def test_replica_grid_figures():
    found = loopdata.replica_figures(GRID)
    assert found["grid_points"] == 4 and found["missing_points"] == 1
    assert found["delay_min_ns"] == 99.0 and found["delay_max_ns"] == 103.0


def test_point_line_is_read():
    found = loopdata.replica_figures("supply 1.2\npoint 0.3055 1.6153 99.875\n")
    assert found["point_delay_ns"] == 99.875


def test_point_without_an_edge_fails():
    with pytest.raises(BenchError, match="no replica edge"):
        loopdata.replica_figures("supply 1.2\npoint 0.3 1.6 -1\n")


@pytest.mark.parametrize("text, message", [
    ("replica 0 0.80 101.5\n", "no supply"),
    ("supply 1.2\n", "no replica and no point"),
    ("supply 1.2\nreplica 0 0.80\n", "needs 3 numbers"),
    ("supply 1.2\nreplica 0 0.80 fast\n", "not a number"),
    ("supply 1.2\nreplica 0 0.80 nan\n", "not finite"),
    ("supply 1.2\nreplica 0 0.80 101.5\nreplica 0 0.80 101.6\n", "twice"),
    ("supply 1.2\nreplica 0 0.80 101.5\nreplica 0 0.85 103.0\nreplica 0.05 0.80 99.0\n", "rectangle"),
    ("supply 1.2\nreplica 0 0.80 -3\n", "negative")])
def test_garbled_grid_fails(text, message):
    with pytest.raises(BenchError, match=message):
        loopdata.parse_replica(text)


def test_tables_fail_on_a_missing_run(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        loopdata.tables(tmp_path, tmp_path / "doc")


def test_tables_fail_on_a_run_at_the_wrong_supply(tmp_path):
    where = loopdata.log_path(tmp_path, "replica_grid", "tt", 1.14)
    where.parent.mkdir(parents=True)
    where.write_text("supply 1.2\nreplica 0 0.80 101.5\nreplica 0 0.85 103.0\nreplica 0.05 0.80 99.0\nreplica 0.05 0.85 98\n")
    with pytest.raises(BenchError, match="not 1.14 V"):
        loopdata.tables(tmp_path, tmp_path / "doc")
