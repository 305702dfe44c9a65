"""The number reading that the run records share."""
import math


class Failure(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise Failure(f"{what}: {text!r} is not a finite number")
    return value
