"""The mixer run's counts by phase and by event (measure/time_split.py)."""

import numpy
import pytest

from measure import ngspice, time_split

DECK = """title
.param t_stop=1u
.tran 5n {t_stop} 0 5n
.control
save v(ifp)
run
wrdata mixer.dat v(ifp)
.endc
.end
"""


def counts_block(at, accepted, rejected, iterations, seconds):
    return (f"COUNTS_AT {at}\nTotal iterations = 1\nTransient iterations = {iterations}\n"
            f"Accepted timepoints = {accepted}\nRejected timepoints = {rejected}\n"
            f"Transient analysis time = {seconds}\nTransient load time = {seconds * 0.9}\n")


def test_the_counted_deck_stops_and_resumes_every_quarter_us(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    text = time_split.counted_deck(deck)
    assert text.count("stop when time > ") == 3
    assert text.count("\nrun\n") == 1 and text.count("resume") == 3
    assert text.count("rusage all") == 4 and "wrdata edges.dat" in text
    assert "wrdata mixer.dat" not in text and text.count(".control") == 1


def test_a_deck_without_its_stop_time_or_control_block_is_an_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace(".param t_stop=1u", ""))
    with pytest.raises(ngspice.SimulationError):
        time_split.counted_deck(deck)
    deck.write_text(DECK.replace(".control", "").replace(".endc", ""))
    with pytest.raises(ngspice.SimulationError):
        time_split.counted_deck(deck)


def test_counts_are_read_at_every_stop_and_must_reach_the_end():
    log = counts_block("0.25u", 10, 1, 30, 0.1) + counts_block("end", 25, 3, 80, 0.3)
    rows = time_split.read_counts(log)
    assert rows[0][0] == pytest.approx(0.25e-6) and rows[0][1]["accepted"] == 10
    assert rows[1][0] == numpy.inf and rows[1][1]["iterations"] == 80
    with pytest.raises(ngspice.SimulationError):
        time_split.read_counts(counts_block("0.25u", 10, 1, 30, 0.1))
    with pytest.raises(ngspice.SimulationError):
        time_split.read_counts(counts_block("end", 10, 1, 30, 0.1).replace("Rejected timepoints", "Rejected"))


def test_the_counts_between_stops_go_to_the_phase_that_holds_them():
    marks = [("before en", 0.0, 1e-6), ("wait", 1e-6, 2e-6), ("after done", 2e-6, 3e-6)]
    rows = [(0.5e-6, dict(accepted=5, rejected=0, iterations=10, seconds=1, load_seconds=1)),
            (1.5e-6, dict(accepted=9, rejected=1, iterations=20, seconds=2, load_seconds=2)),
            (numpy.inf, dict(accepted=20, rejected=1, iterations=45, seconds=4, load_seconds=3))]
    table = time_split.split_by_phase(rows, marks)
    assert table["before en"]["accepted"] == 5
    assert table["wait"]["accepted"] == 4 and table["wait"]["rejected"] == 1
    assert table["after done"]["accepted"] == 11 and table["after done"]["iterations"] == 25


def test_phases_follow_en_the_strobe_bursts_and_done():
    time = numpy.arange(0, 20e-6, 1e-9)
    vdd = 1.2
    en = numpy.where(time > 1e-6, vdd, 0.0)
    done = numpy.where(time > 15e-6, vdd, 0.0)
    clock = numpy.where((time % 187.5e-9) < 93.75e-9, vdd, 0.0)
    strobe = numpy.zeros_like(time)
    # two bursts of 9 strobes, the high phases of the clock
    for first in (8e-6, 11e-6):
        inside = (time >= first) & (time < first + 9 * 187.5e-9)
        strobe[inside] = clock[inside]
    waves = {"en": en, "done": done, "clk": clock, "lo": numpy.zeros_like(time), "strobe": strobe,
             "decision": numpy.zeros_like(time)}
    marks, info = time_split.phases(time, waves, vdd)
    names = [name for name, _, _ in marks]
    assert names == ["before en", "wait", "bit 5", "bit 4", "after done"]
    assert info["strobes"] == 18
    assert marks[1][2] == pytest.approx(1e-6 + 32 * 187.5e-9, abs=2e-9)
    assert marks[-1][1] < 15e-6 and marks[-1][2] == time[-1]
