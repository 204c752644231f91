# ==============================================================================
# test_review_r8.py -- DFE loop bench at 1x and 2x wires
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import review  # noqa: E402


@pytest.fixture
def captured(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append((deck, Path(folder).name))
        return dict(figures)

    figures = {"dfe_loop_ps": 46.2}
    monkeypatch.setattr(review.spice, "run", run)
    monkeypatch.setattr(review, "folder", lambda name, corner: tmp_path / f"{name}_{corner}")
    return decks, figures


@pytest.mark.parametrize("bench, scale, where", [("r8", 1, "r8_ss"), ("r8w2", 2, "r8w2_ss")])
def test_r8_runs_at_its_wire_scale(captured, bench, scale, where):
    decks, _ = captured
    ok, _ = review.BENCHES[bench]("ss")
    deck, folder = decks[0]
    assert ok
    assert f".param wscale_dfe={scale}\n" in deck
    assert deck.count(".param wscale_dfe=") == 1
    assert folder == where


@pytest.mark.parametrize("loop, ok", [(70.0, True), (70.1, False)])
def test_r8_judges_the_loop_against_70_ps(captured, loop, ok):
    _, figures = captured
    figures["dfe_loop_ps"] = loop
    assert review.BENCHES["r8w2"]("ss")[0] is ok


def test_r8_fails_without_its_figure(captured):
    _, figures = captured
    figures.clear()
    with pytest.raises(review.ReviewError):
        review.BENCHES["r8"]("tt")
