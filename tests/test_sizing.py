import pytest

import ngcc


def margins(ratios):
    freqs = ngcc.stage_frequencies(ratios, 30e6)
    result = ngcc.ideal_margins(freqs, 10 ** 4.5)
    damping, _ = ngcc.closed_loop_damping(freqs, 10 ** 4.5)
    return result, damping


def test_chosen_ratios():
    result, damping = margins([1, 2, 5, 7])
    assert result["pm_deg"] == pytest.approx(62, abs=1)
    assert result["gm_db"] == pytest.approx(11, abs=0.5)
    assert damping == pytest.approx(0.47, abs=0.02)


def test_reference_paper_ratios():
    result, damping = margins([1, 1.5, 3, 4.5])
    assert result["pm_deg"] == pytest.approx(51, abs=1)
    assert result["gm_db"] == pytest.approx(6, abs=0.5)
    assert damping < 0.4


def test_transconductances_for_the_budget():
    gm = ngcc.transconductances(ngcc.stage_frequencies([1, 2, 5, 7], 30e6), [2e-12] * 3, 10e-12)
    assert [round(g * 1e3, 2) for g in gm] == [0.38, 0.75, 1.88, 13.19]


@pytest.mark.parametrize("ratios, stable", [([1, 2, 5, 7], True), ([1, 2, 5, 1.8], False),
                                            ([1, 2, 2.5, 3.2], False), ([1, 2, 2.5, 3.4], True)])
def test_routh_conditions(ratios, stable):
    assert ngcc.stability_ok(*ngcc.stage_frequencies(ratios, 30e6)) is stable


def test_size_command_exit_codes(capsys):
    assert ngcc.main(["1", "2", "5", "7"]) == 0
    assert "pm_deg = 62" in capsys.readouterr().out
    assert ngcc.main(["1", "2", "5", "1.8"]) == 1
    assert ngcc.main(["1", "2", "5"]) == 2
