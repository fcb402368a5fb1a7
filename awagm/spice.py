# ----------------------------------------------------------------------------
# spice.py    ngspice runs and the files they write
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Start-up file
# ----------------------------------------------------------------------------

# Write the lines that signoff writes for sky130, less its run's own source
# path, so that the project's runs read the kit's models as sign-off does.
# The kit's own spinit holds the first two.
SPICEINIT = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
    "set norefvalue",
    "set numdgt=10",
)

# Lines of a log that make a run's results worthless. ngspice 45 exits with
# status 1 on a missing include, library section or model, but exits with 0
# after a failed command of the control section.
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)"
    r"|no such command"
    r"|simulation interrupted due to error"
    r"|simulation\(s\) aborted"
    r"|timestep too small"
    r"|can't find model"
    r"|is not available or has zero length",
    re.IGNORECASE)


class SpiceError(Exception):
    pass


def write_spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(SPICEINIT) + "\n")
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Run:
    deck: Path
    log: Path
    text: str

    @property
    def source(self):
        return f"deck {self.deck} (log {self.log})"

    def printed(self, names):
        return read_printed(self.text, names, self.source)


def errors(text):
    """Error lines of a log, each that ends in a colon with the two lines below it."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if ERROR_LINE.search(line):
            following = lines[number + 1:number + 3] if line.rstrip().endswith(":") else []
            found.append(" ".join(part.strip()[:120] for part in [line, *following]))
    return found


def run(deck, text=None, outputs=(), processes=None):
    """Run one deck in its own folder, after writing it when text is given."""
    deck = Path(deck).absolute()
    log = deck.with_suffix(".log")
    if text is not None:
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
    if not deck.is_file():
        raise SpiceError(f"no deck {deck}")
    write_spiceinit(deck.parent)

    # one ngspice process, its log beside the deck
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SpiceError(f"deck {deck}: ngspice is not on the path") from None
        if processes is not None:
            processes.add(process)
        try:
            status = process.wait()
        finally:
            if processes is not None:
                processes.discard(process)
    result = Run(deck, log, log.read_text(errors="replace"))

    # exit status, error lines and files
    if status != 0:
        raise SpiceError(f"{result.source} failed with exit status {status}"
                         + "".join(f": {line}" for line in errors(result.text)[:1]))
    found = errors(result.text)
    if found:
        raise SpiceError(f"{result.source} printed an error: {found[0]}")
    missing = [name for name in outputs if not (deck.parent / name).is_file()]
    if missing:
        raise SpiceError(f"{result.source} wrote no {', '.join(missing)}")
    return result


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------


def read_printed(text, names, source):
    """Values of the named 'name = value' lines that print or echo wrote, each once."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition("=")
        name = name.strip()
        if not separator or name not in names:
            continue
        if name in values:
            raise SpiceError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{source}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"{source}: {name} = {value.strip()} is not finite")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{source}: no printed value of {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------


def read_lines(path):
    """Lines of a file that a deck wrote; a missing or unreadable file fails."""
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise SpiceError(f"no file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: not readable: {error}") from None


def read_wrdata(path, names):
    """Rows of a wrdata file whose header holds exactly the names given."""
    path = Path(path)
    lines = read_lines(path)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceError(f"{path} is empty")

    # header
    if lines[0].split() != list(names):
        raise SpiceError(f"{path}:1: header {lines[0].strip()!r}, expected {' '.join(names)!r}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SpiceError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: a value that is not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} holds a header and no row")
    return np.array(rows)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of name to array."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"no raw file {path}") from None
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SpiceError(f"{path}: no binary section after byte {position}")
        header = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        variables = []
        in_variables = False
        for line in header:
            if in_variables and line.startswith("\t"):
                parts = line.split("\t")
                if len(parts) < 4:
                    raise SpiceError(f"{path}: unparsed variable line {line!r}")
                variables.append(parts[2])
                continue
            in_variables = False
            key, _, value = line.partition(":")
            if key == "Variables":
                in_variables = True
            else:
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: header without variable or point count") from None
        if fields.get("Flags") != "real" or len(variables) != count:
            raise SpiceError(f"{path}: expected {count} real variables, read {len(variables)}")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(data):
            raise SpiceError(f"{path}: truncated after byte {len(data)}")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
        plots.append({name: values[:, column] for column, name in enumerate(variables)})
        position = end
    if not plots:
        raise SpiceError(f"{path} holds no plot")
    return plots


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m awagm.spice",
                                     description="run an ngspice deck in its folder with the kit's start-up file")
    parser.add_argument("deck", type=Path, help="deck, its log written beside it")
    parser.add_argument("--values", nargs="+", default=[], metavar="NAME", help="printed values to report")
    arguments = parser.parse_args(argv)

    try:
        result = run(arguments.deck)
        values = result.printed(arguments.values)
    except SpiceError as error:
        print(f"awagm spice: {error}", file=sys.stderr)
        return 1
    for name in arguments.values:
        print(f"{name} = {values[name]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
