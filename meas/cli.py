"""Argument and exit handling shared by the measurement commands."""

import argparse
import os
import sys
from pathlib import Path

from meas.wrdata import DataError


def parser(name, description):
    result = argparse.ArgumentParser(prog=f"python3 -m meas.{name}", description=description)
    result.add_argument("directory", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding the bench's wrdata files (default $SIGNOFF_DIR)")
    return result


def receiver_parser(name, description, window=True):
    """A parser with the receiver benches' tone and LO, and the start of the fitted window if asked."""
    result = parser(name, description)
    result.add_argument("--rf", type=float, required=True, help="tone frequency in Hz")
    result.add_argument("--lo", type=float, required=True, help="LO frequency in Hz, below the tone")
    if window:
        result.add_argument("--start", type=float, required=True, help="start of the fitted window, in s")
    return result


def run(name, measure, arguments):
    """Print each figure as 'name = number', or a message and a non-zero exit if the input is bad."""
    if arguments.directory is None:
        print(f"meas.{name}: error: no result folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report(f"meas.{name}", lambda: measure(arguments))


def report(program, produce):
    """Print the figures that produce returns, or its DataError and a non-zero exit."""
    try:
        figures = produce()
    except DataError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
