# Phase order check tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import phases  # noqa: E402

SUPPLY = 1.2
PERIOD = 1 / 3.6e9
STEP = 2e-12
FIRST_EDGE = 0.5e-9
RELEASE = 2e-9
TEST_HIGH = (20e-9, 23e-9)
STOP = 40e-9
# Phase edges lag the clock by 0.4 period, as a driver chain would
DELAY = 0.4 * PERIOD
# First hot period after each start, the synchroniser's latency
LATENCY = 4


def hot_states(overrides=None, tokens=(0,)):
    """Hot phases for every clock period, ring order from each start, with overrides by period."""
    count = int((STOP - FIRST_EDGE) / PERIOD) + 2
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    states = []
    position = None
    for index, edge in enumerate(edges):
        if TEST_HIGH[0] <= edge < TEST_HIGH[1]:
            # test mode holds phase 3 through its NAND
            states.append((3,))
            position = None
            continue
        restart = RELEASE if edge < TEST_HIGH[0] else TEST_HIGH[1]
        if edge < restart + LATENCY * PERIOD:
            states.append(())
            continue
        position = 0 if position is None else position + 1
        states.append(tuple(sorted((position + token) % phases.PHASES for token in tokens)))
    for index, state in (overrides or {}).items():
        states[index] = state
    return edges, states


def table(states_by_period, edges):
    """Waveforms as the startup bench writes them, with square phase edges."""
    time = np.arange(0, STOP, STEP)
    clock = np.where(((time - FIRST_EDGE) % PERIOD < PERIOD / 2) & (time >= FIRST_EDGE), SUPPLY, 0.0)
    reset_n = np.where(time >= RELEASE, SUPPLY, 0.0)
    test = np.where((time >= TEST_HIGH[0]) & (time < TEST_HIGH[1]), SUPPLY, 0.0)
    period_index = np.floor((time - FIRST_EDGE - DELAY) / PERIOD).astype(int)
    # supply ramp over the first nanosecond, with TEST a little off ground
    supply = SUPPLY * np.clip(time / 1e-9, 0.0, 1.0)
    test = test + 1e-3 * np.sin(2 * np.pi * time / 0.3e-9)
    data = {"time": time, "v(clk)": clock, "v(reset_n)": reset_n, "v(test)": test, "v(vdd)": supply}
    for phase in range(phases.PHASES):
        hot = np.array([phase in states_by_period[index] if 0 <= index < len(states_by_period) else False
                        for index in period_index])
        data[f"phase{phase}"] = np.where(hot, SUPPLY, 0.0)
    return data


def counted_index(after):
    """Index of a period well inside the counting window after the given start."""
    return int((after + (phases.SETTLE_PERIODS + 5) * PERIOD - FIRST_EDGE) / PERIOD)


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


# Known answers

def test_clean_ring_has_no_errors():
    print("clean one-hot ring after reset and after test mode")
    edges, states = hot_states()
    errors, report = phases.phase_errors(table(states, edges))
    assert errors == 0
    assert len(report) == 2
    assert all(counted > 30 for _, counted, _ in report)


def test_dropped_phase_counts_once():
    print("one period with no hot phase")
    edges, states = hot_states()
    index = counted_index(RELEASE)
    errors, _ = phases.phase_errors(table(hot_states({index: ()})[1], edges))
    assert errors == 1


def test_doubled_phase_counts_once():
    print("one period with two hot phases")
    edges, states = hot_states()
    index = counted_index(TEST_HIGH[1])
    doubled = (states[index][0], (states[index][0] + 1) % phases.PHASES)
    errors, _ = phases.phase_errors(table(hot_states({index: doubled})[1], edges))
    assert errors == 1


def test_skipped_phase_counts_once():
    print("the hot phase jumps one stage ahead and runs on from there")
    edges, states = hot_states()
    index = counted_index(RELEASE)
    ahead = {later: ((states[later][0] + 1) % phases.PHASES,) for later in range(index, len(states))
             if edges[later] < TEST_HIGH[0]}
    errors, _ = phases.phase_errors(table(hot_states(ahead)[1], edges))
    assert errors == 1


def test_three_faults_count_three():
    print("three separate faults, two after reset and one after test mode")
    edges, states = hot_states()
    first, second = counted_index(RELEASE), counted_index(RELEASE) + 12
    third = counted_index(TEST_HIGH[1])
    overrides = {first: (), second: (1, 5), third: ()}
    errors, _ = phases.phase_errors(table(hot_states(overrides)[1], edges))
    assert errors == 3


def test_two_tokens_fail_every_period():
    print("a ring holding two ones")
    edges, states = hot_states(tokens=(0, 4))
    errors, report = phases.phase_errors(table(states, edges))
    assert errors == sum(counted for _, counted, _ in report)


def test_stuck_phase_fails_every_period():
    print("one hot phase that never moves")
    edges, states = hot_states()
    stuck = {index: (2,) for index in range(len(states)) if states[index] and len(states[index]) == 1
             and not TEST_HIGH[0] <= edges[index] < TEST_HIGH[1]}
    errors, report = phases.phase_errors(table(hot_states(stuck)[1], edges))
    assert errors == sum(counted for _, counted, _ in report)


def test_settle_periods_are_not_counted():
    print("a fault inside the settling time, then one just after it")
    edges, states = hot_states()
    inside = int((RELEASE + (phases.SETTLE_PERIODS - 2) * PERIOD - FIRST_EDGE) / PERIOD)
    errors, _ = phases.phase_errors(table(hot_states({inside: (1, 2)})[1], edges))
    assert errors == 0
    after = int((RELEASE + (phases.SETTLE_PERIODS + 1) * PERIOD - FIRST_EDGE) / PERIOD)
    errors, _ = phases.phase_errors(table(hot_states({after: (1, 2)})[1], edges))
    assert errors == 1


def test_late_phases_sampled_in_their_own_period():
    print("phase edges lagging the clock by 0.9 period")
    global DELAY
    saved = DELAY
    DELAY = 0.9 * PERIOD
    try:
        edges, states = hot_states()
        errors, _ = phases.phase_errors(table(states, edges))
        assert errors == 0
        index = counted_index(RELEASE)
        errors, _ = phases.phase_errors(table(hot_states({index: ()})[1], edges))
        assert errors == 1
    finally:
        DELAY = saved


# Files

def test_reads_written_table(tmp_path):
    print("a table in the bench's file format")
    edges, states = hot_states({counted_index(RELEASE): ()})
    path = write_table(tmp_path / "startup_phases.txt", table(states, edges))
    errors, _ = phases.phase_errors(phases.read_table(path))
    assert errors == 1


def test_missing_file_fails(tmp_path):
    print("no file")
    with pytest.raises(phases.PhaseError, match="no such file"):
        phases.read_table(tmp_path / "startup_phases.txt")


def test_missing_column_fails(tmp_path):
    print("a table without phase 7")
    edges, states = hot_states()
    data = table(states, edges)
    del data["phase7"]
    with pytest.raises(phases.PhaseError, match="phase7"):
        phases.read_table(write_table(tmp_path / "startup_phases.txt", data))


def test_garbled_row_fails(tmp_path):
    print("a row cut short and a word that is no number")
    edges, states = hot_states()
    path = write_table(tmp_path / "startup_phases.txt", table(states, edges))
    lines = path.read_text().split("\n")
    short = lines[:100] + [" ".join(lines[100].split()[:5])] + lines[101:]
    path.write_text("\n".join(short))
    with pytest.raises(phases.PhaseError, match="values, header has"):
        phases.read_table(path)
    words = lines[200].split()
    words[3] = "nan(ind)"
    path.write_text("\n".join(lines[:200] + [" ".join(words)] + lines[201:]))
    with pytest.raises(phases.PhaseError, match="not a number|not finite"):
        phases.read_table(path)


def test_stopped_clock_fails():
    print("a clock that never toggles")
    edges, states = hot_states()
    data = table(states, edges)
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(phases.PhaseError, match="clock"):
        phases.phase_errors(data)


def test_post_script_fails_without_input(tmp_path):
    print("post script on an empty run folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "phase_errors" not in done.stdout


def selects_in_test_mode(plate_sel3_at_end=0.0):
    """Controller outputs as the startup bench's test sequence should leave them, 0 to 30 ns."""
    time = np.linspace(0, 30e-9, 301)
    index2 = (time > 17e-9) & (time < 22e-9)
    index3 = (time >= 22e-9) & (time < 23.5e-9)
    in_test = (time > 10.5e-9) & (time < 23.5e-9)
    high = 1.2
    return {
        "time": time,
        "v(test)": np.where(in_test, high, 0.0),
        "v(strobe)": np.zeros_like(time),
        "v(xdut.run)": np.where(in_test, 0.0, high),
        "v(xdut.hold_n2)": np.where(index2, 0.0, high),
        "v(xdut.hold_n3)": np.where(index3, 0.0, high),
        "v(xdut.plate_sel2)": np.where(index2, high, 0.0),
        "v(xdut.plate_sel3)": np.where(index3, high, np.where(time > 24e-9, plate_sel3_at_end, 0.0)),
        "v(xdut.port_sel0)": np.where(in_test, high, 0.0),
    }


def test_post_script_prints_figure(tmp_path):
    print("post script on a table with one fault")
    edges, states = hot_states({counted_index(TEST_HIGH[1]): ()})
    write_table(tmp_path / "startup_phases.txt", table(states, edges))
    write_table(tmp_path / "startup_selects.txt", selects_in_test_mode(plate_sel3_at_end=1.2))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "phase_errors = 1" in done.stdout
    assert "test_mode_errors = 1" in done.stdout
    printed = float(done.stdout.split("clock_to_phase_ps = ")[1].split()[0])
    assert printed == pytest.approx(DELAY * 1e12, abs=STEP * 1e12)


def test_clock_to_phase_known_delay():
    print("phase delay behind the clock, two delays")
    global DELAY
    saved = DELAY
    try:
        for share in (0.2, 0.7):
            DELAY = share * PERIOD
            edges, states = hot_states()
            delay = phases.clock_to_phase(table(states, edges))
            assert delay == pytest.approx(share * PERIOD, abs=STEP)
    finally:
        DELAY = saved


# Ring recovery bench

RING_STOP = 24e-9
RING_MARK = 0.1e-9
# a clock stop of the fourth case, from the end of one burst to the start of the next
HALT = (8e-9, 12e-9)


def ring_table(states_by_period, halt=None, mark_rise=RING_MARK):
    """Waveforms as the ring bench writes them, with square phase edges and a steady supply."""
    time = np.arange(0, RING_STOP, STEP)
    running = time >= FIRST_EDGE
    if halt:
        running &= (time < halt[0]) | (time >= halt[1])
    # the clock restarts on its own grid after a stop
    origin = np.where(halt is not None and time >= (halt[1] if halt else 0), halt[1] if halt else 0, FIRST_EDGE)
    clock = np.where(((time - origin) % PERIOD < PERIOD / 2) & running, SUPPLY, 0.0)
    mark = np.where(time >= mark_rise, SUPPLY, 0.0)
    if halt:
        mark = np.where((time >= halt[0]) & (time < halt[1]), 0.0, mark)
    period_index = np.floor((time - origin - DELAY) / PERIOD).astype(int)
    if halt:
        # number the periods after the restart on from the last one before the stop
        before = int((halt[0] - FIRST_EDGE) / PERIOD)
        period_index = np.where(time >= halt[1], before + period_index, period_index)
        period_index = np.where((time >= halt[0]) & (time < halt[1]), -1, period_index)
    data = {"time": time, "v(clk)": clock, "v(mark)": mark, "v(vdd)": np.full_like(time, SUPPLY)}
    for phase in range(phases.PHASES):
        hot = np.array([0 <= index < len(states_by_period) and phase in states_by_period[index]
                        for index in period_index])
        data[f"phase{phase}"] = np.where(hot, SUPPLY, 0.0)
    return data


def ring_states(first_good, bad=(), tokens=(0,)):
    """Hot phases by period: bad states up to first_good, then a clean ring."""
    count = int(RING_STOP / PERIOD) + 2
    states = []
    for index in range(count):
        if index < first_good:
            states.append(tuple(bad))
        else:
            states.append(tuple(sorted((index - first_good + token) % phases.PHASES for token in tokens)))
    return states


def test_ring_recovered_within_budget_has_no_errors():
    print("an empty ring that holds one hot stage from period 10")
    errors, report = phases.ring_errors(ring_table(ring_states(10)))
    assert errors == 0
    assert len(report) == 1 and report[0][1] > 50


def test_ring_recovered_late_counts_each_period():
    print("an empty ring that recovers only at period 20, four periods late")
    errors, _ = phases.ring_errors(ring_table(ring_states(20)))
    assert errors == 4


def test_ring_two_ones_never_recovered():
    print("two ones that stay in the ring")
    errors, report = phases.ring_errors(ring_table(ring_states(0, tokens=(0, 4))))
    assert errors == report[0][1]


def test_ring_recovery_budget_is_a_parameter():
    print("recovery at period 20 against budgets of 16 and 24 periods")
    data = ring_table(ring_states(20, bad=(1, 5)))
    assert phases.ring_errors(data, recovery=24)[0] == 0
    assert phases.ring_errors(data, recovery=16)[0] == 4


def test_ring_clock_stop_opens_a_second_span():
    print("a clock stop, a ring that is empty for five periods after it, then one hot stage")
    states = ring_states(0)
    restart = int((HALT[0] - FIRST_EDGE) / PERIOD)
    empty = {restart + index: () for index in range(5)}
    shifted = [empty.get(index, state) for index, state in enumerate(states)]
    # the ring resumes from phase 0 after the empty periods
    for index in range(restart + 5, len(shifted)):
        shifted[index] = ((index - restart - 5) % phases.PHASES,)
    errors, report = phases.ring_errors(ring_table(shifted, halt=HALT))
    assert len(report) == 2
    assert errors == 0
    errors, _ = phases.ring_errors(ring_table(shifted, halt=HALT), recovery=2)
    assert errors == 3


def test_ring_mark_never_rising_fails():
    print("a mark that stays low")
    data = ring_table(ring_states(0))
    data["v(mark)"] = np.zeros_like(data["time"])
    with pytest.raises(phases.PhaseError, match="mark"):
        phases.ring_errors(data)


def test_ring_missing_phase_column_fails(tmp_path):
    print("a ring table without phase 3")
    data = ring_table(ring_states(0))
    del data["phase3"]
    with pytest.raises(phases.PhaseError, match="phase3"):
        phases.read_ring_table(write_table(tmp_path / "ring_phases.txt", data))


def test_ring_post_script_fails_without_input(tmp_path):
    print("ring post script on an empty run folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_post.py")],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "phase_errors" not in done.stdout


def test_ring_post_script_prints_figure(tmp_path):
    print("ring post script on a ring that recovers six periods late")
    write_table(tmp_path / "ring_phases.txt", ring_table(ring_states(22)))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_post.py")],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "phase_errors = 6" in done.stdout


def test_ring_garbled_row_fails(tmp_path):
    print("a ring table with a word that is no number")
    path = write_table(tmp_path / "ring_phases.txt", ring_table(ring_states(0)))
    lines = path.read_text().split("\n")
    words = lines[50].split()
    words[2] = "garbage"
    path.write_text("\n".join(lines[:50] + [" ".join(words)] + lines[51:]))
    with pytest.raises(phases.PhaseError, match="not a number"):
        phases.read_ring_table(path)


def select_table(run_volts, select_volts):
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "v(xdut.run)": np.full(3, run_volts), "v(xdut.plate_sel3)": np.full(3, select_volts)}


def test_level_errors_counts_each_wrong_level():
    checks = [(1e-9, "v(xdut.run)", 0), (1e-9, "v(xdut.plate_sel3)", 1)]
    assert phases.level_errors(select_table(0.0, 1.2), checks, 1.2) == []
    assert len(phases.level_errors(select_table(1.2, 1.2), checks, 1.2)) == 1
    assert len(phases.level_errors(select_table(0.0, 0.6), checks, 1.2)) == 1
    assert len(phases.level_errors(select_table(1.2, 0.0), checks, 1.2)) == 2


def test_level_errors_refuses_missing_columns_and_times():
    with pytest.raises(phases.PhaseError, match="no column"):
        phases.level_errors(select_table(0.0, 1.2), [(1e-9, "v(xdut.hold_n3)", 1)], 1.2)
    with pytest.raises(phases.PhaseError, match="does not reach"):
        phases.level_errors(select_table(0.0, 1.2), [(5e-9, "v(xdut.run)", 0)], 1.2)
