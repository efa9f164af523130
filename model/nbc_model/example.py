"""Writes the example parameter file of the tests (python3 -m nbc_model.example PATH).

The figures are typical-corner values of the shape the model bench measures: band edges falling
geometrically from 4.26 to 1.84 GHz, a fine range of about 19% that bows by 1.2% over
temperature, a 33 ps TDC step that grows 0.2%/K, and a ring noise of -98 dBc/Hz at 1 MHz.
"""
import json
import sys

TOP_HZ = (3.55e9, 4.26e9)
BOTTOM_HZ = (1.838e9, 2.248e9)
CENTRE_SHAPE = 0.47  # fine 128 between fine 0 and 255
DRIFT = {-40: (1.020, 1.003, 0.984), 27: (1.0, 1.0, 1.0), 105: (0.974, 0.991, 1.002)}
STEP_S = {-40: 28.5e-12, 27: 32.9e-12, 105: 38.2e-12}


def edges(band):
    x = band / 31
    return [TOP_HZ[k] * (BOTTOM_HZ[k] / TOP_HZ[k]) ** x for k in (0, 1)]


def detail(band):
    low, high = edges(band)
    middle = low + CENTRE_SHAPE * (high - low)
    rows = [[round(f * r) for f, r in zip((low, middle, high), DRIFT[t])] for t in (-40, 27, 105)]
    return {"band": band, "temps_c": [-40, 27, 105], "codes": [0, 128, 255], "hz": rows}


def parameters():
    return {
        "corner": "tt",
        "temp_c": 27,
        "runs": "example values written by nbc_model.example, not a measurement",
        "ref_hz": 1.0e8,
        "dco": {"edges_hz": [[round(f) for f in edges(b)] for b in range(32)],
                "detail": [detail(b) for b in range(4, 14)]},
        "tdc": {"step_s": STEP_S[27], "step_by_temp_s": {str(t): s for t, s in STEP_S.items()},
                "taps": 48, "span_s": 48 * STEP_S[27], "offset_steps": 0.0, "dither_eighths": 8},
        "divider": {"delay_s": 3.0e-10},
        "noise": {"dco_dbc_hz": {"offsets_hz": [1e4, 1e5, 1e6, 1e7, 1e8],
                                 "dbc_hz": [-55.0, -77.0, -98.0, -118.0, -138.0]},
                  "dac_current_noise_codes_rms": 0.05,
                  "reference_floor_dbc_hz": -150.0},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nbc_model.example PATH", file=sys.stderr)
        return 2
    with open(argv[0], "w") as handle:
        json.dump(parameters(), handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
