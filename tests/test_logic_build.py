"""nbc_logic builds: Icarus for d_cosim, Yosys synthesis without latches, instance lines."""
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


def test_yosys_synthesises_without_latches():
    code, log = synthesise(sorted((ROOT / "rtl").glob("*.sv")), "nbc_logic")
    assert code == 0, log[-3000:]
    statistics = log[log.rindex("Printing statistics"):]
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\$_DFF\w*", statistics, re.MULTILINE))
    # integrator 31, residue 6, fine 8, dither 9, calm count 4, synchroniser 2, less constant bits
    assert 50 <= flops <= 62, statistics


def test_latch_check_sees_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch (input logic g, d, output logic q);\n"
                      "    always_latch if (g) q = d;\nendmodule\n")
    code, _ = synthesise([source], "latch")
    assert code != 0


def test_build_cosim_passes_parameters():
    vvp = logic.build_cosim(WORK, MODE=0, BAND_PRESET=5, KP=300)
    assert vvp.is_file() and vvp.suffix == ".vvp"
    assert logic.build_cosim(WORK) != vvp
    # a preset outside its field stops elaboration, which shows the override arrives
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, BAND_PRESET=40)
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, KP=5000)


def test_build_cosim_refuses_bad_arguments():
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, GAIN=3)
    with pytest.raises(logic.BuildError):
        logic.build_cosim(WORK, KP=2.2)


def cosim_lines(vvp, **changes):
    ports = dict(clk="ck", rst_n="rn", tdc_therm=[f"t{k}" for k in range(48)], tdc_sign="sg",
                 band=[f"b{k}" for k in range(5)], fine=[f"f{k}" for k in range(8)],
                 div8="d8", dither=[f"h{k}" for k in range(3)])
    ports.update(changes)
    return logic.cosim_lines(vvp, **ports)


def test_instance_lines_order_and_bridges():
    vvp = logic.build_cosim(WORK)
    lines = cosim_lines(vvp)
    analog_in = re.match(r"alogic_in \[([^\]]*)\] \[([^\]]*)\] logic_adc$", lines[0])
    assert analog_in
    nodes = analog_in.group(1).split()
    assert nodes == ["sg"] + [f"t{k}" for k in range(47, -1, -1)] + ["rn", "ck"]
    assert analog_in.group(2).split()[-1] == "logic_din0"

    analog_out = re.match(r"alogic_out \[([^\]]*)\] \[([^\]]*)\] logic_dac$", lines[4])
    assert analog_out
    assert analog_out.group(2).split() == ["h2", "h1", "h0", "d8"] + \
        [f"f{k}" for k in range(7, -1, -1)] + [f"b{k}" for k in range(4, -1, -1)]

    text = "\n".join(lines)
    assert "in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12" in text
    assert 'd_cosim simulation="ivlng"' in text and "delay=0" in text
    assert "out_low=0 out_high=1.2 out_undef=0.6 t_rise=5e-11 t_fall=5e-11" in text
    assert "in_low={vdd/2}" in "\n".join(logic.cosim_lines(
        vvp, "c", "r", [f"t{k}" for k in range(48)], "s", list("abcde"), list("abcdefgh"), "d",
        list("xyz"), vdd="{vdd}"))


def test_instance_lines_refuse_wrong_widths(tmp_path):
    vvp = logic.build_cosim(WORK)
    with pytest.raises(ValueError):
        cosim_lines(vvp, tdc_therm=[f"t{k}" for k in range(47)])
    with pytest.raises(ValueError):
        cosim_lines(vvp, fine=[f"f{k}" for k in range(7)])
    with pytest.raises(logic.BuildError):
        cosim_lines(tmp_path / "absent.vvp")
