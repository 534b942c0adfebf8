import pytest

from lodoubler import biasbench
from lodoubler.modelbench import BenchError

LOG = """Circuit: bias_outputs
i_core_ua = 1.654026e+02
i_gain_ua = 3.954403e+02
i_buf_ua = 5.090333e+01
idd_ua = 8.172373e+02
"""


def test_figures_are_read(tmp_path):
    log = tmp_path / "bias_drawn.log"
    log.write_text(LOG)
    figures = biasbench.read_figures(log)
    assert figures["i_core_ua"] == pytest.approx(165.4026)
    assert figures["idd_ua"] == pytest.approx(817.2373)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "bias_drawn.log"
    log.write_text(LOG.replace("i_buf_ua", "i_buf"))
    with pytest.raises(BenchError):
        biasbench.read_figures(log)


def test_unset_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert biasbench.main(["--deck", "benches/bias_outputs.sp", "--schematic", "blocks/bias.spice"]) == 1
    assert "not set" in capsys.readouterr().err
