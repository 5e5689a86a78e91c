"""Deck runs for command benches"""

import os
import re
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
    """Write the run folder's start-up file once.

    Runs side by side share the folder, and an ngspice that is starting may be reading the file,
    so it is never rewritten in place: a new text goes to a temporary file that is then renamed.
    """
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f".spiceinit.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def deck_body(path, replace=None):
    """A bench deck without its title line, with $ROOT and any given lines replaced."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines).replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"{path}: no line '{old}' to replace")
        text = text.replace(old, new)
    return text


def write_deck(name, title, body, env):
    folder = env["folder"]
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{body}\n")
    print(f"running ngspice on {deck}", flush=True)
    return deck, folder / f"{name}.log"


def check_log(deck, log, returncode):
    """Refuse a failed run, an error in the deck's control lines, which ngspice prints and then goes on past,
    an operating point that fell back to a transient, which leaves latches undefined, and a starting point
    on a node that the circuit lacks, which ngspice only warns of."""
    text = log.read_text(errors="replace")
    if returncode != 0 or "simulation(s) aborted" in text or "Error:" in text and "doAnalyses" in text:
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}); see {log}")
    if error := re.search(r"(?m)^\s*Error\b.*$", text):
        raise SimulationError(f"{log}: '{error[0].strip()}' in the ngspice log")
    for failure in OP_FAILURES:
        if failure.lower() in text.lower():
            raise SimulationError(f"{log}: '{failure}' in the ngspice log")
    if missing := re.search(r"(?im)^warning\s*:\s*(?:ic|nodeset) on non-existent node.*$", text):
        raise SimulationError(f"{log}: {missing[0].strip()}")


def run(name, title, body, env):
    """Run one deck in the signoff run folder; return the folder."""
    deck, log = write_deck(name, title, body, env)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["folder"], stdout=handle,
                                stderr=subprocess.STDOUT)
    check_log(deck, log, result.returncode)
    return env["folder"]


def sparse_body(body):
    """The deck with SPARSE in place of KLU on its option lines."""
    option = re.compile(r"(?im)^(\s*\.?options?\b[^\n]*?\s)klu\b")
    if not option.search(body):
        raise SimulationError("the deck sets no klu option, so a SPARSE run would be the same run")
    return option.sub(r"\1sparse", body)


def run_solved(name, title, body, env):
    """Run a deck with KLU and, if its operating point or its run fails, once more with SPARSE.

    The second run has its own deck and log (NAME_sparse), so that the KLU log stays. A deck that
    ngspice did not get as far as simulating is not run again. Returns the solver that gave the record.
    """
    try:
        run(name, title, body, env)
    except SimulationError as error:
        log = env["folder"] / f"{name}.log"
        if "Doing analysis" not in (log.read_text(errors="replace") if log.is_file() else ""):
            raise
        print(f"{error}; {name} runs again with SPARSE as {name}_sparse", flush=True)
        run(f"{name}_sparse", title, sparse_body(body), env)
        print(f"{name}: SPARSE gave the record, after KLU failed (see {log.name})", flush=True)
        return "SPARSE"
    print(f"{name}: KLU gave the record", flush=True)
    return "KLU"
