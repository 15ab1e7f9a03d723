# ============================================================================
# test_review.py  Review bench of the set filter pulse case
# ============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "review"


def run(folder):
    return subprocess.run(["bash", str(folder / "run_setflt_pulse.sh")], capture_output=True, text=True, timeout=300)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def test_plain_schmitt_passes_full_swing_pulses():
    result = run(BENCH)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hysteresis_v"] >= 0.3
    assert found["vth_rise"] > found["vth_fall"]
    assert found["passed_1ns"] == 1 and found["passed_0p5ns"] == 1
    assert 0 < found["delay_1ns"] < 1e-9


def test_missing_figure_fails(tmp_path):
    shutil.copy(BENCH / "run_setflt_pulse.sh", tmp_path)
    deck = (BENCH / "setflt_pulse.sp").read_text().replace("meas tran out_max_0p5ns max v(out_05)\n", "")
    (tmp_path / "setflt_pulse.sp").write_text(deck)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "passed_0p5ns" in result.stderr or "out_max_0p5ns" in result.stderr


def test_garbled_deck_fails(tmp_path):
    shutil.copy(BENCH / "run_setflt_pulse.sh", tmp_path)
    deck = (BENCH / "setflt_pulse.sp").read_text().replace("mos_ss", "mos_nokit")
    (tmp_path / "setflt_pulse.sp").write_text(deck)
    assert run(tmp_path).returncode != 0
