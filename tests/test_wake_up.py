import numpy as np
import pytest

import spice_raw
import wake_up
from cases import waveforms


def figures(path, operating_point=None):
    if operating_point is None:
        operating_point = waveforms.wake_operating_point(path.with_name("w_op.raw"))
    return wake_up.wake_up(spice_raw.read(path), spice_raw.read(operating_point))


def test_clean_wake_up(tmp_path):
    print("gates settle near 60 ns and common modes near 80 ns after en")
    result = figures(waveforms.wake(tmp_path / "w.raw"))
    assert 40 < result["gate_settle_ns"] < 80
    assert 60 < result["settle_ns"] < 100
    assert result["first_lo_ns"] == pytest.approx(95, abs=2)


def test_slow_common_mode_tail_is_not_settled(tmp_path):
    print("a 12 mV common-mode tail with a 400 ns time constant")
    with pytest.raises(wake_up.WakeError, match="drift"):
        figures(waveforms.wake(tmp_path / "w.raw", tail_mv=12.0))


def test_slow_tap_tail_counts_against_the_operating_point(tmp_path):
    print("ladder taps 12 mV from final with a 400 ns time constant, inside the band from 350 ns")
    result = figures(waveforms.wake(tmp_path / "w.raw", tap_tail_mv=12.0, lo_start=370e-9))
    assert result["settle_ns"] == pytest.approx(400 * np.log(12 / 5), abs=3)
    with pytest.raises(wake_up.WakeError, match="before the slice biases"):
        figures(waveforms.wake(tmp_path / "w.raw", tap_tail_mv=12.0))


def test_tail_hidden_at_the_end_of_the_run_is_not_settled(tmp_path):
    print("taps 10 mV from the operating point with a 4 us time constant, drifting only 0.2 mV over the last 100 ns")
    with pytest.raises(wake_up.WakeError, match="outside the 5 mV band at the end"):
        figures(waveforms.wake(tmp_path / "w.raw", tap_tail_mv=-10.0, tap_tail_tau=4e-6))


def test_gate_final_comes_from_the_operating_point(tmp_path):
    print("operating point 3 mV above the taps, so the gates enter the band 2 mV past their taps")
    run = waveforms.wake(tmp_path / "w.raw")
    settled = figures(run, waveforms.wake_operating_point(tmp_path / "op.raw", offset_mv=3.0))
    assert settled["gate_settle_ns"] == pytest.approx(12 * np.log(0.868 / 2e-3), abs=1.5)
    below = figures(run, waveforms.wake_operating_point(tmp_path / "op.raw", offset_mv=-3.0))
    assert below["gate_settle_ns"] == pytest.approx(12 * np.log(0.868 / 8e-3), abs=1.5)


def test_operating_point_in_the_wrong_state_gives_no_value(tmp_path):
    run = waveforms.wake(tmp_path / "w.raw")
    with pytest.raises(wake_up.WakeError, match="fast_settle is 1.800 V"):
        figures(run, waveforms.wake_operating_point(tmp_path / "op.raw", fast_settle=1.8))
    with pytest.raises(wake_up.WakeError, match="not an operating point"):
        figures(run, run)


def test_small_tail_counts_against_the_band(tmp_path):
    print("a 60 mV tail with a 50 ns time constant, settled by the end but late")
    result = figures(waveforms.wake(tmp_path / "w.raw", tail_mv=60.0, tail_tau=50e-9))
    assert result["settle_ns"] > 100


def test_release_kick_after_lo_start_counts(tmp_path):
    print("gates settled when the LO starts, then kicked 10 mV at 130 ns")
    result = figures(waveforms.wake(tmp_path / "w.raw", kick_mv=10.0))
    assert result["settle_ns"] == pytest.approx(120 + 20 * np.log(2), abs=3)


def test_lo_that_never_starts_gives_no_value(tmp_path):
    with pytest.raises(wake_up.WakeError, match="never started"):
        figures(waveforms.wake(tmp_path / "w.raw", lo_running=False))


def test_lo_before_bias_gives_no_value(tmp_path):
    with pytest.raises(wake_up.WakeError, match="before the slice biases"):
        figures(waveforms.wake(tmp_path / "w.raw", lo_start=30e-9))


def test_ready_low_gives_no_value(tmp_path):
    with pytest.raises(wake_up.WakeError, match="ready is low"):
        figures(waveforms.wake(tmp_path / "w.raw", ready_at=500e-9))


def test_short_run_gives_no_value(tmp_path):
    with pytest.raises(wake_up.WakeError, match="before 400 ns"):
        figures(waveforms.wake(tmp_path / "w.raw", stop=300e-9))


def test_missing_and_garbled_raw_fail(tmp_path, capsys):
    operating_point = waveforms.wake_operating_point(tmp_path / "wake_up_op.raw")
    assert wake_up.main([str(tmp_path / "absent.raw"), "--operating-point", str(operating_point)]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"\x7fELF not a raw file")
    assert wake_up.main([str(garbled), "--operating-point", str(operating_point)]) == 1
    run = waveforms.wake(tmp_path / "wake_up.raw")
    assert wake_up.main([str(run), "--operating-point", str(garbled)]) == 1
    operating_point.unlink()
    assert wake_up.main([str(run)]) == 1
    assert capsys.readouterr().err.count("error:") == 4


def test_main_reads_the_operating_point_beside_the_run(tmp_path, capsys):
    run = waveforms.wake(tmp_path / "wake_up.raw")
    waveforms.wake_operating_point(tmp_path / "wake_up_op.raw")
    assert wake_up.main([str(run)]) == 0
    assert "settle_ns = " in capsys.readouterr().out
