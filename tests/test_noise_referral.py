import pytest

from tia import bench

from conftest import ROOT


def test_noise_figure_is_output_noise_over_transimpedance(tmp_path):
    # the ac bench's |Zt| at 1 MHz is a second simulation against the noise bench's referral
    netlist = ROOT / "build" / "netlist" / "tia.spice"
    noise = bench.run("noise", "tt", netlist, tmp_path / "noise",
                      need=("onoise_1meg_nv", "in_1meg_pa", "in_rms_na"))
    ac = bench.run("ac", "tt", netlist, tmp_path / "ac", need=("zt_ohm",))
    referred_pa = noise["onoise_1meg_nv"] / ac["zt_ohm"] * 1e3
    assert noise["in_1meg_pa"] == pytest.approx(referred_pa, rel=0.02)
    assert noise["in_1meg_pa"] != pytest.approx(referred_pa / 2, rel=0.02)
    assert 10 < noise["in_rms_na"] < 300
