"""Run folder and figure printing shared by the post steps."""

import os
import sys


def run_folder(program):
    """The folder of the run that signoff hands a post step, or None with a message."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
    return folder


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
