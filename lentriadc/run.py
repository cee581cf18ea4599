"""Running ngspice on a deck inside a signoff run folder."""

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# logs of decks that several benches run alike, under the hash of everything the deck reads
SHARED_RUNS = Path("build/shared_runs")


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


def ngspice(deck_text, folder, name, shared=False):
    """Write the deck, run ngspice in batch mode in folder, and return its log text.

    With shared, a deck whose text and included files match one already run by another bench
    takes that run's log, which names the folder that ran it.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if not shared:
        return run_deck(deck, log)

    key = deck_key(deck_text, folder)
    store = SHARED_RUNS.resolve()
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = store / f"{key}.log"
        if kept.exists():
            shutil.copyfile(kept, log)
            source = (store / f"{key}.source").read_text().strip()
            (folder / f"{name}.shared").write_text(f"log of the same deck run in {source}\n")
            return log.read_text()
        text = run_deck(deck, log)
        shutil.copyfile(log, kept)
        (store / f"{key}.source").write_text(f"{folder.resolve()}\n")
        return text


def deck_key(deck_text, folder):
    """Hash of a deck with every included file in place and comment lines dropped."""
    digest = hashlib.sha256()

    def add(text, depth, base):
        for line in text.splitlines():
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            match = re.match(r"\.include\s+(\S+)", stripped, re.IGNORECASE)
            if match and depth < 4:
                path = base / match.group(1).strip("'\"")
                if not path.exists():
                    raise SimulationError(f"included file {path} is missing")
                add(path.read_text(errors="replace"), depth + 1, path.parent)
            else:
                digest.update(stripped.encode() + b"\n")

    add(deck_text, 0, Path(folder).resolve())
    return digest.hexdigest()


def run_deck(deck, log):
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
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


def bench_deck(path, root, includes):
    """A bench deck of the project, with the corner's header and netlist after its title."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(root)).replace("../spice/", f"{root}/spice/")
    return "\n".join([lines[0]] + [f".include {item}" for item in includes] + [body, ""])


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
