#!/usr/bin/env python3
"""Writes tests/cases/logic_typical.json, the model parameters of the logic bench.

The figures are the typical-corner tables of the DCO, TDC and divider documents:
band edges are interpolated in log frequency between the measured bands 0, 8, 16,
24 and 31, and the temperature detail of every band is scaled from band 8.
"""
import json
import math
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "cases" / "logic_typical.json"

# DCO at 27 C, fine 0 and 255 (doc/dco.md)
MEASURED_BANDS = {0: (3.549e9, 4.258e9), 8: (2.872e9, 3.481e9), 16: (2.349e9, 2.860e9),
                  24: (2.019e9, 2.465e9), 31: (1.838e9, 2.248e9)}

# band 8 over temperature at fine 0, 128 and 255
BAND8_BY_TEMP = {-40: (2.920e9, 3.160e9, 3.424e9), 27: (2.872e9, 3.159e9, 3.481e9),
                 105: (2.796e9, 3.124e9, 3.485e9)}

TDC_STEP_S = 32.9e-12
TDC_OFFSET_S = 6.8e-12
# inverter delay against temperature, about 0.2%/K around 27 C
TDC_STEP_BY_TEMP_S = {-40: 28.5e-12, 27: 32.9e-12, 105: 38.2e-12}
DIVIDER_DELAY_S = 300e-12


def band_edges(band):
    anchors = sorted(MEASURED_BANDS)
    for low, high in zip(anchors, anchors[1:]):
        if low <= band <= high:
            weight = (band - low) / (high - low)
            return [math.exp((1 - weight) * math.log(MEASURED_BANDS[low][k])
                             + weight * math.log(MEASURED_BANDS[high][k])) for k in (0, 1)]
    raise ValueError(band)


def band_detail(band):
    low, high = band_edges(band)
    base = BAND8_BY_TEMP[27]
    rows = []
    for temp in (-40, 27, 105):
        ratios = [BAND8_BY_TEMP[temp][k] / base[k] for k in range(3)]
        middle = low + (high - low) * (base[1] - base[0]) / (base[2] - base[0])
        rows.append([round(f * r) for f, r in zip((low, middle, high), ratios)])
    return {"band": band, "temps_c": [-40, 27, 105], "codes": [0, 128, 255], "hz": rows}


def parameters():
    return {
        "corner": "tt",
        "temp_c": 27,
        "runs": "typical-corner tables of the DCO, TDC and divider documents, written by tests/cocotb/make_params.py",
        "ref_hz": 1.0e8,
        "dco": {"edges_hz": [[round(f) for f in band_edges(b)] for b in range(32)],
                "detail": [band_detail(b) for b in range(32)]},
        "tdc": {"step_s": TDC_STEP_S,
                "step_by_temp_s": {str(t): s for t, s in TDC_STEP_BY_TEMP_S.items()},
                "taps": 48,
                "span_s": 48 * TDC_STEP_S,
                "offset_steps": round(TDC_OFFSET_S / TDC_STEP_S, 3),
                "dither_eighths": 8},
        "divider": {"delay_s": DIVIDER_DELAY_S},
    }


if __name__ == "__main__":
    OUTPUT.write_text(json.dumps(parameters(), indent=1) + "\n")
    print(f"wrote {OUTPUT}")
