# ------------------------------------------------------------------------------------------
# test_clkgen_timing_post.py  clock edge measurement on synthetic waveforms
# ------------------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "clkgen_timing_post.py"
spec = importlib.util.spec_from_file_location("clkgen_timing_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 195.3125       # ns
VDD = 1.8
RAMP = 0.2              # ns, 0 to 100%, so 10% and 90% sit 0.08 ns from the half-supply point
FIRST = 250.0           # ns, p1 of cycle 0; cycles 1-5 are measured
CYCLES = 7


def cycle_edges(pl=34.5, pq=45.0, gap12=2.5, gap21=2.0, **moves):
    """Half-supply edge times of one cycle in ns from p1's rise; moves shift single edges."""
    edge = {
        "p1e_up": -0.6, "p1_up": 0.0, "pd_up": 0.3, "pd_down": 60.0,
        "pl_up": pl, "pq_up": pq,
        "p1e_down": 93.0, "pl_down": 94.35, "p1_down": 94.3, "pq_down": 94.7,
    }
    edge["p2e_up"] = edge["p1_down"] + gap12
    edge["p2_up"] = edge["p2e_up"] + 0.4
    edge["p2_down"] = PERIOD + edge["p1e_up"] - gap21
    edge["p2e_down"] = edge["p2_down"] - 1.2
    edge.update(moves)
    return edge


def waveform(grid, pulses):
    """Trapezoids of RAMP edges between 0 and VDD, one for each (up, down) pair."""
    points = [(0.0, 0.0)]
    for up, down in sorted(pulses):
        points += [(up - RAMP / 2, 0.0), (up + RAMP / 2, VDD), (down - RAMP / 2, VDD), (down + RAMP / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(grid, times, values)


def write_run(path, cycles):
    """A wrdata file as the bench writes it, from a list of cycle_edges dicts."""
    pulses = {name: [] for name in post.SIGNALS}
    for index, edge in enumerate(cycles):
        start = FIRST + index * PERIOD
        pulses["clk"].append((start - 2.0, start - 2.0 + PERIOD / 2))
        for name in ["p1", "p1e", "p2", "p2e", "pl", "pq", "pd"]:
            pulses[name].append((start + edge[f"{name}_up"], start + edge[f"{name}_down"]))
    corners = [time for pairs in pulses.values() for pair in pairs for moment in pair
               for time in (moment - RAMP / 2, moment + RAMP / 2)]
    end = FIRST + len(cycles) * PERIOD
    grid = np.union1d(np.arange(0.0, end, 0.1), np.round(corners, 4))
    columns = []
    for name in post.SIGNALS:
        columns += [grid * 1e-9, waveform(grid, pulses[name])]
    header = "".join(f" {'time':<14} {'v(' + name + ')':<14}" for name in post.SIGNALS)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def measure(path):
    return post.figures(*post.read(path))


def test_known_edges_give_known_figures(tmp_path):
    result = measure(write_run(tmp_path / "run.txt", [cycle_edges() for _ in range(CYCLES)]))
    assert result["order_ok"] == 1
    assert result["cycles"] == 5
    assert result["nonoverlap_ns"] == pytest.approx(2.0, abs=0.005)
    assert result["pl_min_ns"] == pytest.approx(34.5, abs=0.005)
    assert result["pq_max_ns"] == pytest.approx(45.0, abs=0.005)
    assert result["pq_after_pl_ns"] == pytest.approx(10.5, abs=0.005)
    assert result["pq_window_ns"] == pytest.approx(48.0, abs=0.005)
    assert result["pq_after_p1_ns"] == pytest.approx(0.4 - 0.16, abs=0.005)
    assert result["pl_after_p1e_ns"] == pytest.approx(1.35 - 0.16, abs=0.005)
    assert result["lead_min_ns"] == pytest.approx(1.2, abs=0.005)
    assert result["lead_max_ns"] == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("gap12, gap21, expected", [(2.5, 1.7, 1.7), (1.6, 2.4, 1.6)])
def test_nonoverlap_is_the_smaller_gap_either_way(tmp_path, gap12, gap21, expected):
    cycles = [cycle_edges(gap12=gap12, gap21=gap21) for _ in range(CYCLES)]
    result = measure(write_run(tmp_path / "run.txt", cycles))
    assert result["nonoverlap_ns"] == pytest.approx(expected, abs=0.005)
    assert result["order_ok"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_earliest_and_latest_edges_over_cycles(tmp_path, order):
    pl = [34.0, 33.0, 34.5, 35.5, 36.0, 37.0, 38.0][::order]
    pq = [44.0, 43.0, 45.5, 46.0, 47.5, 49.0, 50.0][::order]
    cycles = [cycle_edges(pl=pl[index], pq=pq[index]) for index in range(CYCLES)]
    result = measure(write_run(tmp_path / "run.txt", cycles))
    measured_pl, measured_pq = pl[1:6], pq[1:6]
    assert result["pl_min_ns"] == pytest.approx(min(measured_pl), abs=0.005)
    assert result["pl_max_ns"] == pytest.approx(max(measured_pl), abs=0.005)
    assert result["pq_min_ns"] == pytest.approx(min(measured_pq), abs=0.005)
    assert result["pq_max_ns"] == pytest.approx(max(measured_pq), abs=0.005)
    assert result["pq_after_pl_ns"] == pytest.approx(min(q - l for l, q in zip(measured_pl, measured_pq)), abs=0.005)
    assert result["pq_window_ns"] == pytest.approx(93.0 - max(measured_pq), abs=0.005)


@pytest.mark.parametrize("moves", [
    {"pq_down": 94.0},                      # pq falls before p1
    {"pq_down": 94.4},                      # after p1 at half supply, while Cc's switch still conducts
    {"p1e_down": 94.6},                     # p1 falls before p1e
    {"pq_down": 97.0},                      # pq still high when p2e rises
    {"pl_up": 46.0},                        # pl after pq
    {"pl_down": 97.5},                      # pl runs into phase 2
    {"pl_down": 93.05},                     # pl falls with p1e: gates reconnect while Cc's switch conducts
    {"p1e_down": 94.4, "p1_down": 94.5},    # p1e falls after pl has started to fall
    {"p2e_down": 193.0},                    # p2 falls before p2e
    {"pd_up": 3.0},                         # pd late
])
def test_a_bad_order_in_one_cycle_clears_order_ok(tmp_path, moves):
    cycles = [cycle_edges() for _ in range(CYCLES)]
    cycles[3] = cycle_edges(**moves)
    assert measure(write_run(tmp_path / "run.txt", cycles))["order_ok"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.read(tmp_path / "absent.txt")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("damage", ["word", "short_row", "header", "empty", "time"])
def test_garbled_file_fails(tmp_path, damage):
    path = write_run(tmp_path / "run.txt", [cycle_edges() for _ in range(CYCLES)])
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "short_row":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif damage == "header":
        lines[0] = lines[0].replace("v(pl)", "v(tmp)").replace("v(pq)", "v(pl)").replace("v(tmp)", "v(pq)")
    elif damage == "empty":
        lines = lines[:1]
    elif damage == "time":
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        measure(path)


def test_too_short_a_run_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", [cycle_edges() for _ in range(3)])
    with pytest.raises(SystemExit):
        measure(path)
