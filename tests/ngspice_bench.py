import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def positive_figure(figures, name, what):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        raise ValueError(f"ngspice printed no value of {name}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {figures[name]} is no {what}")
    return value


# the difference of two figures over the second, refused unless both are positive and finite
def relative_difference(value, reference, names, what):
    for name, figure in zip(names, (value, reference)):
        if not (math.isfinite(figure) and figure > 0):
            raise ValueError(f"{name} {figure} is no {what}")
    return abs(value - reference) / reference


# each run in a folder of its own, where ngspice writes nothing that another run reads
def run_deck(deck, needs=()):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    for path, maker in needs:
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing; {maker} writes it")

    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run([ngspice, "-b", str(Path(deck).resolve())], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


# the corner's section of the kit's model library, with its includes made absolute: ngspice reads a .lib line
# of the combined library in several seconds and the section's own files in a fraction of one
def model_lines(process):
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"{library} is missing")
    lines = library.read_text().splitlines()
    try:
        begin = lines.index(f".lib {process}")
        end = lines.index(f".endl {process}", begin)
    except ValueError:
        raise ValueError(f"{library} has no section {process}") from None
    section = []
    for line in lines[begin + 1:end]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise ValueError(f"{library}: unreadable include {line!r}")
            line = f".include {(library.parent / words[1].strip(chr(34))).resolve()}"
        section.append(line)
    return section
