"""Noise split tests."""

import shutil

import pytest

from bilowa_measure import OutputError
from bilowa_measure.noise_split import main, read_split, shares

from test_measure import CASES


def test_known_split(capsys):
    total, devices = read_split(CASES / "noise_split" / "noise_split.txt")
    assert total == pytest.approx(0.5)
    rows = {row[0]: row[1:] for row in shares(total, devices)}
    # 0.3^2 + 0.2^2 + 0.1^2 = 0.14 of 0.25, and 0.3^2 + 0.02 = 0.11
    assert rows["xbias.xmn0"] == pytest.approx((56, 16, 36, 4))
    assert rows["xcore.xdet.xrb"] == pytest.approx((44, 36, 8, 0))
    assert [row[0] for row in shares(total, devices)] == ["xbias.xmn0", "xcore.xdet.xrb"]


def test_missing_source_fails(tmp_path):
    text = (CASES / "noise_split" / "noise_split.txt").read_text()
    (tmp_path / "noise_split.txt").write_text(text.replace("3.0000000000e-01\nonoise_total_n.xdut.xbias.xmn0.nsg13_lv_nmos_idid", "0.0\nonoise_total_n.xdut.xbias.xmn0.nsg13_lv_nmos_idid"))
    with pytest.raises(OutputError, match="add up"):
        read_split(tmp_path / "noise_split.txt")


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(OutputError, match="no noise split"):
        read_split(tmp_path / "noise_split.txt")
    shutil.copy(CASES / "noise_split" / "noise_split.txt", tmp_path)
    with (tmp_path / "noise_split.txt").open("a") as handle:
        handle.write("onoise_total_n.xdut.xcore.xdet.xmd.nsg13_lv_pmos_idid = nan?\n")
    with pytest.raises(OutputError):
        read_split(tmp_path / "noise_split.txt")
    assert main(["--dir", str(tmp_path)]) == 1
