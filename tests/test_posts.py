import pytest

from conftest import CASES
from measure import mixer_post, noise_post
from measure.spectrum import MeasurementError

DECK = CASES / "mixer_timing.sp"


def run_post(capsys, path, swap_deck=None):
    code = mixer_post.main(["--data", str(path), "--deck", str(swap_deck or DECK), "--vdd", "1.2"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


def test_known_gain_rejection_offsets_and_current(mixer_run, capsys):
    code, figures = run_post(capsys, mixer_run(gain_db=14.0, leak_db=-40.0, untrimmed=0.012, trimmed=0.002))
    assert code == 0
    assert figures["conv_gain_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["lo_rejection_db"] == pytest.approx(40.0, abs=0.2)
    assert figures["untrimmed_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["trimmed_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["cal_time_us"] == pytest.approx(42.0, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(21.0, abs=0.01)


def test_swapped_if_polarity_gives_the_same_figures(mixer_run, capsys):
    _, plain = run_post(capsys, mixer_run())
    _, swapped = run_post(capsys, mixer_run(swap=True))
    for name in plain:
        assert swapped[name] == pytest.approx(plain[name], abs=1e-6)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_offsets_print_as_magnitudes(mixer_run, capsys, offset):
    _, figures = run_post(capsys, mixer_run(untrimmed=offset, trimmed=offset))
    assert figures["untrimmed_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["trimmed_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("supply", [-2.1e-5, 2.1e-5])
def test_supply_current_prints_as_a_magnitude(mixer_run, capsys, supply):
    _, figures = run_post(capsys, mixer_run(supply=supply))
    assert figures["supply_ua"] == pytest.approx(21.0, abs=0.01)


def test_late_done_fails(mixer_run, capsys):
    code, figures = run_post(capsys, mixer_run(done_at=49e-6))
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "short_row.dat"])
def test_bad_data_fails(capsys, name):
    code, figures = run_post(capsys, CASES / name)
    assert code == 1 and not figures


def test_deck_without_timing_fails(mixer_run, capsys, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param t_en=4u\n.end\n")
    code, figures = run_post(capsys, mixer_run(), swap_deck=deck)
    assert code == 1 and not figures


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
