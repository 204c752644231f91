# ==============================================================================
# test_jtol_curve.py -- jitter tolerance curve script
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import jtol_curve  # noqa: E402
import model  # noqa: E402


def test_missing_params_fail(tmp_path):
    with pytest.raises(model.ModelError):
        jtol_curve.main([str(tmp_path / "none.txt"), "--folder", str(tmp_path)])


def test_margin_follows_the_probe(monkeypatch, tmp_path):
    # a stand-in model that passes up to 0.5 UI at 1 MHz and up to 2 UI at 100 kHz
    limits = {1e6: 0.5, 1e5: 2.0}
    monkeypatch.setattr(jtol_curve, "probe", lambda p, fo, f, a, b: a <= limits[f])
    high = jtol_curve.tone_margin(None, tmp_path, 1e6, None)
    low = jtol_curve.tone_margin(None, tmp_path, 1e5, None)
    assert high[0] == pytest.approx(0.5, abs=jtol_curve.RESOLUTION_UI)
    assert low[0] == pytest.approx(2.0, abs=jtol_curve.RESOLUTION_UI)
    assert high[0] <= 0.5 and low[0] <= 2.0
    assert not high[1] and not low[1]
