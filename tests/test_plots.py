import pytest

import plot_loopgain
import plot_noise
import plot_offset
import plot_psrr
import plot_step


@pytest.mark.parametrize("plot", [plot_loopgain, plot_psrr, plot_step, plot_noise, plot_offset])
def test_missing_record_fails(plot, tmp_path, capsys):
    png = tmp_path / "plot.png"
    assert plot.main([str(tmp_path), str(png), "--command", "make sim"]) == 1
    assert not png.exists()
    error = capsys.readouterr().err
    assert "no such file" in error or "no runs match" in error
