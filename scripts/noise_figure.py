#!/usr/bin/env python3
"""Noise figure of the noise bench with the source referred to 290 K.

ngspice's .noise takes the source resistor's noise at the circuit's temperature, while the
noise factor is defined with the source at 290 K, so the source's part of the output noise is
scaled to 290 K before it is compared: F = 1 + (N_total - N_source) / (N_source * 290 / T).
The bench echoes the output noise powers and the circuit's temperature; this prints nf_db,
nf_open_db (the copy with the aux outputs open) and aux_nf_cost_db.
"""
import math
import os
import sys
from pathlib import Path

from read_number import Failure, number

T0 = 290.0
NAMES = ("temp_c", "noise_total", "noise_source", "noise_total_open", "noise_source_open")


def noise_factor(total, source, kelvin):
    if total <= 0 or source <= 0 or kelvin <= 0:
        raise Failure(f"noise powers and temperature must be positive: {total}, {source}, {kelvin} K")
    if total < source:
        raise Failure(f"the output noise {total} is less than the source's part {source}")
    return 1 + (total - source) / (source * T0 / kelvin)


def read_figures(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in NAMES:
            found[words[0]] = number(words[2], words[0])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise Failure(f"the noise run printed no {', '.join(missing)}")
    return found


def figures(text):
    values = read_figures(text)
    kelvin = values["temp_c"] + 273.15
    nf = 10 * math.log10(noise_factor(values["noise_total"], values["noise_source"], kelvin))
    nf_open = 10 * math.log10(noise_factor(values["noise_total_open"], values["noise_source_open"], kelvin))
    return {"nf_db": nf, "nf_open_db": nf_open, "aux_nf_cost_db": nf - nf_open}


def main(argv):
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        result = figures(log.read_text())
    except FileNotFoundError:
        print(f"error: {log} is missing", file=sys.stderr)
        return 1
    except Failure as error:
        print(f"error: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
