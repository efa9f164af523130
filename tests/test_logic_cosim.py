"""nbc_logic in ngspice through d_cosim, with bridges, against the cycle model."""
import sys
from pathlib import Path

import numpy as np
import pytest

from test_logic_reference import LogicModel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import spice  # noqa: E402

WORK = ROOT / "runs" / "logic" / "cosim"
PERIOD = 10e-9
FIRST_RISE = 5e-9
RELEASE = 23.3e-9
VDD = 1.2

# TDC words, one a reference cycle: (cycles, count, sign)
PHASES = [("idle", 4, 0, 0), ("small_up", 24, 20, 1), ("saturated_up", 10, 48, 1),
          ("calm_up", 12, 10, 1), ("saturated_down", 10, 48, 0), ("small_down", 24, 20, 0)]
GROUPS = [(0, 10), (10, 20), (20, 48)]


def words():
    found = []
    for name, cycles, count, sign in PHASES:
        found += [(name, count, sign)] * cycles
    return found


def pwl(levels, edge=50e-12):
    """Levels change on falling clock edges, as from the TDC retiming flop."""
    points = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        if levels[j] != levels[j - 1]:
            t = (j + 1) * PERIOD - PERIOD / 2 + FIRST_RISE
            points += [(t, levels[j - 1]), (t + edge, levels[j])]
    return "pwl(" + " ".join(f"{t:.4e} {v * VDD:g}" for t, v in points) + ")"


def deck(vvp, stop):
    sequence = words()
    therm = [f"t{k}" for k in range(48)]
    lines = ["* nbc_logic through d_cosim: fixed TDC words, bridges set explicitly",
             f"vclk clk_src 0 pulse(0 {VDD} {FIRST_RISE:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
             f"vrst rst_src 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {VDD})",
             f"vsign sign_src 0 {pwl([s for _, _, s in sequence])}"]
    for index, (low, high) in enumerate(GROUPS):
        levels = [1 if count >= high else 0 for _, count, _ in sequence]
        lines.append(f"vgroup{index} group{index}_src 0 {pwl(levels)}")
    # 100 ohm and 10 fF give every input a real edge
    for node in ["clk", "rst", "sign"] + [f"group{i}" for i in range(len(GROUPS))]:
        lines += [f"r{node} {node}_src {node} 100", f"c{node} {node} 0 10f"]
    for k in range(48):
        group = next(i for i, (low, high) in enumerate(GROUPS) if low <= k < high)
        therm[k] = f"group{group}"
    lines += logic.cosim_lines(vvp, clk="clk", rst_n="rst", tdc_therm=therm, tdc_sign="sign",
                               band=[f"band{i}" for i in range(5)],
                               fine=[f"fine{i}" for i in range(8)], div8="div8",
                               dither=[f"dith{i}" for i in range(3)], vdd=VDD)
    outputs = [f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)] + ["div8"] + \
              [f"dith{i}" for i in range(3)]
    lines += [".options method=trap",
              ".control",
              f"tran 20p {stop:g}",
              "wrdata outputs.txt " + " ".join(f"v({name})" for name in outputs),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", outputs


def read_outputs(path, names):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise ValueError(f"{path} has {table.shape} columns, expected {2 * len(names)}")
    time = table[:, 0]
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def sample_codes(time, voltages, at):
    def word(prefix, width):
        value = np.zeros(len(at), dtype=int)
        for bit in range(width):
            level = np.interp(at, time, voltages[prefix if width == 1 else f"{prefix}{bit}"])
            if np.any((level > 0.2 * VDD) & (level < 0.8 * VDD)):
                raise ValueError(f"{prefix}{bit} is between levels at a sample")
            value += (level > VDD / 2).astype(int) << bit
        return value
    return {"band": word("band", 5), "fine": word("fine", 8), "div8": word("div8", 1),
            "dither": word("dith", 3)}


@pytest.fixture(scope="module")
def cosim():
    vvp = logic.build_cosim(WORK, MODE=1, BAND_PRESET=16, FINE_PRESET=128 * 64, KP=227, KI=213)
    sequence = words()
    stop = (len(sequence) + 1) * PERIOD + FIRST_RISE
    text, names = deck(vvp, stop)
    spice.run(text, WORK, "cosim")
    time, voltages = read_outputs(WORK / "outputs.txt", names)
    # word j is on the TDC lines from the falling edge before rising edge j + 1
    rises = FIRST_RISE + PERIOD * np.arange(len(sequence) + 1)
    codes = sample_codes(time, voltages, rises + 3e-9)
    return sequence, rises, codes


def test_outputs_follow_cycle_model(cosim):
    sequence, rises, codes = cosim
    # the synchroniser lets the logic run from the third rising edge after release
    first = int(np.nonzero(rises > RELEASE)[0][2])
    model = LogicModel()
    assert (codes["band"] == 16).all() and (codes["div8"] == 1).all()
    assert (codes["fine"][:first] == 128).all()
    for edge in range(first, len(sequence) + 1):
        _, count, sign = sequence[edge - 1]
        model.step(count, sign)
        assert codes["fine"][edge] == model.fine, f"fine after rising edge {edge}"
        assert codes["dither"][edge] == model.dither, f"dither after rising edge {edge}"


def phase_codes(cosim, name):
    sequence, _, codes = cosim
    edges = [j + 1 for j, word in enumerate(sequence) if word[0] == name]
    return codes["fine"][edges].astype(int)


def test_fine_code_direction_and_saturation_gains(cosim):
    small_up = phase_codes(cosim, "small_up")
    saturated_up = phase_codes(cosim, "saturated_up")
    calm_up = phase_codes(cosim, "calm_up")
    saturated_down = phase_codes(cosim, "saturated_down")
    small_down = phase_codes(cosim, "small_down")

    # direction: every cycle while saturated, on average otherwise (Ki e = 0.067 codes a cycle)
    assert small_up[0] >= 132
    assert small_up[-8:].mean() - small_up[:8].mean() == pytest.approx(16 * 0.067, abs=0.4)
    assert (np.diff(saturated_up) > 0).all()
    assert (np.diff(saturated_down) < 0).all()
    assert small_down[-6:].mean() - small_down[9:15].mean() == pytest.approx(-10 * 0.0654, abs=0.4)

    # Kp x4: the step into saturation is 0.2217 (4 * 48.5 - 20.5) = 38.5 codes, not 6.2
    assert 34 <= saturated_up[0] - small_up[-1] <= 43
    # Ki x16: 16 * 0.00325 * 48.5 = 2.52 codes a cycle, not 0.16
    assert 2.2 <= np.diff(saturated_up).mean() <= 2.9
    # back to normal gains on the ninth calm cycle: Kp falls from 9.3 to 2.3 codes
    assert 5 <= calm_up[7] - calm_up[8] <= 9
    assert np.abs(np.diff(calm_up[8:])).max() <= 1
    # and after saturation downwards: Kp e rises from -18.2 to -4.5 codes
    assert 11 <= small_down[8] - small_down[7] <= 16


def test_reader_refuses_missing_or_garbled_output(tmp_path):
    with pytest.raises(OSError):
        read_outputs(tmp_path / "absent.txt", ["fine0"])
    (tmp_path / "short.txt").write_text("0 0 0\n1e-9 1.2 1e-9\n")
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "short.txt", ["fine0", "fine1"])
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = {name: np.array([0.0, 0.6, 1.2]) for name in
                [f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)] + ["div8"] +
                [f"dith{i}" for i in range(3)]}
    with pytest.raises(ValueError):
        sample_codes(time, voltages, np.array([1e-9]))
    assert sample_codes(time, voltages, np.array([2e-9]))["fine"][0] == 255
