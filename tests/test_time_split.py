"""The mixer run's counts by phase and by event (measure/time_split.py)."""

import numpy
import pytest

from measure import mixer_post, ngspice, time_split

# a small deck with the mixer bench's control script: a stop at done, a source placed from it, a stop at the end
DECK = """placed from done
.param vdd=1.2
.subckt stage clk en
rstrobe clk strobe 1k
cstrobe strobe 0 10f
rdecision en decision 1k
cdecision decision 0 10f
.ends
vclk clk 0 pulse(0 {vdd} 31.25n 2n 2n 91.75n 187.5n)
vlo lo 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
ven en 0 pwl(0 0 0.3u 0 0.302u {vdd})
vdone done_source 0 pwl(0 0 1.1u 0 1.102u {vdd})
rdone done_source done 1k
cdone done 0 50f
vpd pd 0 pulse(0 {vdd} 1 2n 2n 0.298u 1)
xdut clk en stage
.tran 5n 10u 0 5n
.control
set num_threads=1
save v(done) v(pd)
let done_level = 0.6
let t_done_latest = 5u
stop when v(done) > $&done_level
stop when time > $&t_done_latest
run
delete all
let t_done = time[length(time) - 1]
let done_seen = 0
if v(done)[length(time) - 1] > done_level
  let done_seen = 1
end
let t_trimmed = t_done + 0.1u
let t_pd = t_done + 0.2u
let t_wake = t_pd + 0.3u
let t_carrier = t_wake + 0.2u
let t_window = t_carrier + 0.1u
let t_stop = t_window + 0.3u
if done_seen
  alter @vpd[pulse] = [ 0 1.2 $&t_pd 2n 2n 0.298u 1 ]
  stop when time > $&t_stop
  resume
end
echo "done_seen = $&done_seen" > timeline.txt
echo "t_done = $&t_done" >> timeline.txt
echo "t_trimmed = $&t_trimmed" >> timeline.txt
echo "t_pd = $&t_pd" >> timeline.txt
echo "t_wake = $&t_wake" >> timeline.txt
echo "t_carrier = $&t_carrier" >> timeline.txt
echo "t_window = $&t_window" >> timeline.txt
echo "t_stop = $&t_stop" >> timeline.txt
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata mixer.dat pd
.endc
.end
"""


def counts_block(at, accepted, rejected, iterations, seconds):
    return (f"COUNTS_AT {at}\nTotal iterations = 1\nTransient iterations = {iterations}\n"
            f"Accepted timepoints = {accepted}\nRejected timepoints = {rejected}\n"
            f"Transient analysis time = {seconds}\nTransient load time = {seconds * 0.9}\n")


def test_the_counted_deck_keeps_the_placement_from_done(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    text = time_split.counted_deck(deck)
    assert text.count(".control") == 1 and "\nrun\n" in text
    assert "alter @vpd[pulse] = [ 0 1.2 $&t_pd 2n 2n 0.298u 1 ]" in text
    assert text.count('" > counts_timeline.txt') == 1 and text.count('" >> counts_timeline.txt') == 7
    assert "timeline.txt\n" not in text.replace("counts_timeline.txt", "")
    assert "wrdata mixer.dat" not in text and "wrdata edges.dat" in text
    # each of the deck's runs is counted, and its own stops are tested after every timed stop
    assert text.count("rusage all") == 3 and text.count("stop when time > $&counts_at") == 4
    assert "if v(done)[length(time) - 1] > done_level" in text
    assert "if time[length(time) - 1] > t_stop" in text
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    assert saved.startswith("save v(done) v(pd) v(en)") and "v(xdut.strobe)" in saved


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".control", "").replace(".endc", ""),
    lambda text: text.replace("\nrun\n", "\n").replace("  resume\n", ""),
    lambda text: text.replace("stop when v(done) > $&done_level", "stop after 100"),
])
def test_a_deck_the_counts_cannot_follow_is_an_error(tmp_path, change):
    deck = tmp_path / "run.sp"
    deck.write_text(change(DECK))
    with pytest.raises(ngspice.SimulationError):
        time_split.counted_deck(deck)


def test_the_counted_copy_follows_the_plain_run(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    ngspice.run(tmp_path / "run.sp", ngspice.environment(tmp_path), outputs=("timeline.txt",))
    plain = mixer_post.read_timeline(tmp_path / "timeline.txt")
    (tmp_path / "counts.sp").write_text(time_split.counted_deck(tmp_path / "run.sp", stop_us=0.25))
    log = ngspice.run(tmp_path / "counts.sp", ngspice.environment(tmp_path),
                      outputs=("edges.dat", time_split.TIMELINE))
    counted = mixer_post.read_timeline(tmp_path / time_split.TIMELINE)
    assert plain["done_seen"] == counted["done_seen"] == 1
    assert plain["t_done"] == pytest.approx(1.101e-6, abs=10e-9)
    for name in mixer_post.INSTANTS:
        assert counted[name] == pytest.approx(plain[name], abs=10e-9)

    # a stop every quarter us up to done, and on to the end
    rows = time_split.read_counts(log)
    stops = [at for at, _ in rows[:-1]]
    assert stops[:4] == pytest.approx([0.25e-6, 0.5e-6, 0.75e-6, 1e-6], abs=6e-9)
    assert stops[4] == pytest.approx(counted["t_done"], abs=1e-9)
    assert stops[-1] == pytest.approx(counted["t_stop"], abs=6e-9)
    assert rows[-1][0] == numpy.inf and rows[-1][1] == rows[-2][1]
    moments, waves = time_split.read_edges(tmp_path / "edges.dat")
    assert moments[-1] == pytest.approx(counted["t_stop"], abs=6e-9)


def test_counts_are_read_at_every_stop_and_must_reach_the_end():
    log = counts_block("2.50012E-07", 10, 1, 30, 0.1) + counts_block("end", 25, 3, 80, 0.3)
    rows = time_split.read_counts(log)
    assert rows[0][0] == pytest.approx(2.50012e-7, abs=1e-15) and rows[0][1]["accepted"] == 10
    assert rows[1][0] == numpy.inf and rows[1][1]["iterations"] == 80
    with pytest.raises(ngspice.SimulationError):
        time_split.read_counts(counts_block("2.5E-07", 10, 1, 30, 0.1))
    with pytest.raises(ngspice.SimulationError):
        time_split.read_counts(counts_block("end", 10, 1, 30, 0.1).replace("Rejected timepoints", "Rejected"))
    with pytest.raises(ngspice.SimulationError):
        time_split.read_counts(counts_block("soon", 10, 1, 30, 0.1) + counts_block("end", 25, 3, 80, 0.3))


def test_the_counts_between_stops_go_to_the_phase_that_holds_them():
    marks = [("before en", 0.0, 1e-6), ("wait", 1e-6, 2e-6), ("after done", 2e-6, 3e-6)]
    rows = [(0.5e-6, dict(accepted=5, rejected=0, iterations=10, seconds=1, load_seconds=1)),
            (1.5e-6, dict(accepted=9, rejected=1, iterations=20, seconds=2, load_seconds=2)),
            (numpy.inf, dict(accepted=20, rejected=1, iterations=45, seconds=4, load_seconds=3))]
    table = time_split.split_by_phase(rows, marks)
    assert table["before en"]["accepted"] == 5
    assert table["wait"]["accepted"] == 4 and table["wait"]["rejected"] == 1
    assert table["after done"]["accepted"] == 11 and table["after done"]["iterations"] == 25


def synthetic_waves(done_at=15e-6, stop=40e-6):
    time = numpy.arange(0, stop, 1e-9)
    vdd = 1.2
    clock = numpy.where((time % 187.5e-9) < 93.75e-9, vdd, 0.0)
    strobe = numpy.zeros_like(time)
    # two bursts of 9 strobes, the high phases of the clock
    for first in (8e-6, 11e-6):
        inside = (time >= first) & (time < first + 9 * 187.5e-9)
        strobe[inside] = clock[inside]
    waves = {"en": numpy.where(time > 1e-6, vdd, 0.0), "clk": clock, "lo": numpy.zeros_like(time),
             "strobe": strobe, "decision": numpy.zeros_like(time),
             "done": numpy.where(time > done_at, vdd, 0.0) if done_at else numpy.zeros_like(time)}
    return time, waves, vdd


TIMELINE = {"done_seen": 1, "t_done": 15.002e-6, "t_trimmed": 17.002e-6, "t_pd": 20.002e-6, "t_wake": 25.002e-6,
            "t_carrier": 36.002e-6, "t_window": 40.002e-6, "t_stop": 50.002e-6}


def test_phases_follow_en_the_strobe_bursts_done_and_the_timeline():
    time, waves, vdd = synthetic_waves(stop=50.003e-6)
    marks, info = time_split.phases(time, waves, vdd, TIMELINE)
    names = [name for name, _, _ in marks]
    assert names == ["before en", "wait", "bit 5", "bit 4", "after done", "power-down", "wake-up", "carrier"]
    assert info["strobes"] == 18 and info["done_seen"]
    assert marks[1][2] == pytest.approx(1e-6 + 32 * 187.5e-9, abs=2e-9)
    assert marks[4][1] < 15e-6 and marks[4][2] == TIMELINE["t_pd"]
    assert marks[5][1:] == (TIMELINE["t_pd"], TIMELINE["t_wake"])
    assert marks[6][1:] == (TIMELINE["t_wake"], TIMELINE["t_carrier"])
    assert marks[7][1] == TIMELINE["t_carrier"] and marks[7][2] == time[-1]
    # every instant of the run lies in exactly one phase
    assert all(marks[index][2] == marks[index + 1][1] for index in range(len(marks) - 1))


def test_a_run_without_done_ends_in_its_search():
    time, waves, vdd = synthetic_waves(done_at=None, stop=54.003e-6)
    marks, info = time_split.phases(time, waves, vdd, dict(TIMELINE, done_seen=0, t_done=54e-6))
    assert [name for name, _, _ in marks][-1] == "without done" and not info["done_seen"]
    assert marks[-1][2] == time[-1]


def test_phases_that_disagree_with_the_run_are_an_error():
    time, waves, vdd = synthetic_waves(done_at=None, stop=50.003e-6)
    with pytest.raises(ngspice.SimulationError, match="done never rose"):
        time_split.phases(time, waves, vdd, TIMELINE)
    time, waves, vdd = synthetic_waves(stop=30e-6)
    with pytest.raises(ngspice.SimulationError, match="in order"):
        time_split.phases(time, waves, vdd, TIMELINE)
