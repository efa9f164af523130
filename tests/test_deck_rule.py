"""One transient a deck: no bench deck has .meas cards beside a control block that calls run."""
import ast
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import cmos  # noqa: E402
import dco  # noqa: E402
import dco_startup  # noqa: E402
import dco_step  # noqa: E402
import div4  # noqa: E402
import divider  # noqa: E402
import iq_skew  # noqa: E402
import loop  # noqa: E402
import model_dco  # noqa: E402
import model_fine_step  # noqa: E402
import model_noise  # noqa: E402
import model_soa  # noqa: E402
import model_tdc  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402


def runs_twice(text):
    """True for a deck with a .meas card outside its control block and a run inside it."""
    cards = control_run = inside = False
    for line in text.splitlines():
        words = line.strip().lower().split()
        if not words:
            continue
        if words[0] == ".control":
            inside = True
        elif words[0] == ".endc":
            inside = False
        elif inside and words[0] == "run":
            control_run = True
        elif not inside and words[0] in (".meas", ".measure"):
            cards = True
    return cards and control_run


# the rule itself

BAD = """* two transients in batch mode
V1 a 0 1
R1 a 0 1k
.tran 1n 10n
.meas tran va find v(a) at=5n
.control
run
.endc
.end
"""


def test_meas_card_beside_a_control_run_is_caught():
    assert runs_twice(BAD)
    assert runs_twice(BAD.upper())
    assert runs_twice(BAD.replace(".meas tran", ".measure tran").replace("\nrun\n", "\n  run\n"))


def test_decks_with_one_transient_pass():
    inside = BAD.replace(".meas tran va find v(a) at=5n\n", "").replace("run\n", "run\nmeas tran va find v(a) at=5n\n")
    assert not runs_twice(inside)
    assert not runs_twice(BAD.replace(".control\nrun\n.endc\n", ""))
    assert not runs_twice(BAD.replace(".meas", "* .meas"))
    # a control tran beside a .meas card ran once, at the CPU of the same deck without the card
    assert not runs_twice(BAD.replace("\nrun\n", "\ntran 1n 10n\n"))


# the writers

# Each is called with small arguments. Those that also run their deck get a spice.run that
# records the deck and stops them, so ngspice is never started here.

class Captured(Exception):
    pass


@pytest.fixture
def recorded(monkeypatch):
    """Decks given to spice.run, which stops the caller instead of starting ngspice."""
    decks = []

    def run(text, workdir, name="deck", *args, **kwargs):
        decks.append(text)
        raise Captured(name)

    monkeypatch.setattr(spice, "run", run)
    return decks


def caught(call, decks):
    with pytest.raises(Captured):
        call()
    assert len(decks) == 1
    return decks[-1]


HEADER = "* header\n.param vdd=1.2\n.param vcc=2.5\n"
FIT = {"band": 16, "preset": 128.0, "codes": [64, 128, 192], "freqs": [2.9e9, 3.0e9, 3.1e9]}
POINT = {"band": 16, "fine": 128, "estimate": 3.0e9}


def tspc(tmp_path, decks):
    return [cmos.tspc_deck("tt", 0.95e9, starts=[(0, 1, 0, 1)], ratios=(7,))[0], cmos.tspc_deck("tt", 0.8e9)[0]]


def with_saves(tmp_path, decks):
    text, _ = cmos.drv_deck("tt")
    return [cmos.with_device_saves(text, cmos.NETLIST / "nbc_drv.spice", "nbc_drv", "drv_nets")[0]]


def noise_nodes():
    return model_noise.ring_nodes(model_soa.cells_text())


def loop_netlist(tmp_path):
    return tmp_path / "cells.spice"


WRITERS = {
    "cmos.control": lambda tmp_path, decks: [cmos.control(1e-9, 1e-12, "w.txt", ["v(a)"], ["x avg v(a) from=0 to=1n"])],
    "cmos.tspc_deck": tspc,
    "cmos.refrx_deck": lambda tmp_path, decks: [cmos.refrx_deck("tt")[0]],
    "cmos.drv_deck": lambda tmp_path, decks: [cmos.drv_deck("tt")[0]],
    "cmos.with_device_saves": with_saves,
    "dco.deck": lambda tmp_path, decks: [dco.deck("tt", 16, 128), dco.deck("slow", 3, 0, divider=True),
                                         dco.deck("tt", 16, 128, extra_control=["print v(outp)"])],
    "dco_step.code_deck": lambda tmp_path, decks: [dco_step.code_deck(
        "fast", 18, dco_step.toggle_schedule(127, 128), 102e-9, 3.2e9, "kick.txt")],
    "dco_step.deck": lambda tmp_path, decks: [dco_step.deck("tt", 3, 120, 128, 3.2e9, "step.txt"),
                                              dco_step.deck("slow", 3, 128, 127, 3.2e9, "step.txt", temp=105)],
    "dco_startup.deck": lambda tmp_path, decks: [dco_startup.deck("tt"), dco_startup.deck("slow", temp=-40, ramp=10e-6)],
    "div4.deck": lambda tmp_path, decks: [div4.deck("tt", cycles=4)[0]],
    "divider.run_deck": lambda tmp_path, decks: [caught(lambda: divider.run_deck(
        "tt", [POINT], tmp_path, "points", "div4"), decks)],
    "divider.deck": lambda tmp_path, decks: [divider.deck("tt", [POINT], "points", "div4", [1.0])[0],
                                             divider.deck("tt", [POINT], "points", "tspc", [1.0])[0]],
    "iq_skew.state_deck": lambda tmp_path, decks: [iq_skew.state_deck("tt", 16, 128, "state", "")],
    "iq_skew.search_deck": lambda tmp_path, decks: [iq_skew.search_deck("tt", 16, 128, "search", "")],
    "iq_skew.skew_deck": lambda tmp_path, decks: [iq_skew.skew_deck("tt", 16, 128, "", 2, 2)],
    "loop.dco_point": lambda tmp_path, decks: [caught(lambda: loop.dco_point(
        HEADER, loop_netlist(tmp_path), tmp_path, 16, 128, 1, {"vbe": 0.8}, 1.2), decks)],
    "loop.receiver_delay": lambda tmp_path, decks: [caught(lambda: loop.receiver_delay(
        HEADER, loop_netlist(tmp_path), tmp_path, 1.2), decks)],
    "loop.bias_state": lambda tmp_path, decks: [caught(lambda: loop.bias_state(
        HEADER, loop_netlist(tmp_path), tmp_path), decks)],
    "loop.deck_state": lambda tmp_path, decks: [caught(lambda: loop.deck_state(
        HEADER, loop_netlist(tmp_path), tmp_path, FIT, 1, {"vbe": 0.8}, 1.2), decks)],
    "loop.settling_deck": lambda tmp_path, decks: [loop.settling_deck(
        HEADER, loop_netlist(tmp_path), "* logic", "v(band0)=0", FIT, 32, 0.5, 0.2e-9, 30e-12, 1e-6, 1.2)],
    "loop.full_deck": lambda tmp_path, decks: [loop.full_deck(
        HEADER, loop_netlist(tmp_path), "* logic", "v(band0)=0", FIT, 0.2e-9, 60e-12, 10, 1.2,
        ".ic v(a)=0", "ten")],
    "loop.dco_state": lambda tmp_path, decks: [caught(lambda: loop.dco_state(
        "* circuit", tmp_path, 16, 128, {"vbe": 0.8}), decks)],
    "model_dco.run": lambda tmp_path, decks: [caught(lambda: model_dco.run(
        model_dco.points_deck("tt", [(16, 128, 3e9)]), tmp_path, "points"), decks)],
    "model_dco.with_shunt": lambda tmp_path, decks: [model_dco.with_shunt(
        model_dco.points_deck("tt", [(16, 128, 3e9)]), 1e9)],
    "model_dco.run_deck": lambda tmp_path, decks: [caught(lambda: model_dco.run_deck(
        "tt", [(16, 128, 3e9)], tmp_path, "points", None, False, 1.0), decks)],
    "model_dco.points_deck": lambda tmp_path, decks: [model_dco.points_deck("tt", [(16, 128, 3e9), (3, 0, 2.2e9)]),
                                                      model_dco.points_deck("fast", [(16, 128, 3e9)], divider=True)],
    "model_fine_step.step_deck": lambda tmp_path, decks: [model_fine_step.step_deck(
        HEADER, f".include {loop_netlist(tmp_path)}", 16, 132, 1, {"vbe": 0.8}, 1.2)],
    "model_noise.isf_deck": lambda tmp_path, decks: [model_noise.isf_deck(
        "tt", 16, 128, 3e9, 2e-9, [1e-9], "isf.txt", noise_nodes())],
    "model_noise.noise_deck": lambda tmp_path, decks: [model_noise.noise_deck(
        "tt", 16, 128, [[0.1] * len(noise_nodes())], noise_nodes(), "node_noise")],
    "model_noise.sensitivity_deck": lambda tmp_path, decks: [model_noise.sensitivity_deck(
        "tt", 16, 128, 3e9, 10e-9, "sense")],
    "model_noise.bias_deck": lambda tmp_path, decks: [model_noise.bias_deck(
        "tt", 16, 128, [0.1] * len(noise_nodes()), noise_nodes(), {"latch": -2e9, "tail": 1.5e9}, "bias")],
    "model_soa.ring_deck": lambda tmp_path, decks: [model_soa.ring_deck("tt", 16, 128, 2, ["dco_p"])],
    "model_soa.operating_point": lambda tmp_path, decks: [caught(lambda: model_soa.operating_point(
        "tt", tmp_path), decks)],
    "model_tdc.step_deck": lambda tmp_path, decks: [model_tdc.step_deck("tt"), model_tdc.step_deck("slow", temp=105)],
    "tdc.deck": lambda tmp_path, decks: [tdc.deck("tt", [0.1e-9, -0.1e-9]),
                                         tdc.deck("slow", [0.3e-9] * 3, cal=[2, 3], tap_hz=1.4e9)],
    "tdc.race_deck": lambda tmp_path, decks: [tdc.race_deck("tt", cycles=2)],
}

def discovered():
    """module.function for every function under bench/ that holds a control block or is named as a deck."""
    found = set()
    for path in sorted(BENCH.glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if not isinstance(node, ast.FunctionDef):
                continue
            texts = [n.value for n in ast.walk(node) if isinstance(n, ast.Constant) and isinstance(n.value, str)]
            if node.name.endswith("deck") or any(".control" in t or ".endc" in t for t in texts):
                found.add(f"{path.stem}.{node.name}")
    return found


def test_every_deck_writer_is_listed():
    found = discovered()
    assert found - set(WRITERS) == set(), "a deck writer without a call in WRITERS"
    assert set(WRITERS) - found == set()


@pytest.mark.parametrize("name", sorted(WRITERS))
def test_one_transient_a_deck(name, tmp_path, recorded):
    decks = WRITERS[name](tmp_path, recorded)
    assert decks
    for text in decks:
        assert ".control" in text.lower() or ".tran" in text.lower()
        assert not runs_twice(text), f"{name} writes .meas cards beside a control run"
