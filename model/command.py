"""Command bench frame"""

import os
import sys

from .blocks import SimulationError
from .params import ParameterError


def report(figures):
    """Print each figure as 'name = value', then the CPU time that ngspice took."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = os.times()
    print(f"model: {usage.children_user + usage.children_system:.0f} CPU-seconds of ngspice", flush=True)


def run(main):
    """Run a bench, and exit non-zero on a failed simulation or a value that cannot be read."""
    try:
        main()
    except (SimulationError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
