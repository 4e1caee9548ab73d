import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def run_script(tmp_path):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "plots.py"), "--signoff-run", str(tmp_path / "signoff"),
         "--sweeps", str(tmp_path / "sweeps"), "--output", str(tmp_path / "plots")],
        capture_output=True, text=True,
    )


def test_channel_gains_with_q_weaker():
    gain_i, gain_q = plots.channel_gains({"cg_db": -7.0, "gain_imbalance_db": 0.4})
    assert gain_i == pytest.approx(-6.6)
    assert gain_q == pytest.approx(-7.0)


def test_channel_gains_with_i_weaker():
    gain_i, gain_q = plots.channel_gains({"cg_db": -7.0, "gain_imbalance_db": -0.4})
    assert gain_i == pytest.approx(-7.0)
    assert gain_q == pytest.approx(-6.6)


def test_channel_gains_without_imbalance_fails():
    with pytest.raises(MeasureError):
        plots.channel_gains({"cg_db": -7.0})


def sweep_point(folder, flo, frf):
    run = folder / "spec" / "conversion" / "tt_run"
    run.mkdir(parents=True)
    (run / "conversion_params.txt").write_text(f"flo {flo!r}\nfrf {frf!r}\ntstart 1e-09\n")


def test_sweep_point_with_the_if_moved_off_240_mhz_fails(tmp_path):
    sweep_point(tmp_path, 23.5e9, 24.24e9)
    with pytest.raises(MeasureError, match="IF"):
        plots.conversion_point(tmp_path, 23.5e9)


def test_sweep_point_at_another_lo_frequency_fails(tmp_path):
    sweep_point(tmp_path, 24e9, 24.24e9)
    with pytest.raises(MeasureError, match="flo"):
        plots.conversion_point(tmp_path, 23.5e9)


def test_sweep_point_with_two_runs_fails(tmp_path):
    sweep_point(tmp_path, 24e9, 24.24e9)
    (tmp_path / "spec" / "conversion" / "tt_other").mkdir()
    with pytest.raises(MeasureError, match="2 run folders"):
        plots.conversion_point(tmp_path, 24e9)


def signoff_tree(root, names):
    for name in names:
        (root / "spec" / name).mkdir(parents=True)


def test_sample_pairs_by_range_and_24_ghz(tmp_path):
    signoff_tree(tmp_path, [
        "conversion/slow_hot_sample_1", "conversion/slow_hot_sample_2",
        "conversion/slow_hot_hl_0_lo_dbm_0_sample_1",
        "quadrature/slow_hot_flo_24000000000.0_sample_1", "quadrature/slow_hot_flo_24000000000.0_sample_2",
        "quadrature/slow_hot_flo_23500000000.0_sample_1",
        "quadrature/slow_hot_flo_24000000000.0_hl_0_lo_dbm_0_sample_1",
        "conversion/tt_sample_1",
    ])
    high = plots.sample_pairs(tmp_path, "slow_hot", "high_linearity")
    assert sorted(high) == [1, 2]
    assert high[2][0].name == "slow_hot_sample_2"
    assert high[2][1].name == "slow_hot_flo_24000000000.0_sample_2"
    low = plots.sample_pairs(tmp_path, "slow_hot", "low_power")
    assert list(low) == [1]
    assert low[1][1].name == "slow_hot_flo_24000000000.0_hl_0_lo_dbm_0_sample_1"


def test_sample_without_its_quadrature_run_fails(tmp_path):
    signoff_tree(tmp_path, [
        "conversion/tt_sample_1", "conversion/tt_sample_2",
        "quadrature/tt_flo_24000000000.0_sample_1", "quadrature/tt_flo_24500000000.0_sample_2",
    ])
    with pytest.raises(MeasureError):
        plots.sample_pairs(tmp_path, "tt", "high_linearity")


def test_script_names_every_plot_it_cannot_draw(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    for name in ("if_waveforms", "lo_waveforms", "iq_error_mismatch", "cg_lo_power", "cg_lo_frequency"):
        assert name in result.stderr
