"""nbc_logic builds: Yosys synthesis without latches, Icarus for d_cosim, instance lines."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

WORK = ROOT / "runs" / "logic" / "build"


def synthesise(sources, top):
    """Generic Yosys synthesis; returns (exit code, log) with the latch check applied."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_slang --top {top} {' '.join(str(path) for path in sources)}; "
              f"synth -top {top}; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*; "
              "stat")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def cell_counts(log):
    statistics = log[log.rindex("Printing statistics"):]
    total = int(re.search(r"^\s*(\d+)\s+cells$", statistics, re.MULTILINE).group(1))
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_DFF\w*", statistics, re.MULTILINE))
    return total, flops


def test_synthesis_sources_leave_out_the_wrapper():
    names = [path.name for path in logic.synthesis_sources()]
    assert "nbc_logic.sv" in names and "nbc_logic_cosim.sv" not in names
    assert logic.sources()[-1].name == "nbc_logic_cosim.sv"


def test_yosys_synthesises_without_latches():
    code, log = synthesise(logic.synthesis_sources(), "nbc_logic")
    assert code == 0, log[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log
    total, flops = cell_counts(log)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "cells.txt").write_text(f"{total} cells, {flops} flops\n")
    # the registers of the plan less constant bits, with the filter's gains registered in both
    # gears and the trim's ramp codes: about 790 flops
    assert 600 <= flops <= 900, (total, flops)
    assert total < 14000


def test_latch_check_sees_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch (input logic g, d, output logic q);\n"
                      "    always_latch if (g) q = d;\nendmodule\n")
    code, _ = synthesise([source], "latch")
    assert code != 0


def test_build_cosim_passes_parameters():
    vvp = logic.build_cosim(WORK, MODE=0, BAND_PRESET=5, GAIN_PRESET=700)
    assert vvp.is_file() and vvp.suffix == ".vvp"
    assert logic.build_cosim(WORK) != vvp
    # a preset outside its field stops elaboration, which shows the override arrives
    for bad in (dict(BAND_PRESET=40), dict(GAIN_PRESET=0), dict(KP=5000), dict(MODE=2)):
        with pytest.raises(logic.BuildError):
            logic.build_cosim(WORK, **bad)


def test_build_cosim_refuses_bad_arguments():
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, GAIN=3)
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, GAIN_PRESET=819.0)
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, INT_PRESET=0)


def cosim_lines(vvp, **changes):
    ports = dict(clk="ck", rst_n="rn", fb_clk="fb", tdc_therm=[f"t{k}" for k in range(48)],
                 tdc_sign="sg", tdc_toggle="tg", band=[f"b{k}" for k in range(5)],
                 fine=[f"f{k}" for k in range(8)], div8="d8", dither=[f"h{k}" for k in range(3)],
                 cal="cl", lock="lk", lol="ll", fine_code=[f"c{k}" for k in range(14)])
    ports.update(changes)
    return logic.cosim_lines(vvp, **ports)


def test_instance_lines_order_and_bridges():
    vvp = logic.build_cosim(WORK)
    lines = cosim_lines(vvp)
    analog_in = re.match(r"alogic_in \[([^\]]*)\] \[([^\]]*)\] logic_adc$", lines[0])
    assert analog_in
    assert analog_in.group(1).split() == ["tg", "sg"] + [f"t{k}" for k in range(47, -1, -1)] + ["fb", "rn", "ck"]
    assert analog_in.group(2).split()[0] == "logic_din52" and analog_in.group(2).split()[-1] == "logic_din0"

    analog_out = re.match(r"alogic_out \[([^\]]*)\] \[([^\]]*)\] logic_dac$", lines[4])
    assert analog_out
    assert analog_out.group(2).split() == [f"c{k}" for k in range(13, -1, -1)] + ["ll", "lk", "cl"] + \
        ["h2", "h1", "h0", "d8"] + [f"f{k}" for k in range(7, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)]

    text = "\n".join(lines)
    assert "in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12" in text
    assert 'd_cosim simulation="ivlng"' in text and "delay=1.5e-10" in text
    assert "out_low=0 out_high=1.2 out_undef=0.6 t_rise=5e-11 t_fall=5e-11" in text
    assert "in_low={vdd/2}" in "\n".join(cosim_lines(vvp, vdd="{vdd}"))
    assert "delay=2e-10" in "\n".join(cosim_lines(vvp, delay=200e-12))


def test_instance_lines_refuse_wrong_widths(tmp_path):
    vvp = logic.build_cosim(WORK)
    with pytest.raises(ValueError):
        cosim_lines(vvp, tdc_therm=[f"t{k}" for k in range(47)])
    with pytest.raises(ValueError):
        cosim_lines(vvp, fine_code=[f"c{k}" for k in range(8)])
    with pytest.raises(ValueError):
        cosim_lines(vvp, delay=2e-9)
    with pytest.raises(logic.BuildError):
        cosim_lines(tmp_path / "absent.vvp")


def test_older_decks_without_toggle():
    # the first loop bench passes KP and KI and no toggle, cal, lock, lol or fine_code
    vvp = logic.build_cosim(WORK, MODE=1, BAND_PRESET=8, FINE_PRESET=8468, KP=227, KI=213)
    lines = logic.cosim_lines(vvp, clk="ck", rst_n="rn", tdc_therm=[f"t{k}" for k in range(48)],
                              tdc_sign="sg", band=[f"b{k}" for k in range(5)],
                              fine=[f"f{k}" for k in range(8)], div8="d8",
                              dither=[f"h{k}" for k in range(3)])
    text = "\n".join(lines)
    assert "rlogic_load_logic_cal logic_cal 0 1meg" in text
    assert lines[0].split("[")[1].split()[0] == "0"
    # a new-form build without a toggle line would never see a word
    with pytest.raises(ValueError):
        logic.cosim_lines(logic.build_cosim(WORK), clk="ck", rst_n="rn",
                          tdc_therm=[f"t{k}" for k in range(48)], tdc_sign="sg",
                          band=[f"b{k}" for k in range(5)], fine=[f"f{k}" for k in range(8)],
                          div8="d8", dither=[f"h{k}" for k in range(3)])
