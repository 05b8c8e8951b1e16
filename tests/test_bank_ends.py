"""The bank bench's ends mode: which readings it takes and what it prints."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import bank

ROOT = Path(__file__).resolve().parent.parent


def bank_with(frequency, swing=0.9, problem=None):
    """A fake end_reading whose frequency and swing are functions of band and vctrl."""
    def reading(name, band, vctrl):
        return dict(band=band, vctrl=vctrl, f=frequency(band, vctrl), swing=swing(band, vctrl) if callable(swing)
                    else swing, settle=100e-9, problem=problem), 1.5
    return reading


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_end_readings_are_the_bank_rows_points():
    assert bank.END_READINGS["low"] == (15, 0.3)
    assert bank.END_READINGS["high"] == (0, 0.9)


def test_ends_prints_low_and_high(monkeypatch, capsys):
    # set bits lower the frequency by 20 MHz a band, vctrl raises it by 300 MHz/V
    monkeypatch.setattr(bank, "end_reading", bank_with(lambda band, vctrl: 3.0e9 - 20e6 * band + 300e6 * (vctrl - 0.6),
                                                       swing=lambda band, vctrl: 0.8 + 0.01 * band))
    bank.ends()
    figures = printed(capsys.readouterr().out)
    # band 15 at 0.3 V is 3.0 - 0.3 - 0.09 GHz, band 0 at 0.9 V is 3.0 + 0.09 GHz
    assert figures == {"f_low_ghz": pytest.approx(2.61), "f_high_ghz": pytest.approx(3.09),
                       "swing_low_v": pytest.approx(0.95), "swing_high_v": pytest.approx(0.8), "unsettled_holds": 0}


def test_ends_keeps_each_figure_to_its_run(monkeypatch, capsys):
    # a curve that falls with vctrl, then bits that raise the frequency: each figure is still its own band's point
    monkeypatch.setattr(bank, "end_reading", bank_with(lambda band, vctrl: 3.0e9 - 20e6 * band - 400e6 * vctrl))
    bank.ends()
    figures = printed(capsys.readouterr().out)
    assert figures["f_low_ghz"] == pytest.approx(2.58) and figures["f_high_ghz"] == pytest.approx(2.64)
    monkeypatch.setattr(bank, "end_reading", bank_with(lambda band, vctrl: 3.0e9 + 20e6 * band))
    bank.ends()
    figures = printed(capsys.readouterr().out)
    assert figures["f_low_ghz"] == pytest.approx(3.3) and figures["f_high_ghz"] == pytest.approx(3.0)


def test_ends_counts_unsettled_readings(monkeypatch, capsys):
    monkeypatch.setattr(bank, "end_reading", bank_with(lambda band, vctrl: 3.0e9, problem="envelope not within 3 %"))
    bank.ends()
    out, err = capsys.readouterr()
    assert printed(out)["unsettled_holds"] == 2
    assert "envelope not within 3 %" in err


def test_ends_fails_on_a_failed_run(monkeypatch, capsys):
    def stopped(name, band, vctrl):
        bank.fail(f"{name}: 1 rising zero crossings, need 2")

    monkeypatch.setattr(bank, "end_reading", stopped)
    with pytest.raises(SystemExit) as stop:
        bank.ends()
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "need 2" in err and " = " not in out


def test_ends_without_a_corner_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/bank.py"), "ends"], capture_output=True, text=True,
                          cwd=tmp_path, env=environment)
    assert done.returncode == 1
    assert "is not set" in done.stderr and " = " not in done.stdout


def test_unknown_mode_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/bank.py"), "end"], capture_output=True, text=True,
                          cwd=tmp_path)
    assert done.returncode == 1
    assert "unknown mode end" in done.stderr
