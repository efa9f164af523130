"""Lock transient plot on a synthetic trace."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import plots  # noqa: E402


def synthetic(cycles=400, lock_at=300):
    time_us = [k * 0.01 for k in range(cycles)]
    error = [60.0 * (1 - k / lock_at) if k < lock_at else 0.3 * (-1) ** k for k in range(cycles)]
    return {"time_us": time_us,
            "band": [min(k // 20, 12) for k in range(cycles)],
            "fine": [128 + (k % 3) for k in range(cycles)],
            "error_steps": error,
            "lock": [int(k >= lock_at) for k in range(cycles)],
            "lol": [int(10 <= k < 30) for k in range(cycles)]}


def test_plot_is_written_with_the_first_lock(tmp_path):
    path = tmp_path / "lock.png"
    first = plots.plot_lock_transient(path, synthetic(), 48, "tt, model with RTL")
    assert first == pytest.approx(3.00)
    assert path.stat().st_size > 10000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_no_lock_gives_none(tmp_path):
    trace = synthetic()
    trace["lock"] = [0] * len(trace["lock"])
    assert plots.plot_lock_transient(tmp_path / "none.png", trace, 48, "x") is None


def test_lol_spans():
    assert plots._spans([0, 1, 2, 3, 4], [0, 1, 1, 0, 1]) == [(1, 3), (4, 4)]


def test_empty_trace_is_refused(tmp_path):
    empty = {name: [] for name in plots.FIELDS}
    with pytest.raises(ValueError, match="empty"):
        plots.plot_lock_transient(tmp_path / "e.png", empty, 48, "x")
    assert not (tmp_path / "e.png").exists()


def test_mismatched_or_missing_fields_are_refused(tmp_path):
    short = synthetic()
    short["fine"] = short["fine"][:-1]
    with pytest.raises(ValueError, match="length"):
        plots.plot_lock_transient(tmp_path / "m.png", short, 48, "x")
    missing = synthetic()
    del missing["lol"]
    with pytest.raises(ValueError, match="lol"):
        plots.plot_lock_transient(tmp_path / "m.png", missing, 48, "x")
    assert not (tmp_path / "m.png").exists()


def test_lock_plot_takes_no_case_list(tmp_path, capsys):
    from nbc_model.__main__ import main
    example = Path(__file__).resolve().parent / "cases" / "model_example.json"
    assert main([str(example), "--workdir", str(tmp_path / "w"), "--cases", "lock",
                 "--lock-plot", str(tmp_path / "p.png")]) == 2
    assert "--lock-plot" in capsys.readouterr().err
