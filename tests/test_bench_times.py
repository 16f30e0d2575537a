# ------------------------------------------------------------------------------------------
# test_bench_times.py  the bench-time listing of CI reads each run's log
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from bench_times import bench_sums, bench_times  # noqa: E402


def test_times_are_read_and_a_log_without_one_is_listed(tmp_path):
    done = tmp_path / "spec" / "settle" / "tt"
    done.mkdir(parents=True)
    (done / "run.log").write_text("Note: ...\nTotal analysis time (seconds) = 51.9\n")
    crashed = tmp_path / "spec" / "mod_dc" / "tt"
    crashed.mkdir(parents=True)
    (crashed / "run.log").write_text("Error: the simulation stopped\n")
    found = dict(bench_times(tmp_path))
    assert found["spec/settle/tt"] == 51.9
    assert found["spec/mod_dc/tt"] is None


def test_each_bench_sums_its_corners_and_skips_a_log_without_time():
    found = [("spec/mod_dc/tt", 600.0), ("spec/mod_dc/ss_cold", 1200.0), ("spec/settle/tt", 30.0),
             ("spec/settle/ff_hot", None)]
    assert bench_sums(found) == {"spec/mod_dc": 1800.0, "spec/settle": 30.0}
