"""Parameter file of the model (JSON, written by the model bench at each corner)."""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

TEMPERATURES_C = (-40.0, 27.0, 105.0)
BANDS = 32
CODES = 256


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or inconsistent."""


@dataclass
class Detail:
    band: int
    temps_c: list
    codes: list
    hz: list  # hz[temperature][code]


@dataclass
class StepResponse:
    """Frequency above the settled value after a one-code step of the fine code, as decaying
    modes: hz[i] exp(-t / tau_s[i]) for each direction."""
    band: int
    codes: list
    rise_hz: list
    rise_tau_s: list
    fall_hz: list
    fall_tau_s: list


@dataclass
class CodeKick:
    """Frequency above the settled value after a change of the fine code, per DAC unit that the
    change switches on: hz[i] exp(-t / tau_s[i]). toggles are the measured toggles it was fitted
    to, each with its codes and excess DCO cycles a toggle."""
    band: int
    temp_c: float
    hz: list
    tau_s: list
    toggles: list

    def excess_cycles_per_unit(self):
        return sum(a * tau for a, tau in zip(self.hz, self.tau_s))


@dataclass
class BiasNoise:
    """Frequency noise of the DCO from its bias lines (Hz/sqrt(Hz), one-sided) at the offsets,
    measured at one band and fine code. hz_per_rthz is every path together, added coherently;
    paths holds each line alone, and groups a set of devices' share of the whole."""
    band: int
    fine: int
    dco_hz: float
    offsets_hz: list
    hz_per_rthz: list
    paths: dict
    groups: dict


@dataclass
class Noise:
    """Noise sources at the slow corner. Either bias or the older white code noise
    (dac_codes_rms) carries the bias lines, never both."""
    dco_offsets_hz: list
    dco_dbc_hz: list
    dac_codes_rms: float | None
    reference_dbc_hz: float
    bias: BiasNoise | None = None


@dataclass
class Parameters:
    corner: str
    temp_c: float
    runs: str
    ref_hz: float
    edges_hz: list  # [band][0 or 1] at fine 0 and 255, corner temperature
    detail: dict  # band -> Detail
    tdc_step_s: float
    tdc_step_by_temp_s: dict  # temperature -> step
    tdc_taps: int
    tdc_span_s: float
    tdc_offset_steps: float
    dither_eighths: int
    divider_delay_s: float
    noise: Noise | None = None
    step_response: StepResponse | None = None
    code_kick: CodeKick | None = None
    source: str = field(default="")


def _get(tree, path, kind=float):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"missing {path}")
        node = node[key]
    return _number(node, path) if kind is float else node


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{path} must be finite")
    return float(value)


def _positive(value, path):
    if value <= 0:
        raise ParameterError(f"{path} must be positive, not {value}")
    return value


def parse_parameters(tree, source=""):
    """Checks a parameter tree and returns Parameters, or raises ParameterError."""
    if not isinstance(tree, dict):
        raise ParameterError("the parameter file must hold one JSON object")

    corner = _get(tree, "corner", kind=None)
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner must be a name")
    temp_c = _get(tree, "temp_c")
    if not -60 <= temp_c <= 150:
        raise ParameterError(f"temp_c {temp_c} is outside -60 to 150 C")
    ref_hz = _positive(_get(tree, "ref_hz"), "ref_hz")

    # DCO band edges
    edges = _get(tree, "dco.edges_hz", kind=None)
    if not isinstance(edges, list) or len(edges) != BANDS:
        raise ParameterError(f"dco.edges_hz must list {BANDS} bands")
    edges_hz = []
    for band, pair in enumerate(edges):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ParameterError(f"dco.edges_hz[{band}] must be [fine 0, fine 255]")
        low, high = (_positive(_number(v, f"dco.edges_hz[{band}]"), f"dco.edges_hz[{band}]") for v in pair)
        if high <= low:
            raise ParameterError(f"dco.edges_hz[{band}]: fine 255 must be faster than fine 0")
        edges_hz.append([low, high])

    # DCO temperature detail
    details = _get(tree, "dco.detail", kind=None)
    if not isinstance(details, list) or not details:
        raise ParameterError("dco.detail must list at least one band")
    detail = {}
    for index, item in enumerate(details):
        where = f"dco.detail[{index}]"
        if not isinstance(item, dict):
            raise ParameterError(f"{where} must be an object")
        band = item.get("band")
        if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band < BANDS:
            raise ParameterError(f"{where}.band must be a band number 0 to 31")
        temps = [_number(t, f"{where}.temps_c") for t in item.get("temps_c", [])]
        codes = [_number(c, f"{where}.codes") for c in item.get("codes", [])]
        if len(temps) != 3 or sorted(temps) != temps or len(set(temps)) != 3:
            raise ParameterError(f"{where}.temps_c must be three rising temperatures")
        if codes != [0.0, 128.0, 255.0]:
            raise ParameterError(f"{where}.codes must be [0, 128, 255]")
        table = item.get("hz")
        if not isinstance(table, list) or len(table) != 3:
            raise ParameterError(f"{where}.hz must have one row per temperature")
        hz = []
        for row_index, row in enumerate(table):
            if not isinstance(row, list) or len(row) != 3:
                raise ParameterError(f"{where}.hz[{row_index}] must have one value per code")
            values = [_positive(_number(v, f"{where}.hz"), f"{where}.hz") for v in row]
            if not values[0] < values[1] < values[2]:
                raise ParameterError(f"{where}.hz[{row_index}] must rise with the code")
            hz.append(values)
        if band in detail:
            raise ParameterError(f"{where}: band {band} is listed twice")
        detail[band] = Detail(band, temps, codes, hz)

    # TDC
    step = _positive(_get(tree, "tdc.step_s"), "tdc.step_s")
    if not 1e-12 <= step <= 200e-12:
        raise ParameterError(f"tdc.step_s {step} is not a TDC step in seconds")
    by_temp = {}
    raw = tree["tdc"].get("step_by_temp_s", {})
    if not isinstance(raw, dict):
        raise ParameterError("tdc.step_by_temp_s must map temperatures to steps")
    for key, value in raw.items():
        try:
            temp = float(key)
        except ValueError:
            raise ParameterError(f"tdc.step_by_temp_s key {key!r} is not a temperature") from None
        by_temp[temp] = _positive(_number(value, "tdc.step_by_temp_s"), "tdc.step_by_temp_s")
    taps = _get(tree, "tdc.taps")
    if taps != int(taps) or not 8 <= taps <= 64:
        raise ParameterError(f"tdc.taps must be a whole number of taps, not {taps}")
    span = _positive(_get(tree, "tdc.span_s"), "tdc.span_s")
    if abs(span / (taps * step) - 1) > 0.1:
        raise ParameterError(f"tdc.span_s {span} disagrees with taps times step_s ({taps * step})")
    offset = _get(tree, "tdc.offset_steps")
    if abs(offset) > 4:
        raise ParameterError(f"tdc.offset_steps {offset} is beyond 4 steps")
    eighths = _get(tree, "tdc.dither_eighths")
    if eighths != 8:
        raise ParameterError("tdc.dither_eighths must be 8, as the logic decodes it")

    delay = _get(tree, "divider.delay_s")
    if not 0 <= delay < 5e-9:
        raise ParameterError(f"divider.delay_s {delay} is outside 0 to 5 ns")

    noise = None
    if "noise" in tree:
        noise = _parse_noise(tree["noise"])
    response = None
    if "step_response" in tree["dco"]:
        response = _parse_step_response(tree["dco"]["step_response"])
    kick = None
    if "code_kick" in tree["dco"]:
        kick = _parse_code_kick(tree["dco"]["code_kick"])

    return Parameters(corner=corner, temp_c=temp_c, runs=str(tree.get("runs", "")), ref_hz=ref_hz,
                      edges_hz=edges_hz, detail=detail, tdc_step_s=step, tdc_step_by_temp_s=by_temp,
                      tdc_taps=int(taps), tdc_span_s=span, tdc_offset_steps=offset,
                      dither_eighths=int(eighths), divider_delay_s=delay, noise=noise,
                      step_response=response, code_kick=kick, source=source)


def _parse_modes(tree, where):
    if not isinstance(tree, dict):
        raise ParameterError(f"{where} must be an object")
    amplitudes, taus = tree.get("hz"), tree.get("tau_s")
    if not isinstance(amplitudes, list) or not isinstance(taus, list) or not amplitudes \
            or len(amplitudes) != len(taus):
        raise ParameterError(f"{where} needs hz and tau_s, one of each per mode")
    amplitudes = [_number(a, f"{where}.hz") for a in amplitudes]
    if any(abs(a) > 1e9 for a in amplitudes):
        raise ParameterError(f"{where}.hz holds a mode beyond 1 GHz")
    taus = [_positive(_number(t, f"{where}.tau_s"), f"{where}.tau_s") for t in taus]
    if any(not 1e-12 <= t <= 1e-6 for t in taus):
        raise ParameterError(f"{where}.tau_s holds a time constant outside 1 ps to 1 us")
    return amplitudes, taus


def _parse_step_response(tree):
    where = "dco.step_response"
    if not isinstance(tree, dict):
        raise ParameterError(f"{where} must be an object")
    band = tree.get("band")
    if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band < BANDS:
        raise ParameterError(f"{where}.band must be a band number 0 to 31")
    codes = tree.get("codes")
    if (not isinstance(codes, list) or len(codes) != 2
            or not all(isinstance(c, int) and not isinstance(c, bool) for c in codes)
            or not 0 <= codes[0] < codes[1] < CODES):
        raise ParameterError(f"{where}.codes must be two rising fine codes")
    rise = _parse_modes(tree.get("rise"), f"{where}.rise")
    fall = _parse_modes(tree.get("fall"), f"{where}.fall")
    return StepResponse(band, codes, *rise, *fall)


def _fine_code(value):
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value < CODES


def _parse_code_kick(tree):
    where = "dco.code_kick"
    if not isinstance(tree, dict):
        raise ParameterError(f"{where} must be an object")
    band = tree.get("band")
    if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band < BANDS:
        raise ParameterError(f"{where}.band must be a band number 0 to 31")
    if "temp_c" not in tree:
        raise ParameterError(f"missing {where}.temp_c")
    temp_c = _number(tree["temp_c"], f"{where}.temp_c")
    if not -60 <= temp_c <= 150:
        raise ParameterError(f"{where}.temp_c {temp_c} is outside -60 to 150 C")
    if "modes" not in tree:
        raise ParameterError(f"missing {where}.modes")
    amplitudes, taus = _parse_modes(tree["modes"], f"{where}.modes")
    # a whole DCO cycle from one of the 255 units means hz or tau_s are in the wrong unit
    excess = sum(a * tau for a, tau in zip(amplitudes, taus))
    if abs(excess) >= 1:
        raise ParameterError(f"{where}.modes give {excess:g} DCO cycles a unit, not a fraction of one")
    toggles = tree.get("toggles")
    if not isinstance(toggles, list):
        raise ParameterError(f"{where}.toggles must list the measured toggles")
    checked = []
    for index, toggle in enumerate(toggles):
        place = f"{where}.toggles[{index}]"
        if not isinstance(toggle, dict):
            raise ParameterError(f"{place} must be an object")
        codes = toggle.get("codes")
        if (not isinstance(codes, list) or len(codes) != 2 or not all(_fine_code(c) for c in codes)
                or codes[0] == codes[1]):
            raise ParameterError(f"{place}.codes must be two different fine codes")
        for name in ("excess_cycles", "pct"):
            if name not in toggle:
                raise ParameterError(f"missing {place}.{name}")
        checked.append({"codes": list(codes),
                        "excess_cycles": _number(toggle["excess_cycles"], f"{place}.excess_cycles"),
                        "pct": _number(toggle["pct"], f"{place}.pct")})
    return CodeKick(band, temp_c, amplitudes, taus, checked)


def _parse_noise(tree):
    if not isinstance(tree, dict):
        raise ParameterError("noise must be an object")
    ring = tree.get("dco_dbc_hz")
    if not isinstance(ring, dict):
        raise ParameterError("missing noise.dco_dbc_hz")
    offsets = [_positive(_number(v, "noise.dco_dbc_hz.offsets_hz"), "noise.dco_dbc_hz.offsets_hz")
               for v in ring.get("offsets_hz", [])]
    levels = [_number(v, "noise.dco_dbc_hz.dbc_hz") for v in ring.get("dbc_hz", [])]
    if len(offsets) < 2 or len(offsets) != len(levels):
        raise ParameterError("noise.dco_dbc_hz needs two or more offsets, each with a level")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ParameterError("noise.dco_dbc_hz.offsets_hz must rise")
    if any(level > -40 for level in levels):
        raise ParameterError("noise.dco_dbc_hz.dbc_hz holds a level above -40 dBc/Hz")
    # older files carry the bias lines as white code noise instead of a spectrum
    bias = dac = None
    if "bias" in tree:
        if "dac_current_noise_codes_rms" in tree:
            raise ParameterError("noise holds both bias and dac_current_noise_codes_rms, which would count "
                                 "the latch line twice")
        bias = _parse_bias(tree["bias"])
    elif "dac_current_noise_codes_rms" in tree:
        dac = _number(tree["dac_current_noise_codes_rms"], "noise.dac_current_noise_codes_rms")
        if dac < 0:
            raise ParameterError("noise.dac_current_noise_codes_rms must not be negative")
    else:
        raise ParameterError("missing noise.bias (or the older noise.dac_current_noise_codes_rms)")
    if "reference_floor_dbc_hz" not in tree:
        raise ParameterError("missing noise.reference_floor_dbc_hz")
    floor = _number(tree["reference_floor_dbc_hz"], "noise.reference_floor_dbc_hz")
    if floor > -100:
        raise ParameterError("noise.reference_floor_dbc_hz above -100 dBc/Hz")
    return Noise(offsets, levels, dac, floor, bias)


def _spectrum(values, size, where):
    if not isinstance(values, list) or len(values) != size:
        raise ParameterError(f"{where} must hold one density for each of the {size} offsets")
    densities = [_number(v, where) for v in values]
    if any(d < 0 for d in densities):
        raise ParameterError(f"{where} holds a negative density")
    if any(d > 1e8 for d in densities):
        raise ParameterError(f"{where} holds a density above 100 MHz/sqrt(Hz), not Hz/sqrt(Hz)")
    return densities


def _parse_bias(tree):
    where = "noise.bias"
    if not isinstance(tree, dict):
        raise ParameterError(f"{where} must be an object")
    band, fine = tree.get("band"), tree.get("fine")
    if not isinstance(band, int) or isinstance(band, bool) or not 0 <= band < BANDS:
        raise ParameterError(f"{where}.band must be a band number 0 to 31")
    if not _fine_code(fine):
        raise ParameterError(f"{where}.fine must be a fine code 0 to 255")
    if "dco_hz" not in tree:
        raise ParameterError(f"missing {where}.dco_hz")
    dco_hz = _number(tree["dco_hz"], f"{where}.dco_hz")
    if not 0.5e9 <= dco_hz <= 10e9:
        raise ParameterError(f"{where}.dco_hz {dco_hz} is not a DCO frequency in Hz")
    offsets = tree.get("offsets_hz")
    if not isinstance(offsets, list) or len(offsets) < 2:
        raise ParameterError(f"{where}.offsets_hz must list two or more offsets")
    offsets = [_positive(_number(v, f"{where}.offsets_hz"), f"{where}.offsets_hz") for v in offsets]
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ParameterError(f"{where}.offsets_hz must rise")
    total = _spectrum(tree.get("hz_per_rthz"), len(offsets), f"{where}.hz_per_rthz")
    found = {}
    for key in ("paths", "groups"):
        entries = tree.get(key, {} if key == "groups" else None)
        if not isinstance(entries, dict) or (key == "paths" and not entries):
            raise ParameterError(f"{where}.{key} must map names to spectra")
        found[key] = {name: _spectrum(values, len(offsets), f"{where}.{key}.{name}")
                      for name, values in entries.items()}
    return BiasNoise(band, fine, dco_hz, offsets, total, found["paths"], found["groups"])


CORNERS = ("tt", "slow", "fast")
PACKAGED = Path(__file__).resolve().parent / "params"


def packaged(corner):
    """Path of the parameter file that the package carries for a corner."""
    if corner not in CORNERS:
        raise ParameterError(f"no packaged parameters for corner {corner!r}; corners: {', '.join(CORNERS)}")
    return PACKAGED / f"{corner}.json"


def resolve(name):
    """A parameter file's path, or a corner name for the packaged file of that corner."""
    return packaged(name) if name in CORNERS and not Path(name).is_file() else Path(name)


def read_tree(path):
    """The JSON tree of a parameter file, unchecked."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None


def load_parameters(path):
    """Reads and checks a parameter file, or the packaged file of a corner name."""
    path = resolve(str(path))
    return parse_parameters(read_tree(path), source=str(path))
