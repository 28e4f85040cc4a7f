import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class RunError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set")
    return Path(folder)


def prepare(folder):
    """The run folder's .spiceinit; decks reach the project through $ROOT, which ngspice expands."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(body, header, netlist, params=None):
    """A deck with the corner's header and the cells' netlist after its title, and its .param lines overridden."""
    lines = body.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    params = dict(params or {})
    for line in lines[1:]:
        words = line.split()
        if words and words[0] == ".param":
            kept = []
            for item in words[1:]:
                name = item.split("=")[0]
                kept.append(f"{name}={params.pop(name)}" if name in params else item)
            line = ".param " + " ".join(kept)
        out.append(line)
    if params:
        raise RunError(f"no .param line sets {', '.join(sorted(params))}")
    return "\n".join(out) + "\n"


def ngspice(folder, name, body, params=None):
    """Run one deck in the run folder; any ngspice error fails the run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(body, header, netlist, params))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": str(ROOT)})
    text = log.read_text(errors="replace")
    failed = failures(text)
    if done.returncode != 0 or failed:
        raise RunError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(failed[:3])}")
    return text


def failures(text):
    """Lines of an ngspice log that void the run: errors, fatal messages and aborted analyses.

    A transient that stops at "timestep too small" prints no error line, and the deck goes on to
    write the cut record, so the abort itself must fail the run."""
    failed = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or "fatal" in lower or "simulation aborted" in lower \
                or "simulation(s) aborted" in lower:
            failed.append(line.strip())
    return failed


def instance(text, subckt):
    """The one instance of a subcircuit in a netlist, with its continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][0].lower() == "x" and words[-1].lower() == subckt.lower():
            found.append(line)
    if len(found) != 1:
        raise RunError(f"{len(found)} instances of {subckt}, not one")
    return found[0]


def tagged(text, tag, count):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise RunError(f"garbled {tag} line: {line}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise RunError(f"garbled {tag} line: {line}") from None
    if not rows:
        raise RunError(f"no {tag} line")
    return np.array(rows)
