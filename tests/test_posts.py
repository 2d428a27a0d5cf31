import math

import numpy
import pytest

from conftest import CASES, write_timeline
from measure import mixer_post, noise_post, plots
from measure.spectrum import MeasurementError

DIFFERENTIAL_BAND = 0.3e-3
COMMON_BAND = 5e-3


def run_post(capsys, run=None, data=None, timeline=None):
    data = data or run.data
    timeline = timeline or run.timeline
    code = mixer_post.main(["--data", str(data), "--timeline", str(timeline), "--vdd", "1.2"])
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.strip().split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}, output.err


def settling_time(size, tau, band, width=1e-6):
    """Where a one-period average of size * exp(-t / tau) comes within the band, from the closed form."""
    at = tau * math.log(size * (2 * tau / width) * math.sinh(width / (2 * tau)) / band)
    assert at > width / 2, "the closed form holds once the average starts after the fall"
    return at


def test_known_figures(mixer_run, capsys):
    run = mixer_run(gain_db=14.0, leak_db=-40.0, untrimmed=0.012, drift=0.0005, trimmed=0.002, supply=-2.1e-5,
                    powerdown=-4e-8)
    code, figures, _ = run_post(capsys, run)
    assert code == 0
    assert figures["conv_gain_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["lo_rejection_db"] == pytest.approx(40.0, abs=0.2)
    assert figures["cal_time_us"] == pytest.approx(31.0, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(21.0, abs=0.01)
    assert figures["untrimmed_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["untrimmed_early_mv"] == pytest.approx(12.5, abs=0.01)
    assert figures["untrimmed_drift_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["trimmed_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["powerdown_ua"] == pytest.approx(0.04, abs=0.001)


def test_swapped_if_polarity_gives_the_same_figures(mixer_run, capsys):
    _, plain, _ = run_post(capsys, mixer_run(drift=0.0005, wake_tau=0.8e-6))
    _, swapped, _ = run_post(capsys, mixer_run(drift=0.0005, wake_tau=0.8e-6, swap=True))
    assert plain.keys() == swapped.keys() and len(plain) == 12
    for name in plain:
        assert swapped[name] == pytest.approx(plain[name], abs=1e-6)


@pytest.mark.parametrize("untrimmed, drift, trimmed, expected", [
    (0.012, 0.0005, 0.002, (12.0, 12.5, 0.5, 2.0)),
    (-0.012, -0.0005, -0.002, (12.0, 12.5, 0.5, 2.0)),
    (0.012, -0.0005, -0.002, (12.0, 11.5, 0.5, 2.0)),
    (-0.012, 0.0005, 0.002, (12.0, 11.5, 0.5, 2.0)),
    (0.0002, -0.0006, 0.0003, (0.2, 0.4, 0.6, 0.3)),
])
def test_offsets_print_as_magnitudes(mixer_run, capsys, untrimmed, drift, trimmed, expected):
    _, figures, _ = run_post(capsys, mixer_run(untrimmed=untrimmed, drift=drift, trimmed=trimmed))
    names = ("untrimmed_mv", "untrimmed_early_mv", "untrimmed_drift_mv", "trimmed_mv")
    assert [figures[name] for name in names] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("supply, powerdown", [(-2.1e-5, -4e-8), (2.1e-5, 4e-8), (-2.1e-5, 4e-8)])
def test_currents_print_as_magnitudes(mixer_run, capsys, supply, powerdown):
    _, figures, _ = run_post(capsys, mixer_run(supply=supply, powerdown=powerdown))
    assert figures["supply_ua"] == pytest.approx(21.0, abs=0.01)
    assert figures["powerdown_ua"] == pytest.approx(0.04, abs=0.001)


@pytest.mark.parametrize("trimmed", [0.002, -0.002])
def test_wake_up_of_the_differential_through_the_lo_ripple(mixer_run, capsys, trimmed):
    run = mixer_run(leak_db=-20.0, trimmed=trimmed, wake_step=0.015, wake_tau=0.8e-6, common_tau=0.2e-6)
    code, figures, errors = run_post(capsys, run)
    expected = settling_time(0.015, 0.8e-6, DIFFERENTIAL_BAND) * 1e6
    assert code == 0 and errors == ""
    assert figures["wake_diff_us"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_time_us"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_cm_us"] == pytest.approx(settling_time(0.3, 0.2e-6, COMMON_BAND) * 1e6, abs=0.01)


def test_wake_up_of_the_common_mode(mixer_run, capsys):
    run = mixer_run(wake_step=0.0, common_step=0.3, common_tau=0.6e-6)
    _, figures, _ = run_post(capsys, run)
    expected = settling_time(0.3, 0.6e-6, COMMON_BAND) * 1e6
    assert figures["wake_cm_us"] == pytest.approx(expected, abs=0.01)
    assert figures["wake_time_us"] == pytest.approx(expected, abs=0.01)
    # the differential rests at zero in power-down, 2 mV from its trimmed value, so only the averages that
    # reach back into power-down miss the band
    assert figures["wake_diff_us"] == pytest.approx((0.5e-6 - DIFFERENTIAL_BAND / 0.002 * 1e-6) * 1e6, abs=0.01)


@pytest.mark.parametrize("wake_tau, common_tau", [(0.8e-6, 0.4e-6), (0.4e-6, 1.0e-6)])
def test_the_later_criterion_sets_the_wake_up_in_both_orders(mixer_run, capsys, wake_tau, common_tau):
    _, figures, _ = run_post(capsys, mixer_run(wake_tau=wake_tau, common_tau=common_tau))
    differential = settling_time(0.015, wake_tau, DIFFERENTIAL_BAND) * 1e6
    common = settling_time(0.3, common_tau, COMMON_BAND) * 1e6
    assert abs(differential - common) > 0.5
    assert figures["wake_diff_us"] == pytest.approx(differential, abs=0.01)
    assert figures["wake_cm_us"] == pytest.approx(common, abs=0.01)
    assert figures["wake_time_us"] == pytest.approx(max(differential, common), abs=0.01)


@pytest.mark.parametrize("wake_end, common_end, unsettled", [
    (0.0005, 0.0, "differential output"),
    (-0.0005, 0.0, "differential output"),
    (0.0, 0.008, "common mode"),
])
def test_a_wake_up_that_never_settles_prints_the_whole_span(mixer_run, capsys, wake_end, common_end, unsettled):
    run = mixer_run(wake_end=wake_end, common_end=common_end)
    code, figures, errors = run_post(capsys, run)
    span = (run.instants["t_carrier"] - run.fall) * 1e6
    assert code == 0
    assert figures["wake_time_us"] == pytest.approx(span, abs=0.005) and figures["wake_time_us"] > 10
    assert f"the {unsettled} never settles" in errors
    settled = "wake_cm_us" if unsettled == "differential output" else "wake_diff_us"
    assert figures[settled] < 2


@pytest.mark.parametrize("done_after", [15e-6, 45e-6])
def test_early_and_late_done_move_every_window(mixer_run, capsys, done_after):
    run = mixer_run(done_after=done_after, drift=0.0005, wake_tau=0.8e-6)
    code, figures, _ = run_post(capsys, run)
    assert code == 0
    assert figures["cal_time_us"] == pytest.approx(done_after * 1e6, abs=0.01)
    assert figures["conv_gain_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["untrimmed_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["trimmed_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["powerdown_ua"] == pytest.approx(0.04, abs=0.001)
    assert figures["wake_time_us"] == pytest.approx(settling_time(0.015, 0.8e-6, DIFFERENTIAL_BAND) * 1e6,
                                                    abs=0.01)


def test_done_that_never_rose_fails(mixer_run, capsys):
    code, figures, errors = run_post(capsys, mixer_run(done_after=None, done_seen=0))
    assert code == 1 and not figures
    assert "done_seen = 0" in errors


def test_done_missing_from_the_data_fails(mixer_run, capsys):
    code, figures, errors = run_post(capsys, mixer_run(done_after=None, done_seen=1))
    assert code == 1 and not figures
    assert "done never rises" in errors


def test_done_away_from_its_stop_fails(mixer_run, capsys):
    run = mixer_run()
    code, figures, errors = run_post(capsys, mixer_run(timeline={"t_done": run.instants["t_done"] + 30e-9}))
    assert code == 1 and not figures
    assert "done crosses" in errors


@pytest.mark.parametrize("shift, edge", [
    ((30e-9, 0.0), "pd's rise"),
    ((-30e-9, 0.0), "pd's rise"),
    ((0.0, 30e-9), "pd's fall"),
    ((0.0, -30e-9), "pd's fall"),
])
def test_pd_edges_away_from_the_timeline_fail(mixer_run, capsys, shift, edge):
    code, figures, errors = run_post(capsys, mixer_run(pd_shift=shift))
    assert code == 1 and not figures
    assert edge in errors


def test_a_second_pd_pulse_fails(mixer_run, capsys):
    run = mixer_run()
    code, figures, errors = run_post(capsys, mixer_run(extra_pd=run.instants["t_window"] + 2e-6))
    assert code == 1 and not figures
    assert "pd must rise once" in errors


def test_pd_edges_within_10_ns_of_the_timeline_pass(mixer_run, capsys):
    run = mixer_run()
    early = {name: run.instants[name] - 6e-9 for name in ("t_trimmed", "t_pd", "t_wake")}
    code, figures, _ = run_post(capsys, mixer_run(timeline=early))
    assert code == 0 and figures["powerdown_ua"] == pytest.approx(0.04, abs=0.001)


def test_pd_that_falls_inside_the_power_down_window_fails(mixer_run, capsys):
    code, figures, errors = run_post(capsys, mixer_run(pd_shift=(0.0, -8e-9)))
    assert code == 1 and not figures
    assert "not above vdd/2" in errors


def test_a_power_down_shorter_than_its_window_fails(mixer_run, capsys):
    code, figures, errors = run_post(capsys, mixer_run(pd_length=1.9e-6))
    assert code == 1 and not figures
    assert "the power-down window starts before pd rises" in errors


@pytest.mark.parametrize("name, anchor, offset, message", [
    ("t_trimmed", "t_pd", -2.9e-6, "the trimmed window ends"),
    ("t_trimmed", "t_done", -0.1e-6, "before done"),
    ("t_stop", "t_window", 9.9e-6, "the spectrum window ends"),
    ("t_window", "t_carrier", -0.1e-6, "before the carrier"),
    ("t_carrier", "t_wake", 0.4e-6, "less than half an LO period"),
])
def test_windows_that_do_not_fit_the_timeline_fail(mixer_run, capsys, name, anchor, offset, message):
    run = mixer_run()
    code, figures, errors = run_post(capsys, mixer_run(timeline={name: run.instants[anchor] + offset}))
    assert code == 1 and not figures
    assert message in errors


def test_a_run_that_ends_before_the_spectrum_window_fails(mixer_run, capsys):
    run = mixer_run()
    code, figures, errors = run_post(capsys, mixer_run(end=run.instants["t_stop"] - 1e-6))
    assert code == 1 and not figures
    assert "not inside the run" in errors


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "short_row.dat", "mixer_garbled.dat",
                                  "mixer_short_row.dat"])
def test_bad_data_fails(mixer_run, capsys, name):
    code, figures, errors = run_post(capsys, mixer_run(), data=CASES / name)
    assert code == 1 and not figures and errors.startswith("mixer_post: error:")


def rename(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: rename(text, "t_pd = ", "t_pd "),
    lambda text: rename(text, "t_pd = ", "t_pd = abc\nt_pd_old = "),
    lambda text: rename(text, "t_pd = ", "t_pd = nan\nt_pd_old = "),
    lambda text: text + text.splitlines()[2] + "\n",
    lambda text: rename(text, "done_seen = 1", "done_seen = 0.5"),
])
def test_bad_timelines_fail(mixer_run, capsys, tmp_path, change):
    run = mixer_run()
    timeline = tmp_path / "timeline.txt"
    timeline.write_text(change(run.timeline.read_text()))
    code, figures, errors = run_post(capsys, run, timeline=timeline)
    assert code == 1 and not figures and errors.startswith("mixer_post: error:")


def test_a_missing_timeline_fails(mixer_run, capsys, tmp_path):
    code, figures, errors = run_post(capsys, mixer_run(), timeline=tmp_path / "timeline.txt")
    assert code == 1 and not figures and "no such file" in errors


def test_every_timeline_name_is_needed(mixer_run, capsys, tmp_path):
    run = mixer_run()
    for name in mixer_post.INSTANTS:
        timeline = tmp_path / f"without_{name}.txt"
        write_timeline(timeline, {key: value for key, value in run.instants.items() if key != name})
        code, figures, errors = run_post(capsys, run, timeline=timeline)
        assert code == 1 and not figures and f"no {name}" in errors


def test_the_supply_must_be_known(mixer_run, capsys, monkeypatch):
    run = mixer_run()
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert mixer_post.main(["--data", str(run.data), "--timeline", str(run.timeline)]) == 1
    assert capsys.readouterr().out == ""


def test_the_run_folder_is_the_default(mixer_run, capsys, monkeypatch):
    run = mixer_run()
    monkeypatch.setenv("SIGNOFF_DIR", str(run.folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert mixer_post.main([]) == 0
    assert "wake_time_us = " in capsys.readouterr().out


def test_boxcar_of_a_ramp_is_its_middle():
    time = numpy.linspace(0, 4e-6, 997)
    centres = numpy.array([1e-6, 2.2e-6, 3.5e-6])
    assert mixer_post.boxcar(time, 3 * time, centres) == pytest.approx(3 * centres, rel=1e-9)
    with pytest.raises(MeasurementError):
        mixer_post.boxcar(time, time, numpy.array([3.6e-6]))


def test_the_plots_of_a_run_and_of_a_run_without_its_timeline(mixer_run, tmp_path):
    run = mixer_run(wake_tau=0.8e-6)
    out = tmp_path / "figures"
    assert plots.main([str(run.data), "--vdd", "1.2", "--label", "synthetic", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["mixer_spectrum.png", "mixer_transient.png",
                                                           "mixer_wake.png"]
    run.timeline.unlink()
    assert plots.main([str(run.data), "--vdd", "1.2", "--label", "synthetic", "--out", str(tmp_path / "none")]) == 1
    assert not (tmp_path / "none").exists()


@pytest.mark.parametrize("high, low", [(41.5, 37.2), (37.2, 41.5)])
def test_noise_takes_the_worse_state_in_both_orders(tmp_path, capsys, high, low):
    log = tmp_path / "run.log"
    log.write_text(f"noise at 100 kHz\ninput_noise_lo_high_nv = {high}\ninput_noise_lo_low_nv = {low}\n")
    assert noise_post.main(["--log", str(log)]) == 0
    assert capsys.readouterr().out.strip() == "input_noise_nv = 41.5"


@pytest.mark.parametrize("text", [
    "",
    "input_noise_lo_high_nv = 41.5\n",
    "input_noise_lo_high_nv = 41.5\ninput_noise_lo_low_nv = abc\n",
    "input_noise_lo_high_nv = 41.5\ninput_noise_lo_low_nv = 40\ninput_noise_lo_low_nv = 42\n",
    "input_noise_lo_high_nv = -41.5\ninput_noise_lo_low_nv = 40\n",
])
def test_noise_bad_logs_fail(tmp_path, capsys, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert noise_post.main(["--log", str(log)]) == 1
    assert capsys.readouterr().out == ""


def test_noise_nan_and_missing_logs_fail(capsys):
    assert noise_post.main(["--log", str(CASES / "noise_nan.log")]) == 1
    assert noise_post.main(["--log", str(CASES / "missing.log")]) == 1
    with pytest.raises(MeasurementError):
        noise_post.held_states(CASES / "missing.log")
