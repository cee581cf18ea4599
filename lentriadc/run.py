"""Running ngspice on a deck inside a signoff run folder."""

import math
import os
import subprocess
import sys
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, or left no result."""


def environment():
    """The corner and files that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF",
             "SIGNOFF_VCM", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    found = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    # a plain corner has no mismatch sample
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def ngspice(deck_text, folder, name):
    """Write the deck, run ngspice in batch mode in folder, and return its log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    text = log.read_text() if log.exists() else ""
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation aborted" in line.lower()]
    if result.returncode != 0 or failed:
        sys.stderr.write(result.stdout[-2000:])
        raise SimulationError(f"ngspice failed on {deck}: " + ("; ".join(failed[:3]) or
                                                              f"exit {result.returncode}"))
    return text


def figure(name, value):
    print(f"{name} = {value:.6g}")


def named_value(log, name):
    """The number in the last line "name = number" of a log."""
    found = None
    for line in log.splitlines():
        words = line.strip().strip('"').replace("=", " = ").split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise SimulationError(f"garbled line: {line.strip()!r}") from None
    if found is None or not math.isfinite(found):
        raise SimulationError(f"{name} missing from the log")
    return found
