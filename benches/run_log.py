"""Figures that a deck printed in its run.log, for the post scripts."""

import os
import re
from pathlib import Path


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise FileNotFoundError("SIGNOFF_DIR is not a folder; run under signoff")
    return Path(folder)


def printed(folder, name):
    """The last value printed as 'name = number' in the deck's run.log."""
    text = (folder / "run.log").read_text(errors="replace")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not values:
        raise ValueError(f"run.log has no line '{name} = number'")
    return float(values[-1])
