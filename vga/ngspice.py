import re
import subprocess

from vga.measure import MeasureError


def run(folder, name, text, timeout=900):
    """Write a deck into the run folder, run it in batch and keep its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise MeasureError(f"ngspice failed on {deck.name}, see {name}.log")
    return result.stdout


def tagged(text, tag, count, required=False):
    """Numbers echoed after a tag, one row per line."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != 1 + count:
                raise MeasureError(f"unparsed line: {line!r}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise MeasureError(f"unparsed line: {line!r}") from error
    if required and not rows:
        raise MeasureError(f"no {tag} line in the run's output")
    return rows
