# ----------------------------------------------------------------------------
# standin_deck.py    runs a testbench search around a stand-in circuit
# ----------------------------------------------------------------------------

import re
import subprocess
import tempfile
from pathlib import Path


def run(title, standin, lines, search):
    """{name: value} of the 'offset_...' lines that ngspice printed, and its output.

    A value that is not a number (a search prints 'failed') is kept as text."""
    deck = [title, f".include {standin}", *lines, f".include {search}", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "search.sp"
        path.write_text("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(offset_\w+) = (\S+)$", output, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures, output
