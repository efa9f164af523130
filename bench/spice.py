"""ngspice runs with the kit's models at one corner of the locked limits."""
import os
import re
import shutil
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nostrobeclock.limits.toml"
KIT_LIB = {"mos": "cornerMOSlv.lib", "moshv": "cornerMOShv.lib", "res": "cornerRES.lib",
           "cap": "cornerCAP.lib", "hbt": "cornerHBT.lib", "dio": "cornerDIO.lib"}


class SimulationError(RuntimeError):
    pass


# runs at a time from this process; None leaves them unbounded
_slots = None


def limit_jobs(count):
    """Let at most count ngspice runs of this process go at once."""
    global _slots
    if count < 1:
        raise ValueError("at least one run at a time")
    _slots = threading.BoundedSemaphore(count)


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return root


# Crossings of the specification's ranges, run once outside CI: each starts from a locked
# corner and changes what the ranges allow, so slow models cold, fast models hot at the low
# supplies, and the passives on the other side of the transistors.
CROSSINGS = {
    "slow-cold": ("slow", {"temp": -40}),
    "fast-hot-low": ("fast", {"temp": 105, "vdd": 1.14, "vcc": 2.375}),
    "slow-passives-fast": ("slow", {"res": "bcs", "cap": "bcs"}),
    "fast-passives-slow": ("fast", {"res": "wcs", "cap": "wcs"}),
}


def corner(name):
    """The corner of the locked limits, or a crossing, as a dict with process, vdd, vcc, temp and model sections."""
    base, changes = CROSSINGS.get(name, (name, {}))
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == base:
            found = dict(entry)
            found["vcc"] = entry.get("params", {}).get("vcc")
            found.update(changes)
            found["name"] = name
            return found
    raise SimulationError(f"unknown corner {name!r}")


def header(name=None, temp=None):
    """Model and supply lines for a deck.

    Under signoff the header it wrote is used as it is. Otherwise one is made from the
    locked corner with the same library sections.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given and name in (None, os.environ.get("SIGNOFF_CORNER")):
        text = Path(given).read_text()
    else:
        found = corner(name or os.environ.get("SIGNOFF_CORNER", "tt"))
        models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
        process = found["process"]
        res = found.get("res", "typ")
        cap = found.get("cap", "typ")
        hbt = found.get("hbt", "typ")
        dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(process, "tt")
        lines = [f"* {found['name']}",
                 f".lib {models / KIT_LIB['mos']} mos_{process}",
                 f".lib {models / KIT_LIB['moshv']} mos_{process}",
                 f".lib {models / KIT_LIB['res']} res_{res}",
                 f".lib {models / KIT_LIB['cap']} cap_{cap}",
                 f".lib {models / KIT_LIB['hbt']} hbt_{hbt}",
                 f".lib {models / KIT_LIB['dio']} dio_{dio}",
                 ".option seed=1",
                 f".temp {found['temp']}",
                 f".param vdd={found['vdd']}",
                 f".param vcc={found['vcc']}"]
        text = "\n".join(lines) + "\n"
    if temp is not None:
        # the last .temp wins
        text += f".temp {temp}\n"
    return text


def cells(blocks):
    """Include lines for the cells: signoff's netlist where it gave one, else the built blocks."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"'
    lines = []
    for block in blocks:
        netlist = ROOT / "build" / "netlist" / f"{block}.spice"
        if not netlist.is_file():
            raise SimulationError(f"{netlist} is missing; run make netlists")
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines)


def stdcells():
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def prepare(workdir):
    """Put the kit's .spiceinit beside the decks, so the PSP and resistor models load."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = source.read_text()
    text += "\nset num_threads=1\n"
    # Runs of one folder start from several threads, and ngspice reads this file as it starts, so
    # it is replaced whole and only when it differs: a file rewritten in place was once read empty,
    # and that run found no PSP model.
    target = workdir / ".spiceinit"
    if not target.is_file() or target.read_text() != text:
        scratch = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        scratch.write_text(text)
        os.replace(scratch, target)
    return workdir


def run(deck_text, workdir, name="deck", timeout=3600, gear=True):
    """Write and run one deck in batch mode. Returns the log text; raises on any error.

    Trapezoidal integration can stop an npn13G2 with a NaN from its self-heating node and a
    time step of 1e-23 s (seen at the fast corner, -40 C). Such a deck is run once more with
    Gear integration, which reads a ring about 0.6 % slower at tt, and its log says so.
    gear=False leaves that to the caller, for a deck of many transients where only one stopped.
    """
    try:
        return _run_once(deck_text, workdir, name, timeout)
    except SimulationError as error:
        if not gear or "Timestep too small" not in str(error) or not re.search(
                r"^\.options method=trap", deck_text, re.MULTILINE):
            raise
    gear = re.sub(r"^\.options method=trap", ".options method=gear", deck_text, flags=re.MULTILINE)
    text = _run_once(gear, workdir, name, timeout)
    note = f"* {name}: trapezoidal integration stopped on a time step too small; this run used method=gear\n"
    (Path(workdir) / f"{name}.log").write_text(note + text)
    return note + text


def _run_once(deck_text, workdir, name, timeout):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = prepare(workdir)
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if _slots:
        _slots.acquire()
    try:
        returncode, cpu = _ngspice(deck, log, env, timeout)
    finally:
        if _slots:
            _slots.release()
    text = log.read_text(errors="replace")
    failed = re.search(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|"
                       r"no such vector|could not find a valid modelname", text, re.MULTILINE)
    if returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-15:])
        reason = "Timestep too small" if "Timestep too small" in text else ""
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}) {reason}:\n{tail}")
    return text + f"\nCPU time of the run (seconds) = {cpu:.2f}\n"


def _ngspice(deck, log, env, timeout):
    """Run ngspice on one deck; returns its exit code and the CPU seconds of that process alone."""
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, env=env)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"ngspice on {deck} ran over {timeout} s")
    return process.returncode, usage.ru_utime + usage.ru_stime


def measures(log_text):
    """Values printed as 'name = number' by .meas, print or echo."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def run_statistics(log_text):
    """Time points and analysis seconds from the 'rusage all' lines of a run."""
    wanted = {"timepoints": r"^Transient timepoints\s*=\s*(\d+)",
              "accepted": r"^Accepted timepoints\s*=\s*(\d+)",
              "iterations": r"^Total iterations\s*=\s*(\d+)",
              "seconds": r"^Total analysis time \(seconds\)\s*=\s*([0-9.]+)",
              "cpu_seconds": r"^CPU time of the run \(seconds\)\s*=\s*([0-9.]+)"}
    found = {}
    for key, pattern in wanted.items():
        match = re.search(pattern, log_text, re.MULTILINE)
        if not match:
            raise SimulationError(f"no '{key}' in the run's usage report")
        found[key] = float(match.group(1))
    if found["cpu_seconds"] <= 0:
        raise SimulationError("the run used no CPU time")
    if found["accepted"] <= 0:
        raise SimulationError("the run accepted no time point")
    found["ms_per_step"] = 1e3 * found["seconds"] / found["accepted"]
    return found
