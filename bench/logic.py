"""Build nbc_logic for ngspice's d_cosim (Icarus) and write its instance lines."""
import hashlib
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "nbc_logic_cosim"
PARAMETERS = ("MODE", "BAND_PRESET", "FINE_PRESET", "INT_PRESET", "KP", "KI")
IVLNG = Path("/usr/local/lib/ngspice/ivlng.so")


class BuildError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BuildError(f"no {TOP}.sv in {RTL}")
    return files


def build_cosim(workdir, **params):
    """Compile the wrapper with the given parameter overrides; returns the .vvp path."""
    if shutil.which("iverilog") is None:
        raise BuildError("iverilog is not on PATH")
    unknown = set(params) - set(PARAMETERS)
    if unknown:
        raise BuildError(f"unknown parameters {sorted(unknown)}; known: {PARAMETERS}")
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise BuildError(f"parameter {key} must be an integer, got {value!r}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tag = ",".join(f"{key}={params[key]}" for key in sorted(params))
    digest = hashlib.sha1(tag.encode()).hexdigest()[:10]
    output = workdir / f"{TOP}_{digest}.vvp"

    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    for key in sorted(params):
        command += ["-P", f"{TOP}.{key}={params[key]}"]
    command += [str(path) for path in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    # Icarus reports its partial support of constant selects in always_comb as "sorry"
    # and builds correctly, so only errors and a missing output count.
    if result.returncode != 0 or not output.is_file():
        raise BuildError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return output


def cosim_lines(vvp, clk, rst_n, tdc_therm, tdc_sign, band, fine, div8, dither,
                name="logic", vdd=1.2, edge=50e-12):
    """SPICE lines for the logic between analog nodes.

    tdc_therm, band, fine and dither are lists of node names, index 0 being bit 0
    (tdc_therm[k] is tap tk). vdd may be a number or a deck expression such as
    "{vdd}". edge sets the output rise and fall times of the DAC bridges.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise BuildError(f"no compiled logic at {vvp}")
    if not IVLNG.is_file():
        raise BuildError(f"no d_cosim Icarus library at {IVLNG}")
    widths = {"tdc_therm": (tdc_therm, 48), "band": (band, 5), "fine": (fine, 8),
              "dither": (dither, 3)}
    for port, (nodes, width) in widths.items():
        if len(nodes) != width:
            raise ValueError(f"{port} needs {width} nodes, got {len(nodes)}")

    # d_cosim maps the first node of a vector port to its most significant bit
    inputs = [tdc_sign] + list(reversed(tdc_therm)) + [rst_n, clk]
    outputs = list(reversed(dither)) + [div8] + list(reversed(fine)) + list(reversed(band))
    din = [f"{name}_din{bit}" for bit in range(50, -1, -1)]
    dout = [f"{name}_dout{bit}" for bit in range(16, -1, -1)]

    threshold = f"{{{vdd.strip('{}')}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"
    high = vdd if isinstance(vdd, str) else f"{vdd:g}"
    return [
        f"a{name}_in [{' '.join(inputs)}] [{' '.join(din)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold} in_high={threshold} "
        "rise_delay=1e-12 fall_delay=1e-12",
        f"a{name} [{' '.join(din)}] [{' '.join(dout)}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="ivlng" '
        f'sim_args=["{vvp.resolve()}"] delay=0',
        f"a{name}_out [{' '.join(dout)}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} out_undef={threshold} "
        f"t_rise={edge:g} t_fall={edge:g}",
    ]
