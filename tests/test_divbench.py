"""The division judge: many output cycles after settling, each interval one input period, a real swing."""
import numpy as np
import pytest

from knip import divbench as B

F = 10e9
T_END = (B.SETTLE_CYCLES + B.MEASURE_CYCLES) / F


def wave(f_out, amp=0.3, delay=0.0, glitch=False):
    t = np.linspace(0, T_END, 20000)
    q = amp * np.sign(np.sin(2 * np.pi * f_out * (t - delay)))
    if glitch:
        start = (round(0.8 * T_END * F) + 0.4) / F      # mid half-period: two extra crossings
        q[(t > start) & (t < start + 0.2 / F)] *= -1
    return B.Wave(t, q, q + 0.9, 1e-3)


def test_a_clean_half_rate_output_divides():
    assert B.divides(wave(F / 2, delay=0.013e-9), F, 1.2)


def test_following_the_input_is_not_division():
    assert not B.divides(wave(F), F, 1.2)


def test_a_tiny_output_is_not_division():
    assert not B.divides(wave(F / 2, amp=0.05), F, 1.2)


def test_a_glitch_in_the_window_is_not_division():
    assert not B.divides(wave(F / 2, glitch=True), F, 1.2)


def test_self_oscillation_near_half_rate_is_not_locked_division():
    assert not B.divides(wave(F / 2 * 1.07), F, 1.2)


def test_clock_to_q_reads_the_delay():
    assert B.clock_to_q_s(wave(F / 2, delay=23e-12), F) == pytest.approx(23e-12, abs=1e-12)


def test_oscillation_frequency():
    assert B.oscillation_hz(wave(7.3e9), 1.2) == pytest.approx(7.3e9, rel=0.01)


def _model(tmp_path, delay_ps):
    path = tmp_path / "m.v"
    path.write_text("`timescale 1ps/1fs\nmodule m; specify\n    (CK => Q) = (%.1f, %.1f);\n  endspecify\nendmodule\n"
                    % (delay_ps, delay_ps))
    return path


def test_a_divider_on_its_models_edge_passes(tmp_path):
    from knip import modelcheck
    assert modelcheck.edge_problem(wave(F / 2, delay=23e-12), F, _model(tmp_path, 19.0)) is None


def test_a_divider_toggling_on_the_other_edge_is_caught(tmp_path):
    """The same sequence once per period, but half a period after the model's edge."""
    from knip import modelcheck
    problem = modelcheck.edge_problem(wave(F / 2, delay=23e-12 + 0.5 / F), F, _model(tmp_path, 23.0))
    assert problem and "73.0 ps after the rising clock edge, the model's 23.0 ps" in problem
