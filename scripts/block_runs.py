"""ngspice runs of the block decks that the command benches write into their run folder."""
import re
import subprocess
from pathlib import Path

from model_fit import BlockError

ROOT = Path.cwd()


def start_deck(folder, name, text):
    """Write one block deck into the run folder and start ngspice on it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    log = open(folder / f"{name}.log", "w")
    return name, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_deck(started):
    """Wait for a deck that start_deck began; its log's text."""
    name, log, process = started
    code = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if code != 0:
        raise BlockError(f"{name}: ngspice ended with {code}, see {log.name}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|Fatal|ERROR)\b|.*simulation\(s\) aborted", line)]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    return text


def run_deck(folder, name, text):
    return finish_deck(start_deck(folder, name, text))
