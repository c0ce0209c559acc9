"""Figures as the sign-off reads them: one 'name = number' line each, with the run that made it."""

import math


def figure(name, value, run=None):
    if value is None or isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{name} has no measured value")
    print(f"{name} = {float(value):.6g}" + (f"   from {run}" if run else ""), flush=True)


def note(text):
    """A log line that is no figure."""
    print(f"# {text}", flush=True)
