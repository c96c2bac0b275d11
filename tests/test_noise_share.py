import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_share", ROOT / "benches" / "noise_share.py")
noise_share = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_share)

CASES = ROOT / "tests" / "cases"


def test_known_share_is_root_sum_square():
    text = (CASES / "noise_summary.log").read_text()
    # 3 uV and 4 uV from the divider give 5 uV; the bias device and the split parts are left out
    assert noise_share.divider_share(text) == pytest.approx(5e-6, rel=1e-9)


def test_order_of_lines_does_not_matter():
    lines = (CASES / "noise_summary.log").read_text().splitlines()
    assert noise_share.divider_share("\n".join(reversed(lines))) == pytest.approx(5e-6, rel=1e-9)


def test_missing_divider_fails():
    with pytest.raises(ValueError):
        noise_share.divider_share("onoise_total = 3.0e-05\nonoise_total_r.xdut.xcore.xbias.xr1.rbody = 1e-06\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        noise_share.divider_share("onoise_total_r.xdut.xcore.xdiv.xr1.rbody = 1.2e-0x6\n")


def test_nan_value_fails():
    with pytest.raises(ValueError):
        noise_share.divider_share("onoise_total_r.xdut.xcore.xdiv.xr1.rbody = -nan\n")


def test_named_silent_device_is_reported():
    text = "onoise_total.m.xdut.xcore.xls.x5.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n"
    named = noise_share.left_out(text)
    assert list(named) == ["m.xdut.xcore.xls.x5"]
    assert "level shifter" in named["m.xdut.xcore.xls.x5"]


def test_unnamed_nan_contributor_fails():
    text = ("onoise_total.m.xdut.xcore.xls.x5.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n"
            "onoise_total.m.xdut.xcore.xea.xm2.msky130_fd_pr__pfet_g5v0d10v5.id = nan\n")
    with pytest.raises(ValueError, match="xea.xm2"):
        noise_share.left_out(text)


def test_negative_contributor_fails():
    with pytest.raises(ValueError, match="xbuf.xmf"):
        noise_share.left_out("onoise_total.m.xdut.xcore.xbuf.xmf.msky130_fd_pr__pfet_g5v0d10v5 = -2.0e-07\n")


def test_garbled_contributor_fails():
    with pytest.raises(ValueError, match="unreadable"):
        noise_share.left_out("onoise_total.m.xdut.xcore.xea.xm1.msky130_fd_pr__pfet_g5v0d10v5 = 2.0e-0x7\n")


def test_clean_summary_leaves_nothing_out():
    assert noise_share.left_out((CASES / "noise_summary.log").read_text()) == {}


def test_reference_switches_are_named():
    text = ("onoise_total.m.xdut.xcore.xlstrim3.x8.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n"
            "onoise_total.m.xdut.xcore.xref.xmt2.msky130_fd_pr__nfet_g5v0d10v5.id = -nan\n")
    assert list(noise_share.left_out(text)) == ["m.xdut.xcore.xlstrim3.x8", "m.xdut.xcore.xref.xmt2"]


def test_other_reference_device_fails():
    with pytest.raises(ValueError, match="xref.xm1"):
        noise_share.left_out("onoise_total.m.xdut.xcore.xref.xm1.msky130_fd_pr__nfet_g5v0d10v5 = -nan\n")
