"""Build nbc_logic for ngspice's d_cosim (Icarus) and write its instance lines."""
import hashlib
import json
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "nbc_logic_cosim"
PARAMETERS = ("MODE", "BAND_PRESET", "FINE_PRESET", "GAIN_PRESET", "TDC_PRESET", "KP", "KI", "GEAR",
              "SELF_TOGGLE")
IVLNG = Path("/usr/local/lib/ngspice/ivlng.so")

# the logic's clock-to-output delay: a kit flop and its wire, given to d_cosim
OUTPUT_DELAY = 150e-12

INPUTS = 53
OUTPUTS = 34


class BuildError(RuntimeError):
    pass


def synthesis_sources():
    """The files the flow and the synthesis check read: every nbc_logic*.sv but the wrapper."""
    files = sorted(path for path in RTL.glob("nbc_logic*.sv") if path.stem != TOP)
    if not any(path.stem == "nbc_logic" for path in files):
        raise BuildError(f"no nbc_logic.sv in {RTL}")
    return files


def sources():
    wrapper = RTL / f"{TOP}.sv"
    if not wrapper.is_file():
        raise BuildError(f"no {TOP}.sv in {RTL}")
    return synthesis_sources() + [wrapper]


def trim_words(g_steps, tdc_steps_per_dco_period):
    """TRIM_GAIN and TRIM_TDC register values (GAIN_PRESET, TDC_PRESET) for G and the TDC step."""
    for value in (g_steps, tdc_steps_per_dco_period):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"G and the TDC steps per DCO period must be positive, got {value!r}")
    gain = round(g_steps * 4096)
    tdc = round(tdc_steps_per_dco_period * 8)
    if not 1 <= gain <= 65535 or not 1 <= tdc <= 65535:
        raise ValueError(f"G = {g_steps} or T = {tdc_steps_per_dco_period} does not fit 16 bits")
    return gain, tdc


def gains(gain_preset, kp=0, ki=0):
    """Kp (2.10) and Ki (0.16) as the logic derives them from TRIM_GAIN."""
    kp = kp or min(4095, 184477 // gain_preset)
    ki = ki or (kp * 961 + 512) // 1024
    return kp, ki


def build_cosim(workdir, **params):
    """Compile the wrapper with the given parameter overrides; returns the .vvp path.

    The logic starts in SETTLE at loop closure, with the preset band, code and trims and the
    acquisition gear on for GEAR cycles (100 unless given). KP and KI override the gains derived from GAIN_PRESET,
    and SELF_TOGGLE marks every word new for decks without a tdc_toggle line. A deck that
    passes KP or KI and no GAIN_PRESET gets SELF_TOGGLE, as the first loop bench did.
    """
    if shutil.which("iverilog") is None:
        raise BuildError("iverilog is not on PATH")
    unknown = set(params) - set(PARAMETERS)
    if unknown:
        raise BuildError(f"unknown parameters {sorted(unknown)}; known: {PARAMETERS}")
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise BuildError(f"parameter {key} must be an integer, got {value!r}")
    if ("KP" in params or "KI" in params) and "GAIN_PRESET" not in params:
        params.setdefault("SELF_TOGGLE", 1)

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tag = ",".join(f"{key}={params[key]}" for key in sorted(params))
    digest = hashlib.sha1(tag.encode()).hexdigest()[:10]
    output = workdir / f"{TOP}_{digest}.vvp"

    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    for key in sorted(params):
        command += ["-P", f"{TOP}.{key}={params[key]}"]
    command += [str(path) for path in sources()]
    if output.exists():
        output.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    # Icarus reports its partial support of constant selects in always_comb as "sorry"
    # and builds correctly, so only errors and a missing output count.
    if result.returncode != 0 or not output.is_file():
        raise BuildError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    output.with_suffix(".json").write_text(json.dumps(params, sort_keys=True) + "\n")
    return output


def cosim_lines(vvp, clk, rst_n, tdc_therm, tdc_sign, band, fine, div8, dither,
                fb_clk=None, tdc_toggle=None, cal=None, lock=None, lol=None, fine_code=None,
                name="logic", vdd=1.2, edge=50e-12, delay=OUTPUT_DELAY):
    """SPICE lines for the logic between analog nodes.

    Vector ports are lists of node names, index 0 being bit 0 (tdc_therm[k] is tap tk,
    fine_code is the filter's own 8.6 code). vdd may be a number or a deck expression such
    as "{vdd}". edge sets the output rise and fall times, delay the clock-to-output delay
    that d_cosim puts on every output. fb_clk, tdc_toggle and the outputs cal, lock, lol and
    fine_code may be left out for older decks: fb_clk is then tied low, the outputs go to
    nodes NAME_cal and so on, and the .vvp must have been built with SELF_TOGGLE.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise BuildError(f"no compiled logic at {vvp}")
    if not IVLNG.is_file():
        raise BuildError(f"no d_cosim Icarus library at {IVLNG}")
    if tdc_toggle is None:
        settings = vvp.with_suffix(".json")
        built = json.loads(settings.read_text()) if settings.is_file() else {}
        if not built.get("SELF_TOGGLE"):
            raise ValueError("tdc_toggle is missing and the logic was not built with SELF_TOGGLE")
    if fine_code is None:
        fine_code = [f"{name}_fine_code{bit}" for bit in range(14)]
    widths = {"tdc_therm": (tdc_therm, 48), "band": (band, 5), "fine": (fine, 8),
              "dither": (dither, 3), "fine_code": (fine_code, 14)}
    for port, (nodes, width) in widths.items():
        if len(nodes) != width:
            raise ValueError(f"{port} needs {width} nodes, got {len(nodes)}")
    if not 0 <= delay <= 1e-9:
        raise ValueError(f"output delay {delay} s is outside 0 to 1 ns")

    spare = []
    if fb_clk is None:
        fb_clk = "0"
    toggle = tdc_toggle if tdc_toggle is not None else "0"
    outputs_given = {"cal": cal, "lock": lock, "lol": lol}
    for port, node in outputs_given.items():
        if node is None:
            outputs_given[port] = f"{name}_{port}"
            spare.append(outputs_given[port])
    spare += [node for node in fine_code if node.startswith(f"{name}_fine_code")]

    # d_cosim maps the first node of a vector port to its most significant bit
    inputs = [toggle, tdc_sign] + list(reversed(tdc_therm)) + [fb_clk, rst_n, clk]
    outputs = (list(reversed(fine_code)) + [outputs_given["lol"], outputs_given["lock"],
               outputs_given["cal"]] + list(reversed(dither)) + [div8] + list(reversed(fine))
               + list(reversed(band)))
    din = [f"{name}_din{bit}" for bit in range(INPUTS - 1, -1, -1)]
    dout = [f"{name}_dout{bit}" for bit in range(OUTPUTS - 1, -1, -1)]

    threshold = f"{{{vdd.strip('{}')}/2}}" if isinstance(vdd, str) else f"{vdd / 2:g}"
    high = vdd if isinstance(vdd, str) else f"{vdd:g}"
    lines = [
        f"a{name}_in [{' '.join(inputs)}] [{' '.join(din)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold} in_high={threshold} "
        "rise_delay=1e-12 fall_delay=1e-12",
        f"a{name} [{' '.join(din)}] [{' '.join(dout)}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="ivlng" '
        f'sim_args=["{vvp.resolve()}"] delay={delay:g}',
        f"a{name}_out [{' '.join(dout)}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} out_undef={threshold} "
        f"t_rise={edge:g} t_fall={edge:g}",
    ]
    lines += [f"r{name}_load_{node} {node} 0 1meg" for node in spare]
    return lines
