import pytest

from measure import model_fit, ngspice

DECK = """divider
.param top = 1 bottom = 1k
.param ratio = {bottom / (top + bottom)}
v1 in 0 1
r1 in out {top}
r2 out 0 {bottom}
.control
op
let half = v(out)
echo "half = $&half"
.endc
.end
"""


def test_parameters_are_replaced_in_place():
    text = ngspice.with_parameters(DECK, {"top": 1e3, "bottom": 3000})
    assert ".param top = 1000 bottom = 3000\n" in text
    assert "r1 in out {top}" in text


def test_a_parameter_the_deck_lacks_or_sets_twice_stops():
    with pytest.raises(ngspice.SimulationError, match="0 times"):
        ngspice.with_parameters(DECK, {"middle": 1})
    with pytest.raises(ngspice.SimulationError, match="2 times"):
        ngspice.with_parameters(DECK + ".param top = 2\n", {"top": 1})


def test_an_expression_parameter_is_replaced_whole():
    text = ngspice.with_parameters(DECK, {"ratio": 0.25})
    assert ".param ratio = 0.25\n" in text


def test_integers_keep_their_form():
    assert ".param top = 3 " in ngspice.with_parameters(DECK, {"top": 3})


def test_printed_figures_and_a_missing_one():
    log = "half = 0.5\nnoise\nwhole = 1e-3\n"
    assert ngspice.printed(log, ["half", "whole"]) == {"half": 0.5, "whole": 1e-3}
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.printed(log, ["missing"])


def test_a_run_with_its_figures_and_a_missing_output(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text(DECK)
    deck = ngspice.deck_copy(source, tmp_path, {"top": 1000}, name="divider.sp")
    log = ngspice.run(deck, ngspice.environment(tmp_path))
    assert ngspice.printed(log, ["half"])["half"] == pytest.approx(0.5)
    assert (tmp_path / "divider.log").is_file()
    with pytest.raises(ngspice.SimulationError, match="no divider.dat written"):
        ngspice.run(deck, ngspice.environment(tmp_path), outputs=("divider.dat",))


def test_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DECK.replace("r2 out 0 {bottom}", "r2 out 0 {missing_parameter}"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, ngspice.environment(tmp_path))


def test_the_model_card_reads_back():
    parameters = {"gm": 1.8e-4, "i_limit": 1.4e-5, "k": 6.5, "r_load": 48e3, "c_if": 3.3e-12, "i_cm": 4.3e-6,
                  "i_lsb": 6e-9, "dac_sign": -1}
    read = model_fit.card_parameters(model_fit.model_card("mixer_fit", parameters))
    assert read == pytest.approx(parameters)
    assert isinstance(read["dac_sign"], int)
    with pytest.raises(model_fit.MeasurementError, match="sets no i_limit"):
        model_fit.card_parameters(".model mixer_fit gopmix_mixer gm=1")


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.param vdd=1.2
"""


def test_the_ripple_seed_header_turns_on_mismatch():
    from benches import logic

    text = logic.mismatch_header(HEADER, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text
    with pytest.raises(logic.MeasurementError):
        logic.mismatch_header(text, 7)
    with pytest.raises(logic.MeasurementError):
        logic.mismatch_header(HEADER.replace("seed=1 ", ""), 7)
