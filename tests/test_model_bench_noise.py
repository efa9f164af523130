import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_noise  # noqa: E402

PERIOD = 1 / 3.2e9


def ring_waves(shifts, kicks, drift=0.0, cycles=30, points=200):
    """A reference sine and one whose crossings move by shifts[k] after kick k, both with the
    same slow drift of the period."""
    times = np.arange(cycles * points) * PERIOD / points
    stretch = times * (1 + drift * times / (cycles * PERIOD))
    reference = np.sin(2 * np.pi * stretch / PERIOD)
    moved = np.zeros_like(times)
    for at, shift in zip(kicks, shifts):
        moved += np.where(times > at, shift, 0.0)
    kicked = np.sin(2 * np.pi * (stretch - moved) / PERIOD)
    return times, reference, kicked


def test_kick_shifts_recover_known_shifts_and_phases():
    kicks = [(3 + 3 * k + k / 8 + 0.05) * PERIOD for k in range(8)]
    shifts = [0.4e-12, -0.2e-12, 0.1e-12, 0.0, 0.3e-12, -0.5e-12, 0.25e-12, 0.05e-12]
    times, reference, kicked = ring_waves(shifts, kicks, drift=0.002)
    phases, found = model_noise.kick_shifts(times, reference, times, kicked, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=0.01e-12)
    # the drift moves the ring's own phase, which is what the kick phases are counted in
    length = 30 * PERIOD
    expected = [(at * (1 + 0.002 * at / length) / PERIOD) % 1 for at in kicks]
    assert phases == pytest.approx(expected, abs=0.01)


def test_kick_shifts_fail_on_a_slipped_run():
    kicks = [3.1 * PERIOD]
    times, reference, kicked = ring_waves([0.4 * PERIOD], kicks)
    with pytest.raises(model_noise.MeasurementError):
        model_noise.kick_shifts(times, reference, times, kicked, kicks, PERIOD)


def test_the_shift_is_read_at_the_second_crossing_after_the_kick():
    # half of each shift appears at once and half just under a cycle later, as the ring recovers
    # its swing; the first crossing after a kick sees half, and the third the next kick's half
    kicks = [(3 + (2 + 1 / 8) * k + 0.05) * PERIOD for k in range(7)]
    shifts = [0.4e-12, -0.2e-12, 0.1e-12, 0.3e-12, -0.5e-12, 0.25e-12, -0.35e-12]
    times = np.arange(30 * 200) * PERIOD / 200
    moved = np.zeros_like(times)
    for at, shift in zip(kicks, shifts):
        moved += np.where(times > at, shift / 2, 0.0) + np.where(times > at + 0.99 * PERIOD, shift / 2, 0.0)
    reference = np.sin(2 * np.pi * times / PERIOD)
    kicked = np.sin(2 * np.pi * (times - moved) / PERIOD)
    phases, found = model_noise.kick_shifts(times, reference, times, kicked, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=0.005e-12)
    assert phases == pytest.approx([(0.05 + k / 8) % 1 for k in range(7)], abs=0.01)


def test_a_kick_before_the_second_crossing_of_the_last_fails():
    kicks = [(3 + (1 + 1 / 8) * k + 0.05) * PERIOD for k in range(3)]
    times, reference, kicked = ring_waves([0.2e-12] * 3, kicks)
    with pytest.raises(model_noise.MeasurementError, match="second crossing"):
        model_noise.kick_shifts(times, reference, times, kicked, kicks, PERIOD)


def test_held_ring_deck_runs_one_noise_a_point(monkeypatch):
    monkeypatch.setattr(model_noise.spice, "header", lambda *args: "* header\n")
    monkeypatch.setattr(model_noise.spice, "cells", lambda blocks: "* cells")
    monkeypatch.setattr(model_noise.model_dco, "supplies", lambda corner: (1.2, 2.5))
    nodes = ["outp", "outn", "b_p", "b_n", "a_n", "a_p"]
    points = [[0.1 * k] * 6 for k in range(model_noise.BIAS_POINTS)]
    deck = model_noise.noise_deck("tt", 3, 128, points, nodes, "node_noise")
    assert deck.count("noise v(sense) ") == model_noise.BIAS_POINTS
    written = [int(x) for x in re.findall(r"wrdata node_noise_(\d+)\.txt", deck)]
    assert written == list(range(model_noise.BIAS_POINTS))
    # each run follows the holds of its own point
    before = deck[:deck.index("node_noise_4.txt")]
    assert before.rindex("alter Vhold5 dc = 0.400000") > before.rindex("node_noise_3.txt")


def expected_white(h, white, f):
    return 10 * math.log10((2 * math.pi / PERIOD) ** 2 * 6 * h ** 2 * white / (2 * math.pi * f) ** 2 / 2)


def test_phase_noise_of_white_noise_known_answer():
    h, white = 1e3, 1e-22
    found = model_noise.phase_noise([h] * 4, [white] * 4, [[0.0] * 4] * 2, PERIOD, [1e6, 1e7])
    assert found[0] == pytest.approx(expected_white(h, white, 1e6), abs=1e-9)
    # white noise falls 20 dB a decade
    assert found[0] - found[1] == pytest.approx(20.0, abs=1e-9)


def test_phase_noise_doubles_with_the_noise():
    one = model_noise.phase_noise([1e3] * 4, [1e-22] * 4, [[0.0] * 4], PERIOD, [1e6])[0]
    two = model_noise.phase_noise([1e3] * 4, [2e-22] * 4, [[0.0] * 4], PERIOD, [1e6])[0]
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_rides_on_the_mean_sensitivity():
    flicker = [[1e-22] * 4]
    quiet = [1e-30] * 4
    odd = model_noise.phase_noise([1e3, -1e3, 1e3, -1e3], quiet, flicker, PERIOD, [1e6])[0]
    even = model_noise.phase_noise([1e3] * 4, quiet, flicker, PERIOD, [1e6])[0]
    assert even == pytest.approx(expected_white(1e3, 1e-22, 1e6), abs=1e-6)
    assert odd < even - 60
    with pytest.raises(model_noise.MeasurementError):
        model_noise.phase_noise([1e3] * 4, [0.0] * 4, [[0.0] * 4], PERIOD, [1e6])


def test_phase_noise_rejects_bad_input():
    with pytest.raises(model_noise.MeasurementError):
        model_noise.phase_noise([1e3] * 4, [1e-22] * 3, [[0.0] * 4], PERIOD, [1e6])
    with pytest.raises(model_noise.MeasurementError):
        model_noise.phase_noise([1e3] * 4, [1e-22, float("nan"), 1e-22, 1e-22], [[0.0] * 4], PERIOD, [1e6])
    with pytest.raises(model_noise.MeasurementError):
        model_noise.phase_noise([1e3] * 4, [1e-22] * 4, [[0.0] * 3], PERIOD, [1e6])


def test_periodic_interpolation_wraps():
    phases = [0.1, 0.4, 0.9]
    values = [1.0, 4.0, 9.0]
    assert model_noise.periodic_interp(phases, values, [0.0])[0] == pytest.approx(5.0)
    assert model_noise.periodic_interp(phases, values, [0.25])[0] == pytest.approx(2.5)


CELLS = """.subckt nbc_dco_stage vcc vss inp inn outp outn vbt vbl
.ends
.subckt nbc_dco vcc outp outn
Xstage1 vcc vss a_p a_n outp outn vbt vbl nbc_dco_stage
Xstage2 vcc vss outp outn b_p b_n vbt vbl nbc_dco_stage
Xstage3 vcc vss b_p b_n a_n a_p vbt vbl nbc_dco_stage
.ends
"""


def test_ring_nodes_from_the_netlist():
    assert model_noise.ring_nodes(CELLS) == ["outp", "outn", "b_p", "b_n", "a_n", "a_p"]
    with pytest.raises(model_noise.MeasurementError):
        model_noise.ring_nodes(CELLS.replace("Xstage3 vcc vss b_p b_n a_n a_p vbt vbl nbc_dco_stage\n", ""))


def test_kicks_walk_across_the_cycle():
    edges = [k * PERIOD for k in range(200)]
    kicks = model_noise.kick_times(edges, PERIOD)
    phases = [(t / PERIOD) % 1 for t in kicks]
    assert phases == pytest.approx([k / model_noise.KICKS for k in range(model_noise.KICKS)], abs=1e-9)
    spacing = np.diff(kicks) / PERIOD
    assert spacing == pytest.approx(model_noise.KICK_SPACING + 1 / model_noise.KICKS)
    with pytest.raises(model_noise.MeasurementError):
        model_noise.kick_times(edges[:model_noise.START_CYCLES + model_noise.KICK_SPACING * model_noise.KICKS + 1], PERIOD)


# held points that find no operating point

def stub_held_runs(monkeypatch, failing, log_text="Error: The operating point could not be simulated successfully."):
    """A stand-in for ngspice that writes a flat spectrum for every held point in the deck except
    those of `failing`, which fail the deck as ngspice does, with log_text in its log."""
    monkeypatch.setattr(model_noise.spice, "header", lambda *args: "* header\n")
    monkeypatch.setattr(model_noise.spice, "cells", lambda blocks: "* cells")
    monkeypatch.setattr(model_noise.model_dco, "supplies", lambda corner: (1.2, 2.5))
    decks = []

    def run(deck, workdir, name):
        decks.append((name, deck))
        failed = False
        for data, index in re.findall(r"wrdata (node_noise)_(\d+)\.txt", deck):
            if int(index) in failing.get(name, ()):
                failed = True
                continue
            rows = "\n".join(f"{f:g} 1e-12" for f in np.logspace(4, 9.5, 60))
            (Path(workdir) / f"{data}_{index}.txt").write_text(rows + "\n")
        if failed:
            (Path(workdir) / f"{name}.log").write_text(log_text + "\n")
            raise model_noise.spice.SimulationError(f"ngspice failed on {name}.spice (exit 0) Timestep too small")
        return "log"

    monkeypatch.setattr(model_noise.model_dco, "run", run)
    return decks


def held_reference():
    times = np.linspace(0, 2 * PERIOD, 400)
    return {"time": times, **{model_noise.top_name(n): np.sin(2 * np.pi * times / PERIOD + k)
                              for k, n in enumerate(["outp", "outn", "b_p", "b_n", "a_n", "a_p"])}}


def held_call(tmp_path):
    nodes = ["outp", "outn", "b_p", "b_n", "a_n", "a_p"]
    return model_noise.held_noise("slow", 0, 128, held_reference(), nodes, (0.0, PERIOD), tmp_path)


def test_held_points_all_found(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {})
    points = held_call(tmp_path)
    assert points == pytest.approx([(k + 0.5) / model_noise.BIAS_POINTS for k in range(model_noise.BIAS_POINTS)])
    assert [name for name, _ in decks] == ["node_noise", "node_noise_rest"]
    assert re.findall(r"wrdata node_noise_(\d+)\.txt", decks[0][1]) == ["0"]


@pytest.mark.parametrize("failing", [(1,), (4, 9)])
def test_a_held_point_without_operating_point_moves_a_quarter_spacing(monkeypatch, tmp_path, failing):
    decks = stub_held_runs(monkeypatch, {"node_noise_rest": failing})
    points = held_call(tmp_path)
    spacing = 1 / model_noise.BIAS_POINTS
    for k, point in enumerate(points):
        assert point == pytest.approx((k + 0.5 + (0.25 if k in failing else 0)) * spacing)
    name, deck = decks[2]
    assert name == "node_noise_moved"
    assert sorted(int(i) for i in re.findall(r"wrdata node_noise_(\d+)\.txt", deck)) == list(failing)
    # only the retry carries the shunt
    assert ".options rshunt=1e+09" in deck and "rshunt" not in decks[0][1]


def test_a_moved_point_takes_the_next_shunt_where_the_first_fails(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise_rest": (2, 5), "node_noise_moved": (5,)})
    points = held_call(tmp_path)
    assert [name for name, _ in decks] == ["node_noise", "node_noise_rest", "node_noise_moved", "node_noise_moved2"]
    # the second shunt runs the point that the first left without an operating point, and only it
    assert re.findall(r"wrdata node_noise_(\d+)\.txt", decks[3][1]) == ["5"]
    assert ".options rshunt=1e+10" in decks[3][1]
    assert points[5] == pytest.approx((5.75) / model_noise.BIAS_POINTS)


def test_a_held_point_that_fails_with_every_shunt_fails_the_estimate(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise_rest": (3,), "node_noise_moved": (3,), "node_noise_moved2": (3,),
                                         "node_noise_moved3": (3,)})
    with pytest.raises(model_noise.spice.SimulationError):
        held_call(tmp_path)
    assert [name for name, _ in decks][-1] == "node_noise_moved3"
    assert ".options rshunt=1e+12" in decks[-1][1]


def test_a_moved_point_failing_for_another_reason_takes_no_further_shunt(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise_rest": (3,), "node_noise_moved": (3,)},
                           log_text="Error: no such vector onoise_spectrum")
    with pytest.raises(model_noise.spice.SimulationError):
        held_call(tmp_path)
    assert [name for name, _ in decks] == ["node_noise", "node_noise_rest", "node_noise_moved"]


def test_every_held_point_after_the_first_failing_is_not_retried(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise_rest": tuple(range(1, model_noise.BIAS_POINTS))})
    with pytest.raises(model_noise.spice.SimulationError):
        held_call(tmp_path)
    assert len(decks) == 2


def test_a_first_point_without_operating_point_moves_every_point_at_once(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise": (0,), "node_noise_moved": (7,)})
    points = held_call(tmp_path)
    assert [name for name, _ in decks] == ["node_noise", "node_noise_moved", "node_noise_moved2"]
    moved = re.findall(r"wrdata node_noise_(\d+)\.txt", decks[1][1])
    assert sorted(int(i) for i in moved) == list(range(model_noise.BIAS_POINTS))
    assert ".options rshunt=1e+09" in decks[1][1]
    assert re.findall(r"wrdata node_noise_(\d+)\.txt", decks[2][1]) == ["7"]
    spacing = 1 / model_noise.BIAS_POINTS
    assert points == pytest.approx([(k + 0.75) * spacing for k in range(model_noise.BIAS_POINTS)])


def test_every_moved_point_failing_with_a_shunt_fails_without_the_next(monkeypatch, tmp_path):
    decks = stub_held_runs(monkeypatch, {"node_noise": (0,),
                                         "node_noise_moved": tuple(range(model_noise.BIAS_POINTS))})
    with pytest.raises(model_noise.spice.SimulationError):
        held_call(tmp_path)
    assert [name for name, _ in decks] == ["node_noise", "node_noise_moved"]


def test_a_garbled_spectrum_counts_as_missing(tmp_path):
    rows = "\n".join(f"{f:g} 1e-12" for f in np.logspace(4, 9.5, 60))
    for index in range(3):
        (tmp_path / f"node_noise_{index}.txt").write_text(rows + "\n")
    (tmp_path / "node_noise_2.txt").write_text("1e4 nan\n")
    assert model_noise.missing_points(tmp_path, "node_noise", [0, 1, 2, 3]) == [2, 3]


def test_centre_gain_reads_the_slopes_around_the_centre():
    import model
    detail = [{"band": 3, "temps_c": [-40, 27, 105], "codes": [0, 128, 255],
               "hz": [[3.0e9, 3.3e9, 3.7e9], [2.9e9, 3.2e9, 3.5e9], [2.8e9, 3.128e9, 3.509e9]]}]
    # slow at 105 C: 328 MHz over 128 codes and 381 MHz over 127, 2.5625 and 3.0 MHz a code
    assert model.centre_gain(detail, 3, 105.0) == pytest.approx(2.78125e6)
    assert model.centre_gain(detail, 4, 105.0) is None
    assert model.centre_gain(detail, 3, 50.0) is None
