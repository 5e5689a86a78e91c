"""Deck runs for command benches"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Log lines of an operating point that ngspice did not solve as a DC problem
OP_FAILURES = ("could not be simulated", "Transient op", "DC solution failed")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no record."""


def environment():
    """The run folder, header and netlist that signoff hands a command bench."""
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {key: Path(os.environ[variable]) for key, variable in names.items()}


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(path, replace=None):
    """A bench deck without its title line, with $ROOT and any given lines replaced."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines).replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"{path}: no line '{old}' to replace")
        text = text.replace(old, new)
    return text


def run(name, title, body, env):
    """Run one deck in the signoff run folder; return the folder."""
    folder = env["folder"]
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{body}\n")
    print(f"running ngspice on {deck}", flush=True)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error:" in text and "doAnalyses" in text:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")

    # Refuse an operating point that fell back to a transient, which leaves latches undefined
    for failure in OP_FAILURES:
        if failure.lower() in text.lower():
            raise SimulationError(f"{log}: '{failure}' in the ngspice log")
    return folder
