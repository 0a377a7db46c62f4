"""Running ngspice from a command bench and reading what it writes."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """A simulation that did not run, or wrote something that cannot be read."""


def prepare(folder):
    """Put the kit's ngspice start-up file, one thread a run, into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SpiceError(f"no ngspice start-up file at {kit}")
    shutil.copyfile(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def run(folder, name, text):
    """Write a deck and run it in batch mode; its log is NAME.log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"{name}: ngspice did not finish ({error})") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise SpiceError(f"{name}: {line.strip()}")
    return log


def read_raw(path):
    """Read an ASCII raw file of one plot into {name: array}; complex plots give complex arrays."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1]
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SpiceError(f"{path}: not an ASCII raw file ({error})") from error
    complex_values = "complex" in flags
    tokens = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        tokens.extend(fields[1:] if len(tokens) % count == 0 else fields)
    if len(tokens) != count * points:
        raise SpiceError(f"{path}: {len(tokens)} values for {count} vectors of {points} points")
    try:
        if complex_values:
            parsed = [complex(*map(float, token.split(","))) for token in tokens]
        else:
            parsed = [float(token) for token in tokens]
    except (TypeError, ValueError) as error:
        raise SpiceError(f"{path}: unparsed value ({error})") from error
    table = np.array(parsed).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def with_params(text, values):
    """A deck with the defaults of some .param or .csparam entries replaced; each must be set exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.(?:cs)?param\b.*?\b{re.escape(name)}=)(\S+)", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise SpiceError(f"the deck has no single .param default for {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", text)
    return text


def signoff_paths():
    """The header and cells files that signoff names for this run."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SpiceError(f"{key} names no file")
        paths.append(Path(value).resolve())
    return paths


def signoff_deck(text, root=None, header=None):
    """A bench deck with the signoff header and cells included after its title line.

    header: another header file in place of signoff's, such as one without mismatch.
    """
    paths = signoff_paths()
    if header is not None:
        paths[0] = Path(header).resolve()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(root or Path.cwd()))
    return f"{title}\n.include {paths[0]}\n.include {paths[1]}\n{body}"


def with_reltol(deck, reltol):
    """The deck with reltol set after the header's options, which it overrides.

    Past 2^-21 s (477 ns) the time's rounding step reaches 1e-22 s, and with a 1 ps step limit
    ngspice then lands on the LO sources' breakpoints in steps of that size, which the receiver
    cannot converge. Breakpoints closer than 1e-18 s are taken as one.
    """
    lines = deck.splitlines()
    index = max(number for number, line in enumerate(lines) if line.startswith(".include"))
    lines.insert(index + 1, f".option reltol={reltol:g} minbreak=1e-18")
    return "\n".join(lines) + "\n"
