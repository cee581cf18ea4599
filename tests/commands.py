import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    """{name: value} of the "name = value" lines that a module prints."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found
