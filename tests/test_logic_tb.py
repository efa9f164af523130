"""nbc_logic in Icarus: reset, registers, the tracking path against the cycle model, and the
whole sequence closed around an event-driven DCO, divider and TDC model."""
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_logic_reference import TrackingModel

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

WORK = ROOT / "runs" / "logic" / "tb"
TB = ROOT / "tests" / "tb"


def compile_testbench(top, name, sources=None, **params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    WORK.mkdir(parents=True, exist_ok=True)
    output = WORK / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    for key, value in params.items():
        command += ["-P", f"{top}.{key}={value}"]
    sources = sources if sources is not None else logic.synthesis_sources()
    command += [str(TB / f"{top}.sv")] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


def run(vvp, *plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                            cwd=WORK, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def parse_summary(text, required=()):
    """The 'name = integer' lines a testbench prints."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    for key in required:
        if key not in found:
            raise ValueError(f"testbench summary has no {key}")
    return found


def parse_trace(text, columns):
    rows = []
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"trace line {number + 1} has {len(fields)} fields: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"trace line {number + 1} is not numeric: {line!r}") from None
    if not rows:
        raise ValueError("empty trace")
    return rows


# reset


def reset_unknowns(sources, name):
    vvp = compile_testbench("nbc_logic_reset_tb", name, sources)
    text = run(vvp)
    last = text.strip().splitlines()[-1]
    match = re.fullmatch(r"reset_unknowns = (\d+)", last)
    assert match, f"last line {last!r}"
    summary = parse_summary(text, ("checks",))
    assert summary["checks"] > 600
    return int(match.group(1))


def test_no_unknown_output_from_reset_on():
    assert reset_unknowns(logic.synthesis_sources(), "reset") == 0


def test_reset_check_sees_a_register_without_reset(tmp_path):
    # deliberate test bug, applied to a copy: the watchdog's lol flop loses its reset
    for path in logic.synthesis_sources():
        shutil.copy(path, tmp_path / path.name)
    watchdog = tmp_path / "nbc_logic_watchdog.sv"
    text = watchdog.read_text()
    line = "            lol_fb      <= 1'b0;\n        end else begin"
    assert line in text
    watchdog.write_text(text.replace(line, "        end else begin", 1))
    assert reset_unknowns(sorted(tmp_path.glob("*.sv")), "reset_planted") > 0


# registers

REGS_EXPECTED = {
    **{f"reset_{a}": v for a, v in enumerate([0, 0, (31 << 10) | 16, 8192, 0, 0, 0, 0])},
    **{f"after_writes_{a}": v for a, v in enumerate([0, 0, (31 << 10) | 16, 8192, 0, 0, 0, 0])},
    "ctrl_mode_only": 0, "div8_mode_only": 0,
    "band_window": (20 << 10) | (5 << 5) | 16,
    "ctrl_started": 3, "div8_started": 1,
    "ctrl_later": 7, "div8_later": 1,
    "status_started": 1 << 4,
    "status_bad_window": (11 << 4) | 4, "searched": 0,
    "status_restart": 2 << 4, "div8_restart": 1,
    "track_status_locked": 256 | (8 << 4) | 1, "track_lock_pin": 1,
    "hold_code_kept": 1, "hold_lock_pin": 1, "hold_lol_pin": 0,
    "track_status_hold": 256 | (9 << 4) | 8 | 1,
    "release_lock_pin": 1,
    "track_status_release": 256 | (8 << 4) | 8 | 1,
    "track_status_reread": 256 | (8 << 4) | 1,
    "track_status_before_slip": 256 | (8 << 4) | 1,
    "slip_lock_pin": 1,
    "track_status_slip": 256 | (8 << 4) | 8 | 1,
    "track_status_slip_reread": 256 | (8 << 4) | 1,
    "long_lock_pin": 0, "long_lol_pin": 1,
    "track_status_long": 256 | (7 << 4) | 8 | 2,
    "done": 1,
}


def test_register_semantics():
    vvp = compile_testbench("nbc_logic_regs_tb", "regs")
    found = parse_summary(run(vvp), REGS_EXPECTED)
    wrong = {key: (found[key], value) for key, value in REGS_EXPECTED.items() if found[key] != value}
    assert not wrong, f"(read, expected): {wrong}"


# tracking path against the cycle model


def words(seed, cycles):
    """Words of a locking loop, then saturation both ways, missing words and larger errors."""
    generator = random.Random(seed)
    found = []
    for cycle in range(cycles):
        if 200 <= cycle < 212 or 300 <= cycle < 305:
            found.append((48, 1 if cycle < 250 else 0, 1))
        elif cycle < 200:
            # within 2 steps with any dither: count 0 either way, or count 1 late
            count = int(generator.random() < 0.2)
            found.append((count, 0 if count else generator.randrange(2), 1))
        elif generator.random() < 0.05:
            found.append((generator.randrange(49), generator.randrange(2), 0))
        else:
            found.append((min(int(abs(generator.gauss(0, 3))), 48), generator.randrange(2), 1))
    return found


@pytest.mark.parametrize("seed,fine_preset,gain", [(1, 8192, 819), (2, 150 * 64 + 33, 1300),
                                               (3, 16300, 819), (4, 60, 819)])
def test_tracking_path_follows_cycle_model(seed, fine_preset, gain):
    vvp = compile_testbench("nbc_logic_track_tb", f"track_{seed}", FINE_PRESET=fine_preset,
                            GAIN_PRESET=gain)
    sequence = words(seed, 400)
    (WORK / f"words_{seed}.txt").write_text("".join(f"{c} {s} {n}\n" for c, s, n in sequence))
    summary = parse_summary(run(vvp, f"+words=words_{seed}.txt", f"+trace=track_{seed}.trace"),
                            ("cycles",))
    assert summary["cycles"] == len(sequence)
    rows = parse_trace((WORK / f"track_{seed}.trace").read_text(), 7)

    model = TrackingModel(fine_preset=fine_preset, gain_preset=gain)
    locked_at = None
    for cycle, (count, sign, new) in enumerate(sequence):
        model.falling()
        model.rising(count, sign, new)
        _, fine, code, dither, boost, lock, error = (int(value) for value in rows[cycle])
        assert error == model.error, f"decoded error at cycle {cycle}"
        assert code == model.code, f"filter code at cycle {cycle}"
        assert fine == model.fine, f"fine at cycle {cycle}"
        assert dither == model.dither, f"dither at cycle {cycle}"
        assert boost == model.boost, f"boost at cycle {cycle}"
        assert lock == model.locked, f"lock at cycle {cycle}"
        if lock and locked_at is None:
            locked_at = cycle
    assert locked_at is not None and locked_at >= 100
    # the cases near the ends of the fine range reach the clamps
    codes = [int(row[2]) for row in rows]
    if fine_preset > 16000:
        assert max(codes) == 16383
    if fine_preset < 100:
        assert min(codes) == 0


# background TDC reads in tracking


def test_background_tdc_reads_keep_the_gains_current():
    # an I period of 22.88 steps is 11.44 steps per DCO period, 91.5 eighths; the preset was 83
    vvp = compile_testbench("nbc_logic_background_tb", "background")
    found = parse_summary(run(vvp), ("tdc", "gain", "kp", "ki", "cal_cycles", "reads", "lock"))
    assert found["cal_cycles"] == 64 and found["reads"] == 64 and found["lock"] == 1
    assert abs(found["tdc"] - 91.5) <= 1
    assert found["gain"] == 819 * found["tdc"] // 83
    assert (found["kp"], found["ki"]) == logic.gains(found["gain"])


# whole sequence around the event-driven model

TOP_HZ, BAND_RATIO, FINE_GAIN, STEP_PS = 4.3e9, 0.97, 0.000625, 30.0


@pytest.fixture(scope="module")
def loop_tb():
    return compile_testbench("nbc_logic_tb", "loop")


def run_loop(vvp, name, **settings):
    plusargs = [f"+{key}={value}" for key, value in settings.items()] + [f"+trace={name}.trace"]
    keys = ("state", "band_fail", "band", "fine_code", "trim_gain", "trim_tdc", "div8", "lock",
            "lol", "lock_ns", "lol_rise_ns", "relock_ns", "lock_with_lol", "lock_drops",
            "band_changes_after_lock", "slips", "cal_fail", "fail_step", "cal", "start_ns", "fail_ns",
            "trims", "counted_gain", "cycles")
    return parse_summary(run(vvp, *plusargs), keys)


def true_gain(summary, ref_hz=1e8):
    """Phase in TDC steps moved by one code held one reference cycle, at the lock point."""
    code = summary["fine_code"] / 64
    relative = FINE_GAIN / (1 + FINE_GAIN * (code - 128))
    return relative * 1e12 / ref_hz / STEP_PS


def decode_error(trace_path):
    """Largest distance in steps between a tracking word as decoded and the phase it measured."""
    rows = parse_trace(trace_path.read_text(), 14)
    found = [abs(row[12] - row[9]) for row in rows if row[5] == 8 and row[13] == 0 and abs(row[9]) < 40]
    if len(found) < 100:
        raise ValueError(f"only {len(found)} tracking words in {trace_path}")
    return max(found)


@pytest.mark.parametrize("mode", [0, 1])
def test_lock_from_reset(loop_tb, mode):
    result = run_loop(loop_tb, f"lock_{mode}", mode=mode, run_us=22)
    assert result["state"] == 8 and result["lock"] == 1 and result["lol"] == 0
    assert result["div8"] == mode
    assert 0 < result["lock_ns"] <= 20000
    assert result["band_fail"] == 0 and result["lock_drops"] == 0
    # the lock code lies in the fine range of the band found, near its centre
    band, code = result["band"], result["fine_code"] / 64
    frequency = TOP_HZ * BAND_RATIO ** band * (1 + FINE_GAIN * (code - 128))
    assert frequency == pytest.approx((32 if mode else 28) * 1e8, rel=2e-4)
    assert abs(code - 128) < 40
    assert result["trim_gain"] / 4096 == pytest.approx(true_gain(result), rel=0.04)
    kp, _ = logic.gains(result["trim_gain"])
    assert kp / 1024 == pytest.approx(2 * math.pi * 0.007 / true_gain(result), rel=0.05)
    # each word decodes to within half a step of its phase, the dither added back included
    assert decode_error(WORK / f"lock_{mode}.trace") <= 0.501


def test_decode_check_sees_the_wrong_dither(tmp_path):
    # deliberate test bug, applied to a copy: the decode adds back the code of the next edge
    for path in logic.synthesis_sources():
        shutil.copy(path, tmp_path / path.name)
    top = tmp_path / "nbc_logic.sv"
    line = "        .dither_applied (dither_applied),"
    assert line in top.read_text()
    top.write_text(top.read_text().replace(line, "        .dither_applied (dither),"))
    vvp = compile_testbench("nbc_logic_tb", "loop_wrong_dither", sorted(tmp_path.glob("*.sv")))
    run_loop(vvp, "wrong_dither", run_us=22)
    assert decode_error(WORK / "wrong_dither.trace") > 0.6


def test_trims_follow_the_tdc_step(loop_tb):
    # a 40 ps step halves nothing in codes but scales G and T by 30/40
    fast = run_loop(loop_tb, "step30", run_us=22)
    slow = run_loop(loop_tb, "step40", run_us=22, step_ps=40.0)
    assert slow["lock"] == 1
    assert slow["trim_gain"] / fast["trim_gain"] == pytest.approx(0.75, rel=0.05)
    assert slow["trim_tdc"] / fast["trim_tdc"] == pytest.approx(0.75, rel=0.04)


def test_target_beyond_the_fine_range_of_the_band_found(loop_tb):
    # bands 14% apart: the search ends on band 3, whose fine range cannot reach the target, so
    # the loop sits at code 0 until the acquisition times out and the centring moves to band 4
    result = run_loop(loop_tb, "band_edge", band_ratio=0.86, top_hz=5.483e9, run_us=22)
    assert result["lock"] == 1 and result["band"] == 4
    assert result["lock_ns"] <= 20000


def test_reference_lost_after_lock(loop_tb):
    result = run_loop(loop_tb, "stop_locked", stop_at_us=16, stop_for_us=3, run_us=30)
    assert 16000 < result["lol_rise_ns"] <= 16200
    assert result["lock_with_lol"] == 0
    assert 0 < result["relock_ns"] - 19000 <= 5000
    assert result["band_changes_after_lock"] == 0
    assert result["lock"] == 1 and result["lol"] == 0


@pytest.mark.parametrize("stop_us", [6.0, 7.3])
def test_reference_lost_before_lock_restarts_the_search(loop_tb, stop_us):
    # the second stop falls in the preset's division, which the restart must abandon
    result = run_loop(loop_tb, f"stop_early_{stop_us}", stop_at_us=stop_us, stop_for_us=3, run_us=35)
    assert stop_us * 1000 < result["lol_rise_ns"] <= stop_us * 1000 + 200
    assert result["lock_ns"] > (stop_us + 3) * 1000 + 7000
    assert result["lock"] == 1 and result["lock_with_lol"] == 0


@pytest.mark.parametrize("name,settings,band", [
    ("beyond_top", dict(ref_hz=1.5e8), 0),
    ("beyond_bottom", dict(ref_hz=0.45e8), 31),
    ("window", dict(ref_hz=0.8e8, window_low=6, window_high=14), None),
])
def test_band_fail(loop_tb, name, settings, band):
    result = run_loop(loop_tb, name, run_us=15, **settings)
    assert result["band_fail"] == 1 and result["state"] == 11
    assert result["lock"] == 0 and result["lock_ns"] == -1
    if band is not None:
        assert result["band"] == band
    else:
        assert not 6 <= result["band"] <= 14


def reach(mode):
    """References at which band 0 at fine 255 and band 31 at fine 0 meet the target."""
    divide = 32 if mode else 28
    top = TOP_HZ * (1 + FINE_GAIN * 127) / divide
    bottom = TOP_HZ * BAND_RATIO ** 31 * (1 - FINE_GAIN * 128) / divide
    return top, bottom


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("end", ["top", "bottom"])
def test_reach_is_judged_at_the_end_of_the_fine_range(loop_tb, mode, end):
    # 1% inside the reach locks on the end band, 1% beyond it sets band_fail there
    top, bottom = reach(mode)
    edge, band = (top, 0) if end == "top" else (bottom, 31)
    inward = 0.99 if end == "top" else 1.01
    inside = run_loop(loop_tb, f"inside_{end}_{mode}", mode=mode, ref_hz=edge * inward, run_us=40)
    assert inside["band_fail"] == 0 and inside["cal_fail"] == 0
    assert inside["state"] == 8 and inside["lock"] == 1 and inside["band"] == band
    # lock within 2,000 reference cycles; these references are 48 to 164 MHz
    assert inside["lock_ns"] - inside["start_ns"] <= 2000 * 1e9 / (edge * inward)
    beyond = run_loop(loop_tb, f"beyond_{end}_{mode}", mode=mode, ref_hz=edge * (2 - inward),
                      run_us=40)
    assert beyond["band_fail"] == 1 and beyond["state"] == 11 and beyond["band"] == band
    assert beyond["lock_ns"] == -1


# bands 2.1% apart and a fine range of 20%, as in the model's example DCO
NARROW_TOP_HZ, NARROW_RATIO, NARROW_GAIN = 3.956e9, 0.979, 0.2 / 255


def narrow_code(band, target_hz):
    return 128 + (target_hz / (NARROW_TOP_HZ * NARROW_RATIO ** band) - 1) / NARROW_GAIN


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("error", [0.037, -0.037])
def test_search_error_ends_centred(loop_tb, mode, error):
    # -3.7% leaves the search two to three bands off, +3.7% one or two
    target = (32 if mode else 28) * 1e8
    nearest = min(range(32), key=lambda band: abs(narrow_code(band, target) - 128))
    result = run_loop(loop_tb, f"search_error_{mode}_{error}", mode=mode, top_hz=NARROW_TOP_HZ,
                      band_ratio=NARROW_RATIO, fine_gain=NARROW_GAIN, search_error=error,
                      run_us=24)
    assert result["lock"] == 1 and result["band_fail"] == 0
    assert result["band"] == nearest
    assert abs(result["fine_code"] / 64 - narrow_code(nearest, target)) < 0.5
    assert result["lock_ns"] - result["start_ns"] <= 20000


def test_late_mode_write_changes_nothing(loop_tb):
    result = run_loop(loop_tb, "late_mode", late_mode=0, run_us=22)
    assert result["div8"] == 1 and result["lock"] == 1


def test_hold_on_a_ramp_keeps_lock_and_band(loop_tb):
    result = run_loop(loop_tb, "hold", hold_at_us=16, hold_for_us=3, drift_per_us=0.002,
                      drift_from_us=16, run_us=30)
    assert result["lock_drops"] == 0 and result["band_changes_after_lock"] == 0
    assert result["slips"] == 1 and result["lock"] == 1


def test_fine_range_run_out_drops_lock(loop_tb):
    # lock falls about 21.6 us, and SETTLE gives up 1024 cycles later with lol kept high
    result = run_loop(loop_tb, "run_out", drift_per_us=0.02, drift_from_us=16, run_us=34)
    assert result["lock"] == 0 and result["lol"] == 1 and result["lock_drops"] == 1
    assert result["lock_with_lol"] == 0
    assert (result["state"], result["cal_fail"], result["fail_step"]) == (11, 1, 3)
    assert cycles_before_fail(WORK / "run_out.trace", 7) == SETTLE_LIMIT + 1


# calibration that cannot succeed

READ_LIMIT, ACQUIRE_LIMIT, SETTLE_LIMIT = 511, 511, 1023
STEP_READS, STEP_ACQUIRE, STEP_TRIM, STEP_SETTLE = range(4)


def cycles_before_fail(trace_path, state):
    """Cycles the sequencer spent in state just before its first FAIL."""
    states = [int(row[5]) for row in parse_trace(trace_path.read_text(), 14)]
    if 11 not in states:
        raise ValueError(f"no FAIL in {trace_path}")
    end = states.index(11)
    begin = end
    while begin > 0 and states[begin - 1] == state:
        begin -= 1
    return end - begin


def assert_cal_fail(result, step):
    assert (result["state"], result["cal_fail"], result["fail_step"]) == (11, 1, step)
    assert result["band_fail"] == 0
    assert result["lock"] == 0 and result["lock_ns"] == -1 and result["lol"] == 0
    assert result["cal"] == 0


@pytest.mark.parametrize("fault", [1, 2, 3, 4], ids=["missing", "zero", "zero_negative", "saturated"])
def test_calibration_reads_that_never_arrive(loop_tb, fault):
    # A zero count with sign 0 decodes to 3 eighths on dither 7, which the first cut took as a
    # read, so it is a case of its own.
    name = f"cal_fault_{fault}"
    result = run_loop(loop_tb, name, cal_fault=fault, run_us=15)
    assert_cal_fail(result, STEP_READS)
    assert cycles_before_fail(WORK / f"{name}.trace", 3) == READ_LIMIT + 1
    assert result["fail_ns"] - result["start_ns"] <= (100 + 408 + READ_LIMIT + 10) * 10


def test_read_check_sees_a_zero_read_taken(tmp_path):
    # deliberate test bug, applied to a copy: an I period read needs only a positive error
    for path in logic.synthesis_sources():
        shutil.copy(path, tmp_path / path.name)
    sequencer = tmp_path / "nbc_logic_sequencer.sv"
    line = "assign good_read = cal_word && !saturated && error >= 10'sd12;"
    assert line in sequencer.read_text()
    sequencer.write_text(sequencer.read_text().replace(line, line.replace(">= 10'sd12", "> 10'sd0")))
    vvp = compile_testbench("nbc_logic_tb", "loop_zero_read", sorted(tmp_path.glob("*.sv")))
    result = run_loop(vvp, "zero_read_taken", cal_fault=3, run_us=15)
    assert not (result["cal_fail"] == 1 and result["fail_step"] == STEP_READS)


def test_start_write_after_a_calibration_failure_restarts(loop_tb):
    result = run_loop(loop_tb, "cal_restart", cal_fault=1, cal_fault_until_us=12, restart_at_us=13,
                      run_us=30)
    assert 9000 < result["fail_ns"] < 11000
    assert result["state"] == 8 and result["lock"] == 1 and result["cal_fail"] == 0
    assert 0 < result["lock_ns"] - 13000 <= 20000


@pytest.mark.parametrize("scale", [0.0, 0.4, 2.5, 10.0])
def test_gain_trim_that_cannot_succeed(loop_tb, scale):
    # 0: G comes out 0; 0.4 and 2.5: G outside half to twice the counted G; 10: the ramp saturates
    result = run_loop(loop_tb, f"trim_{scale}", trim_scale=scale, run_us=22)
    assert_cal_fail(result, STEP_TRIM)
    assert result["trims"] == 3
    assert result["trim_gain"] == result["counted_gain"]
    assert result["fail_ns"] - result["start_ns"] <= 20000


@pytest.mark.parametrize("scale", [0.6, 1.6])
def test_gain_trim_inside_the_window_is_taken(loop_tb, scale):
    result = run_loop(loop_tb, f"trim_{scale}", trim_scale=scale, run_us=22)
    assert result["lock"] == 1 and result["trims"] == 1 and result["cal_fail"] == 0
    assert result["trim_gain"] / 4096 == pytest.approx(scale * true_gain(result), rel=0.04)


@pytest.mark.parametrize("state,step,limit", [(4, STEP_ACQUIRE, ACQUIRE_LIMIT),
                                              (7, STEP_SETTLE, SETTLE_LIMIT)])
def test_loop_that_never_settles(loop_tb, state, step, limit):
    # feedback jitter of 30 ps an edge only in that state keeps most words beyond 2 steps
    name = f"unsettled_{state}"
    result = run_loop(loop_tb, name, noise_state=state, noise_ps=30, run_us=26)
    assert_cal_fail(result, step)
    assert cycles_before_fail(WORK / f"{name}.trace", state) == limit + 1


def test_parsers_refuse_garbled_output():
    with pytest.raises(ValueError):
        parse_summary("cycles = 3\n", ("state",))
    with pytest.raises(ValueError):
        parse_trace("0 1 2\n1 x 2\n", 3)
    with pytest.raises(ValueError):
        parse_trace("0 1\n", 3)
    with pytest.raises(ValueError):
        parse_trace("", 3)
    assert parse_summary("a = 1\nb = -2\nnoise\n", ("a", "b")) == {"a": 1, "b": -2}
