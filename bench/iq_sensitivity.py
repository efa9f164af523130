#!/usr/bin/env python3
"""I/Q skew sensitivity to the offset of single devices of the divider, from one skew run of bench/iq_skew.py.

Each device (or group of fingers) gets a deterministic offset in a copy of the run's deck: a
series source on the gate of a MOS (threshold), on the base of an npn13G2 (Vbe) or a longer
rppd body (resistance). The skew is measured at the CMOS outputs and at the CML outputs i and q.
The spread of each device is the kit's mismatch parameter for its size, so the product of the
two is its share of the skew's sigma.
"""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402

# Pelgrom coefficients of the kit's mismatch sections (sg13g2_moslv_mismatch.lib, sg13g2_hbt_mod_
# mismatch.lib, resistors_mod_mismatch.lib): threshold mV um, npn13G2 area 10 % at any Nx, rppd
# sheet % um and edges um^1.5.
NMOS_VTH_MV_UM = 3.9
PMOS_VTH_MV_UM = 2.2
HV_NMOS_VTH_MV_UM = 7.0
HV_PMOS_VTH_MV_UM = 4.5
HBT_AREA = 0.10
RPPD_SHEET_PCT_UM = 1.5
RPPD_EDGE_UM = 0.01
BOLTZMANN_Q = 8.617e-5

MOS_STEP_V = 0.010
HBT_STEP_V = 0.005
RPPD_STEP = 0.01

SAVED = ["v(dco_p)", "v(dco_n)", "v(i_cmos)", "v(q_cmos)", "v(xdiv.i)", "v(xdiv.in)", "v(xdiv.q)", "v(xdiv.qn)"]


class SensitivityError(RuntimeError):
    pass


def devices(netlist):
    """Device cards of a flat subcircuit text: name, nets, model and parameters."""
    found = []
    for line in netlist.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0][0] in "xX":
            continue
        for index, token in enumerate(tokens[1:], start=1):
            if "=" in token:
                break
        else:
            index = len(tokens)
        nets, model = tokens[1:index - 1], tokens[index - 1]
        found.append({"name": tokens[0], "nets": nets, "model": model.lower(), "params": tokens[index:],
                      "line": line})
    return found


def select(cards, selector):
    """The cards that a selector names: {"name": N}, {"model": M, "nets": [...]} or a MOS by
    {"model": M, "gate": G, "channel": C, "other": D} (other is optional)."""
    chosen = []
    for card in cards:
        if "name" in selector:
            if card["name"].lower() == selector["name"].lower():
                chosen.append(card)
            continue
        if "nets" in selector:
            if selector["model"] in card["model"] and set(selector["nets"]) <= set(card["nets"]):
                chosen.append(card)
            continue
        if selector["model"] not in card["model"] or len(card["nets"]) != 4:
            continue
        drain, gate, source, _ = card["nets"]
        if gate == selector["gate"] and selector["channel"] in (drain, source):
            if "other" not in selector or selector["other"] in (drain, source):
                chosen.append(card)
    return chosen


def parameter(card, key):
    for token in card["params"]:
        name, _, value = token.partition("=")
        if name.lower() == key:
            return spice_number(value)
    raise SensitivityError(f"{card['name']} has no {key}")


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise SensitivityError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise SensitivityError(f"unknown scale in {text}")
    return float(match.group(1)) * scale[suffix]


def sigma(cards, temp_c):
    """Spread of the group's offset in the unit of its step: volts for MOS and HBT, a share for rppd."""
    model = cards[0]["model"]
    if model.startswith("sg13_lv"):
        area = sum(parameter(c, "w") * parameter(c, "l") * 1e12 for c in cards)
        coefficient = NMOS_VTH_MV_UM if "nmos" in model else PMOS_VTH_MV_UM
        return coefficient * 1e-3 / math.sqrt(area)
    if model.startswith("sg13_hv"):
        area = sum(parameter(c, "w") * parameter(c, "l") * 1e12 for c in cards)
        coefficient = HV_NMOS_VTH_MV_UM if "nmos" in model else HV_PMOS_VTH_MV_UM
        return coefficient * 1e-3 / math.sqrt(area)
    if model.startswith("npn13g2"):
        # one area draw a device, so a group of n devices in parallel spreads by 1/sqrt(n)
        return BOLTZMANN_Q * (temp_c + 273.15) * HBT_AREA / math.sqrt(len(cards))
    if model == "rppd":
        w, l = (parameter(cards[0], k) * 1e6 for k in ("w", "l"))
        share = math.sqrt((RPPD_SHEET_PCT_UM / 100) ** 2 / (w * l) + (RPPD_EDGE_UM / w) ** 2 / l
                          + (RPPD_EDGE_UM / l) ** 2 / w)
        return share / math.sqrt(len(cards))
    raise SensitivityError(f"no mismatch rule for model {model}")


def perturbed(netlist, cards, step, tag):
    """The netlist with the group offset by step: gate or base lowered (NMOS, npn13G2) or raised
    (PMOS) by step volts, or an rppd body longer by the share step."""
    names = {c["name"] for c in cards}
    lines, sources = [], []
    for line in netlist.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] not in names:
            lines.append(line)
            continue
        card = next(c for c in cards if c["name"] == tokens[0])
        if card["model"] == "rppd":
            lines.append(" ".join(re.sub(r"^(l=)(\S+)$", lambda m: f"l={spice_number(m.group(2)) * (1 + step):.6g}",
                                         t, flags=re.IGNORECASE) for t in tokens))
            continue
        node = f"sens_{tag}_{tokens[0].lower()}"
        drive = tokens[2]
        tokens[2] = node
        sign = -1 if card["model"] in ("sg13_lv_pmos", "sg13_hv_pmos") else 1
        sources.append(f"Vsens_{tag}_{tokens[0]} {drive} {node} DC {sign * step:g}")
        lines.append(" ".join(tokens))
    if len(sources) + sum(c["model"] == "rppd" for c in cards) != len(cards):
        raise SensitivityError(f"not every device of {tag} was found in the netlist")
    text = "\n".join(lines)
    end = text.rfind(".ends")
    if end < 0:
        raise SensitivityError("the netlist has no .ends")
    return text[:end] + "\n".join(sources) + "\n" + text[end:]


def label_is_resistor(label, groups):
    return any(s.get("model") == "rppd" for s in groups[label])


def skews(folder, settle, cycles, level):
    data = measure.read_wrdata(Path(folder) / "skew.txt", SAVED)
    time = data["time"]
    ring = data["v(dco_p)"] - data["v(dco_n)"]
    cmos = quadrature.quadrature_skew(time, ring, data["v(i_cmos)"], data["v(q_cmos)"], level, settle, cycles)
    cml = quadrature.quadrature_skew(time, ring, data["v(xdiv.i)"] - data["v(xdiv.in)"],
                                     data["v(xdiv.q)"] - data["v(xdiv.qn)"], 0.0, settle, cycles)
    return cmos["skew_s"] * 1e12, cml["skew_s"] * 1e12


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a nominal skew run (skew.spice, cells.spice)")
    parser.add_argument("groups", help="JSON file: label to selector lists")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--settle", type=int, default=4)
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    run = Path(args.run).resolve()
    deck = (run / "skew.spice").read_text()
    cells = (run / "cells.spice").read_text()
    start = cells.find(".subckt nbc_div4 ")
    stop = cells.find(".ends nbc_div4", start)
    if start < 0 or stop < 0:
        raise SensitivityError(f"no inline nbc_div4 in {run / 'cells.spice'}")
    stop += len(".ends nbc_div4")
    netlist = cells[start:stop]
    cards = devices(netlist)
    groups = json.loads(Path(args.groups).read_text())
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    def job(label, selectors, sign):
        chosen = [c for s in selectors for c in select(cards, s)]
        if not chosen:
            raise SensitivityError(f"{label}: no device matched")
        rppd = chosen[0]["model"] == "rppd"
        step = RPPD_STEP if rppd else (HBT_STEP_V if chosen[0]["model"].startswith("npn") else MOS_STEP_V)
        tag = re.sub(r"\W", "_", label)
        folder = spice.prepare(out / f"{tag}_{'p' if sign > 0 else 'm'}")
        text = cells[:start] + perturbed(netlist, chosen, sign * step, tag) + cells[stop:]
        (folder / "cells.spice").write_text(text)
        body = deck.replace(str(run / "cells.spice"), str(folder / "cells.spice"))
        body = re.sub(r"^\.save .*$", f".save {' '.join(SAVED)}", body, flags=re.MULTILINE)
        body = re.sub(r"^wrdata skew.txt .*$", f"wrdata skew.txt {' '.join(SAVED)}", body, flags=re.MULTILINE)
        log = spice.run(body, folder, "skew")
        cmos, cml = skews(folder, args.settle, args.cycles, args.vdd / 2)
        return label, sign, step, sigma(chosen, args.temp), len(chosen), cmos, cml, spice.run_statistics(log)["cpu_seconds"]

    tasks = [(label, selectors, sign) for label, selectors in groups.items() for sign in (1, -1)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda t: job(*t), tasks))
    rows = {}
    for label, sign, step, spread, count, cmos, cml, cpu in results:
        rows.setdefault(label, {"step": step, "sigma": spread, "devices": count, "cpu": 0.0,
                                "unit": "%" if step == RPPD_STEP and label_is_resistor(label, groups) else "mV"})
        rows[label]["p" if sign > 0 else "m"] = (cmos, cml)
        rows[label]["cpu"] += cpu
    total = 0.0
    print(f"{'group':24} {'n':>2} {'ps/unit (CMOS)':>15} {'ps/unit (CML)':>14} {'sigma':>9} {'share ps':>9} {'CML ps':>7}")
    for label, row in rows.items():
        slope = (row["p"][0] - row["m"][0]) / (2 * row["step"])
        slope_cml = (row["p"][1] - row["m"][1]) / (2 * row["step"])
        share = slope * row["sigma"]
        total += share ** 2
        row.update(slope=slope, slope_cml=slope_cml, share_ps=share, share_cml_ps=slope_cml * row["sigma"])
        unit = row["unit"]
        scale = 100 if unit == "%" else 1000
        spread = row["sigma"] * scale
        print(f"{label:24} {row['devices']:2d} {slope / scale:12.3f}/{unit:2} {slope_cml / scale:11.3f}/{unit:2} "
              f"{spread:7.3f}{unit:2} {share:9.3f} {slope_cml * row['sigma']:7.3f}")
    print(f"root sum of squares of the listed groups: {math.sqrt(total):.3f} ps")
    print(f"CPU of the runs: {sum(r['cpu'] for r in rows.values()):.1f} s")
    (out / "sensitivity.json").write_text(json.dumps(rows, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
