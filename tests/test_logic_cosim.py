"""nbc_logic in ngspice through d_cosim, with bridges, against the cycle model."""
import sys
from pathlib import Path

import numpy as np
import pytest

from test_logic_reference import TrackingModel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
import spice  # noqa: E402

WORK = ROOT / "runs" / "logic" / "cosim"
PERIOD = 10e-9
FIRST_RISE = 5e-9
RELEASE = 23.3e-9
FIRST_WORD_EDGE = 3      # rising edge after which the synchronised reset is released
VDD = 1.2
BAND, FINE_PRESET, GAIN = 9, 130 * 64 + 17, 819
GROUPS = [(0, 1), (1, 10), (10, 20), (20, 48)]

# TDC words, one a reference cycle: (name, cycles, count, sign, new)
PHASES = [("lock_in", 112, None, None, 1), ("saturated_up", 10, 48, 1, 1),
          ("missing", 3, 20, 0, 0), ("small_down", 12, 10, 0, 1), ("quiet", 8, 0, 1, 1)]


def words():
    found = []
    for name, cycles, count, sign, new in PHASES:
        for cycle in range(cycles):
            if count is None:
                # within 2 steps with any dither: count 0 either way, or count 1 late
                found.append((name, 1, 0, 1) if cycle % 5 == 2 else (name, 0, cycle % 2, 1))
            else:
                found.append((name, count, sign, new))
    return found


def rise(edge):
    return FIRST_RISE + edge * PERIOD


def pwl(times, levels, edge=50e-12):
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + edge, after)]
    return "pwl(" + " ".join(f"{t:.5e} {v * VDD:g}" for t, v in points) + ")"


def deck(vvp, sequence, stop):
    # word j is on the lines from 2 ns after rising edge 3 + j, its toggle flips 150 ps after
    # the falling edge that follows, the logic registers it decoded at rising edge 4 + j and
    # filters it at rising edge 5 + j
    change = [rise(FIRST_WORD_EDGE + j) + 2e-9 for j in range(len(sequence))]
    toggles, level = [0], 0
    for _, _, _, new in sequence:
        level ^= new
        toggles.append(level)
    toggle_times = [rise(FIRST_WORD_EDGE + j) + PERIOD / 2 + 150e-12 for j in range(len(sequence))]
    lines = ["* nbc_logic through d_cosim: TDC words, toggle and feedback clock with real edges",
             f"vclk clk_src 0 pulse(0 {VDD} {FIRST_RISE - 25e-12:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
             f"vfb fb_src 0 pulse(0 {VDD} 1n 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
             f"vrst rst_src 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {VDD})",
             f"vsign sign_src 0 {pwl(change, [1] + [s for _, _, s, _ in sequence])}",
             f"vtoggle toggle_src 0 {pwl(toggle_times, toggles)}"]
    for index, (low, high) in enumerate(GROUPS):
        levels = [0] + [1 if count >= high else 0 for _, count, _, _ in sequence]
        lines.append(f"vgroup{index} group{index}_src 0 {pwl(change, levels)}")
    # 100 ohm and 10 fF give every input a real edge
    for node in ["clk", "fb", "rst", "sign", "toggle"] + [f"group{i}" for i in range(len(GROUPS))]:
        lines += [f"r{node} {node}_src {node} 100", f"c{node} {node} 0 10f"]
    therm = [f"group{next(i for i, (low, high) in enumerate(GROUPS) if low <= k < high)}" for k in range(48)]
    lines += logic.cosim_lines(vvp, clk="clk", rst_n="rst", fb_clk="fb", tdc_therm=therm, tdc_sign="sign",
                               tdc_toggle="toggle", band=[f"band{i}" for i in range(5)],
                               fine=[f"fine{i}" for i in range(8)], div8="div8",
                               dither=[f"dith{i}" for i in range(3)], cal="cal", lock="lock", lol="lol",
                               fine_code=[f"code{i}" for i in range(14)], vdd=VDD)
    lines += [".options method=trap",
              ".control",
              f"tran 20p {stop:g}",
              "wrdata outputs.txt " + " ".join(f"v({name})" for name in ["clk"] + OUTPUTS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


OUTPUTS = ([f"band{i}" for i in range(5)] + [f"fine{i}" for i in range(8)] + ["div8"]
           + [f"dith{i}" for i in range(3)] + ["cal", "lock", "lol"] + [f"code{i}" for i in range(14)])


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
            "dither": word("dith", 3), "cal": word("cal", 1), "lock": word("lock", 1),
            "lol": word("lol", 1), "code": word("code", 14)}


def crossings(time, level):
    above = level > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (VDD / 2 - level[index]) / (level[index + 1] - level[index]) * (time[index + 1] - time[index])


@pytest.fixture(scope="module")
def cosim():
    vvp = logic.build_cosim(WORK, MODE=1, BAND_PRESET=BAND, FINE_PRESET=FINE_PRESET, GAIN_PRESET=GAIN,
                            TDC_PRESET=83)
    sequence = words()
    stop = rise(FIRST_WORD_EDGE + len(sequence) + 2)
    spice.run(deck(vvp, sequence, stop), WORK, "cosim")
    time, voltages = read_outputs(WORK / "outputs.txt", ["clk"] + OUTPUTS)
    return sequence, time, voltages


def test_outputs_follow_cycle_model(cosim):
    sequence, time, voltages = cosim
    edges = np.arange(1, FIRST_WORD_EDGE + len(sequence) + 1)
    codes = sample_codes(time, voltages, np.array([rise(edge) + 3e-9 for edge in edges]))
    assert (codes["band"] == BAND).all() and (codes["div8"] == 1).all()
    assert (codes["cal"] == 0).all() and (codes["lol"] == 0).all()
    assert (codes["code"][:FIRST_WORD_EDGE] == FINE_PRESET).all()
    assert (codes["fine"][:FIRST_WORD_EDGE] == FINE_PRESET >> 6).all()

    model = TrackingModel(fine_preset=FINE_PRESET, gain_preset=GAIN)
    locked = []
    for j, (_, count, sign, new) in enumerate(sequence):
        model.falling()
        model.rising(count, sign, new)
        k = FIRST_WORD_EDGE + j
        assert codes["code"][k] == model.code, f"fine_code after word {j}"
        assert codes["fine"][k] == model.fine, f"fine after word {j}"
        assert codes["dither"][k] == model.dither, f"dither after word {j}"
        assert codes["lock"][k] == model.locked, f"lock after word {j}"
        locked.append(model.locked)
    # gear for 100 cycles, then lock on the clean words
    assert locked.index(True) == 100
    assert all(locked[100:])


def test_direction_and_missing_words(cosim):
    sequence, time, voltages = cosim
    edges = np.arange(FIRST_WORD_EDGE, FIRST_WORD_EDGE + len(sequence))
    # the code that word j sets is out after rising edge FIRST_WORD_EDGE + j + 2
    codes = sample_codes(time, voltages, np.array([rise(edge + 2) + 3e-9 for edge in edges]))["code"]
    names = [name for name, _, _, _ in sequence]

    def phase(name):
        return codes[[j for j, found in enumerate(names) if found == name]]

    # a late feedback (sign 1) raises the code on every saturated cycle, sign 0 lowers it while
    # the gear holds for eight calm words
    assert (np.diff(phase("saturated_up")) > 0).all()
    down = phase("small_down")
    assert (np.diff(down[:8]) < 0).all()
    # then Kp drops from 4 times to once: 3 x 225 x 10.5 steps x 64 / 1024 = 443 in 1/64 code
    assert 380 <= down[8] - down[7] <= 480
    # a cycle without a new word repeats the code
    assert len(set(phase("missing"))) == 1


def test_outputs_carry_the_clock_to_output_delay(cosim):
    _, time, voltages = cosim
    clock = crossings(time, voltages["clk"])
    rising = clock[voltages["clk"][np.searchsorted(time, clock) + 2] > VDD / 2]
    falling = clock[voltages["clk"][np.searchsorted(time, clock) + 2] < VDD / 2]

    def delays(name, edges):
        found = []
        for moment in crossings(time, voltages[name]):
            before = edges[edges < moment]
            if len(before):
                found.append(moment - before[-1])
        return np.array(found)

    code = delays("code0", rising)
    dither = delays("dith0", falling)
    assert len(code) > 20 and len(dither) > 20
    # d_cosim's 150 ps and half the 50 ps output edge, from the clock's own mid-point
    assert code.min() > 140e-12 and code.max() < 220e-12
    # the dither moves after the falling edge, half a cycle away from the rising one
    assert dither.min() > 140e-12 and dither.max() < 220e-12


def test_reader_refuses_missing_or_garbled_output(tmp_path):
    with pytest.raises(OSError):
        read_outputs(tmp_path / "absent.txt", ["fine0"])
    (tmp_path / "short.txt").write_text("0 0 0\n1e-9 1.2 1e-9\n")
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "short.txt", ["fine0", "fine1"])
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = {name: np.array([0.0, 0.6, 1.2]) for name in OUTPUTS}
    with pytest.raises(ValueError):
        sample_codes(time, voltages, np.array([1e-9]))
    assert sample_codes(time, voltages, np.array([2e-9]))["fine"][0] == 255
