#!/usr/bin/env python3
"""Noise figure and noise shares of the noise bench, with the source referred to 290 K.

ngspice's .noise takes the source resistor's noise at the circuit's temperature, while the
noise factor is defined with the source at 290 K, so the source's part of the output noise is
scaled to 290 K before it is compared: F = 1 + (N_total - N_source) / (N_source * 290 / T).
The bench writes every device's output noise density of its two runs (aux outputs connected,
and open) to noise_parts.txt and noise_parts_open.txt and echoes the circuit's temperature.
This prints nf_db, nf_open_db, aux_nf_cost_db and the shares of the output noise power by block.
"""
import math
import os
import sys
from pathlib import Path

from read_number import Failure, number

T0 = 290.0
# block: the instance path of its resistors in the noise run's part names
BLOCKS = {"tank": "r.xrf.xload.", "transformer": "r.xrf.xxfmr.", "degeneration": "r.xrf.xdeg."}


def noise_factor(total, source, kelvin):
    if total <= 0 or source <= 0 or kelvin <= 0:
        raise Failure(f"noise powers and temperature must be positive: {total}, {source}, {kelvin} K")
    if total < source:
        raise Failure(f"the output noise {total} is less than the source's part {source}")
    return 1 + (total - source) / (source * T0 / kelvin)


def read_values(text, what):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise Failure(f"{what}: unreadable line '{line.strip()}'")
        values[words[0]] = number(words[2], words[0])
    return values


def device_powers(parts):
    """Output noise power of each device, from the densities that ngspice names onoise_DEVICE."""
    powers = {}
    for name, density in parts.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        # a resistor's thermal and flicker parts repeat its own total
        if not device.endswith(("_thermal", "_1overf")):
            powers[device] = density ** 2
    return powers


def shares(parts, source):
    if "onoise_spectrum" not in parts or f"onoise_{source}" not in parts:
        raise Failure(f"the noise run lacks onoise_spectrum or onoise_{source}")
    total = parts["onoise_spectrum"] ** 2
    powers = device_powers(parts)
    out = {"source": parts[f"onoise_{source}"] ** 2}
    for block, prefix in BLOCKS.items():
        found = [power for device, power in powers.items() if device.startswith(prefix)]
        if not found:
            raise Failure(f"the noise run has no resistor under {prefix}")
        out[block] = sum(found)
    out["core"] = total - sum(out.values())
    return total, out


def figures(log, parts, parts_open):
    temperature = read_values("\n".join(line for line in log.splitlines() if line.startswith("temp_c =")), "run.log")
    if "temp_c" not in temperature:
        raise Failure("the noise run printed no temp_c")
    kelvin = temperature["temp_c"] + 273.15
    total, blocks = shares(read_values(parts, "noise_parts.txt"), "rrf")
    open_values = read_values(parts_open, "noise_parts_open.txt")
    if "onoise_spectrum" not in open_values or "onoise_rrf_b" not in open_values:
        raise Failure("the open run lacks onoise_spectrum or onoise_rrf_b")
    nf = 10 * math.log10(noise_factor(total, blocks["source"], kelvin))
    nf_open = 10 * math.log10(noise_factor(open_values["onoise_spectrum"] ** 2,
                                           open_values["onoise_rrf_b"] ** 2, kelvin))
    result = {"nf_db": nf, "nf_open_db": nf_open, "aux_nf_cost_db": nf - nf_open}
    for block, power in blocks.items():
        result[f"noise_{block}_pct"] = 100 * power / total
    return result


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        texts = [(folder / name).read_text() for name in ("run.log", "noise_parts.txt", "noise_parts_open.txt")]
        result = figures(*texts)
    except FileNotFoundError as error:
        print(f"error: {error.filename} is missing", file=sys.stderr)
        return 1
    except Failure as error:
        print(f"error: {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
