import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import kick  # noqa: E402
import model_dco  # noqa: E402


def test_the_band_whose_centre_lies_nearest_is_chosen_in_either_order():
    ends = {9: (3.00e9, 3.25e9), 10: (3.10e9, 3.36e9)}
    # centres 3.122 and 3.227 GHz
    assert kick.holding_band(ends, 3.2e9) == 10
    assert kick.holding_band(dict(reversed(list(ends.items()))), 3.2e9) == 10
    assert kick.holding_band(ends, 3.15e9) == 9
    assert kick.holding_band(dict(reversed(list(ends.items()))), 3.15e9) == 9
    assert kick.holding_band(ends, 3.05e9) == 9


def test_a_target_that_no_band_holds_gives_none():
    assert kick.holding_band({9: (3.00e9, 3.10e9), 10: (3.15e9, 3.19e9)}, 3.2e9) is None


def ring(centres):
    """run_points stand-in: fine 0 and 255 lie 4 % below and above each band's centre."""
    calls = []

    def run_points(corner, points, workdir, name):
        calls.append(sorted({band for band, _, _ in points}))
        return [centres[band] * (0.96 if fine == 0 else 1.04) for band, fine, _ in points], name

    return run_points, calls


def test_the_search_widens_until_the_best_band_is_inside(monkeypatch):
    # the estimate points at band 16, the ring runs so that band 13 is the one of 3.2 GHz
    centres = {band: 3.2e9 * 1.03 ** (13 - band) for band in range(32)}
    run_points, calls = ring(centres)
    monkeypatch.setattr(model_dco, "run_points", run_points)
    monkeypatch.setattr(model_dco, "estimate", lambda band, fine: 3.2e9 * 1.03 ** (16 - band))
    band, ends, decks = kick.choose_band("tt", Path("unused"))
    assert band == 13
    assert calls[0] == [15, 16, 17]
    assert min(ends) == 12 and 13 in ends
    assert decks == [f"edges_near{k}" for k in range(len(calls))]


def test_no_band_holding_the_target_fails(monkeypatch):
    centres = {band: 5.0e9 for band in range(32)}
    run_points, _ = ring(centres)
    monkeypatch.setattr(model_dco, "run_points", run_points)
    monkeypatch.setattr(model_dco, "estimate", lambda band, fine: 3.2e9 * 1.03 ** (16 - band))
    with pytest.raises(kick.BenchError, match="holds 3.2 GHz"):
        kick.choose_band("tt", Path("unused"))


def test_the_kick_bench_leaves_the_fitted_carry_to_the_model_bench():
    assert kick.CARRIES == ((63, 64), (191, 192))
