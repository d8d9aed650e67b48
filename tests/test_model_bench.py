import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import model_bench  # noqa: E402

PARAMETERS = {
    "vdd": 1.2, "wl_delay_ns": 1.0, "wl_turn_on_ns": 0.1, "read_slope_mv_ns": 1000.0, "sense_split_mv": 300.0,
    "sense_delay_ns": 0.4, "write_pulse_ns": 3.0, "bank_unit_ff": 6.3, "neg_load_ff": 205.9,
    "contention_mv": -5.0, **{f"write_ns_{code}": 0.1 for code in range(8)}, "ramp_tau_ns": 1000.0,
    "ramp_top": 1.0, "powerup_bias_sigma": -0.35, "powerup_seed": 1,
}


def test_divider_known_bank():
    # 250 fF on NEG at 1.2 V steps 30.24 mV a code
    neg = [-5.0 - 1200 * 6.3 / 250 * code for code in range(8)]
    found = model_bench.divider(neg, 1.2)
    assert found["neg_load_ff"] == pytest.approx(250 - 7 * 6.3, rel=1e-6)
    assert found["contention_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_divider_rejects_rising_or_short_input():
    with pytest.raises(model_bench.ModelError):
        model_bench.divider([-5.0 + 30 * code for code in range(8)], 1.2)
    with pytest.raises(model_bench.ModelError):
        model_bench.divider([-5.0, -35.0], 1.2)


def test_ramp_known_approach():
    samples = [1.2 * (1 - math.exp(-t / 1000)) for t in (600, 1200, 1800)]
    found = model_bench.ramp(samples, 1.2)
    assert found["ramp_tau_ns"] == pytest.approx(1000, rel=1e-6)
    assert found["ramp_top"] == pytest.approx(1.0, rel=1e-6)


def test_ramp_rejects_stalled_or_garbled_samples():
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp([0.5, 0.5, 0.5], 1.2)
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp([0.9, 0.6, 0.3], 1.2)
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp([0.2, 0.4], 1.2)


def test_error_either_way():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    with pytest.raises(model_bench.ModelError):
        model_bench.error_pct(1.0, 0.0)


def test_template_without_its_save_line_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.add_measures("title\n.control\n.endc\n", model_bench.READ_SAVE, "")


icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")


@icarus
def test_model_reads_by_its_equation(tmp_path):
    # 0.1 ns to turn on, 300 mV at 1000 mV/ns, 0.4 ns to latch; code 1 steps NEG by 30.24 mV
    path = tmp_path / "parameters.txt"
    path.write_text(model_bench.parameter_text(PARAMETERS, "tt", "test"))
    found = model_bench.run_model(tmp_path, path)
    assert found["model_access_ns"] == pytest.approx(0.8, abs=0.002)
    assert found["model_code"] == 1
    assert found["model_bl_low_mv"] == pytest.approx(-35.24, abs=0.05)


@icarus
@pytest.mark.parametrize("change", ["drop", "garble"])
def test_model_refuses_a_broken_parameter_file(tmp_path, change):
    text = model_bench.parameter_text(PARAMETERS, "tt", "test")
    if change == "drop":
        text = text.replace("sense_delay_ns 0.4\n", "")
    else:
        text = text.replace("sense_delay_ns 0.4\n", "sense_delay_ns fast\n")
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(tmp_path, path)
