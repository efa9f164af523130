#!/usr/bin/env python3
"""Worst device voltage margin over the last DCO cycles: lv MOS 1.32 V on any terminal pair, HBT Vce 1.6 V."""
import argparse
import itertools
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
from model_soa import devices, read_subcircuits  # noqa: E402
import spice  # noqa: E402

LV_LIMIT = 1.32
VCE_LIMIT = 1.6
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CASES = [(0, 0), (0, 255), (31, 0), (31, 255)]

# the bench top level, as in dco.deck
TOP = """Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
XQcml ib_cml ib_cml 0 0 npn13G2 Nx=1
XQconv ib_conv ib_conv 0 0 npn13G2 Nx=1
Xdco vcc vdd 0 ib_tail ib_latch ib_fine band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 outp outn nbc_dco
Xload vcc 0 outp outn nbc_dco_load
"""


def margins(device_list, waves):
    """Per device the least margin in volts and the terminal pair that sets it."""
    def wave(net):
        if net in ("0", "vss"):
            return None
        if net not in waves:
            raise dco.MeasurementError(f"no waveform for net {net}")
        return waves[net]

    result = []
    for path, model, nets in device_list:
        if model in LV_MODELS:
            worst = None
            for (a, na), (b, nb) in itertools.combinations(zip("dgsb", nets), 2):
                va, vb = wave(na), wave(nb)
                n = len(va if va is not None else vb) if (va is not None or vb is not None) else 1
                diff = [abs((va[i] if va is not None else 0) - (vb[i] if vb is not None else 0)) for i in range(n)]
                peak = max(diff)
                if worst is None or LV_LIMIT - peak < worst[0]:
                    worst = (LV_LIMIT - peak, f"{a}{b}", peak)
            result.append((path, model) + worst)
        elif model == "npn13g2":
            vc, ve = wave(nets[0]), wave(nets[2])
            n = len(vc if vc is not None else ve)
            peak = max((vc[i] if vc is not None else 0) - (ve[i] if ve is not None else 0) for i in range(n))
            result.append((path, model, VCE_LIMIT - peak, "ce", peak))
    if not result:
        raise dco.MeasurementError("no devices to check")
    return sorted(result, key=lambda r: r[2])


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise dco.MeasurementError(f"{path} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise dco.MeasurementError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return {re.sub(r"^v\((.*)\)$", r"\1", n).lower(): v for n, v in columns.items()}


def check(corner, band, fine, temp=None):
    text = (dco.NETLIST / "nbc_bias.spice").read_text() + (dco.NETLIST / "nbc_dco.spice").read_text()
    device_list = devices(read_subcircuits(text), TOP)
    nets = sorted({n for _, _, ns in device_list for n in ns if n != "0"})
    name = f"soa_{corner}_b{band}_f{fine}" + ("" if temp is None else f"_t{temp}")
    workdir = dco.RUNS / name
    start = dco.timing(dco.estimate(band, fine, corner))[2]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"linearize", f"wrdata nodes.txt " + " ".join(f"v({n})" for n in nets)]
    spice.run(dco.deck(corner, band, fine, temp, extra_control=control), workdir, "dco")
    table = read_table(workdir / "nodes.txt")
    keep = [i for i, t in enumerate(table["time"]) if t >= start]
    if len(keep) < 20:
        raise dco.MeasurementError("too few points in the last cycles")
    waves = {n: [v[i] for i in keep] for n, v in table.items()}
    return margins(device_list, waves), str(workdir / "dco.spice")


def job(args):
    return args, check(*args)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    worst_all = None
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        for (corner, band, fine, temp), (result, deck) in pool.map(
                job, [(args.corner, b, f, args.temp) for b, f in CASES]):
            path, model, margin, pair, peak = result[0]
            lv = next(r for r in result if r[1] in LV_MODELS)
            hbt = next(r for r in result if r[1] == "npn13g2")
            print(f"band {band} fine {fine}: worst {path} ({model} {pair} {peak:.3f} V) margin {margin * 1e3:.0f} mV; "
                  f"lv worst {lv[0]} {lv[3]} {lv[2] * 1e3:.0f} mV; hbt worst {hbt[0]} {hbt[2] * 1e3:.0f} mV; {deck}")
            if worst_all is None or margin < worst_all[0]:
                worst_all = (margin, path, band, fine)
    print(f"voltage_margin_mv = {worst_all[0] * 1e3:.1f}")
    print(f"worst_device = {worst_all[1]} at band {worst_all[2]} fine {worst_all[3]}")


if __name__ == "__main__":
    main()
