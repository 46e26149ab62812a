"""Run a bench deck with plain ngspice and read the figures it prints."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from titlay import kits


class BenchError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


# start-up file of the run folder, as the sign-off tool sets up its sky130 runs
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

# OSDI models of each kit below $PDK_ROOT, in the order that the kit's own
# libs.tech/ngspice/.spiceinit loads them. The start-up file of the run
# folder loads them after its settings.
OSDI = {
    "ihp-sg13g2": tuple(f"ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
                        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# lines after which the printed figures mean nothing, even with exit code 0
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|^\s*error:"
    r"|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line|^\s*undefined parameter|unable to open"
    r"|too (few|many) parameters for subcircuit|could not find a valid modelname"
    r"|^\s*warning from checkvalid|^\s*warning: (upper|lower) limit|ic on non-existent node"
    r"|^\s*\.?meas(ure)?\b.*\bfailed",
    re.IGNORECASE)


def figures(output):
    """{name: [values]} of every line 'name = number', in the order printed.

    A line of that shape whose value is not a finite number raises, so a
    figure never goes missing without a word.
    """
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.fullmatch(text):
            raise BenchError(f"{name} is printed without a number: {line.strip()!r}", output)
        found.setdefault(name.lower(), []).append(float(text))
    return found


def compose(deck_text, cells=(), header=(), vdd=3.3, temp=27, seed=1):
    """Title, supply, temperature, seed, header lines and cells, then the deck's body."""
    title, _, body = deck_text.partition("\n")

    # ngspice keeps the first seed it reads, so a header can't move this one
    lines = [title, f".param vdd={vdd:g}", f".temp {temp:g}", f".option seed={seed}", *header]
    lines += [f'.include "{Path(cell).resolve()}"' for cell in cells]
    return "\n".join(lines) + "\n" + body


def startup(text, kit=None):
    """The start-up file text followed by an osdi line for each model of the kit.

    Without a kit, or for a kit whose models are all built into ngspice,
    the text comes back unchanged.
    """
    if kit is None:
        return text
    try:
        kit = kits.load(kit)
    except kits.KitError as error:
        raise BenchError(str(error)) from None
    models = OSDI.get(kit.NAME, ())
    if not models:
        return text

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError(f"PDK_ROOT is not set, so the {kit.NAME} OSDI models cannot be found")
    lines = []
    for relative in models:
        path = os.path.join(root, relative)
        if not os.path.isfile(path):
            raise BenchError(f"OSDI model $PDK_ROOT/{relative} does not exist")
        if "'" in path:
            raise BenchError(f"OSDI model path {path!r} holds a quote, which its osdi line can't")
        lines.append(f"osdi '{path}'")
    return text + "\n".join(lines) + "\n"


def errors(output):
    return [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]


def batch(files, deck, ngspice="ngspice", folder=None, result=None, label="", kit=None):
    """Run `ngspice -b deck` in a folder holding the files (name: text) and a start-up file.

    Returns the standard output, the whole output, and with result set the
    text of that file as the deck wrote it (else None). With a kit set, the
    start-up file loads the kit's OSDI models. A missing ngspice, a missing
    OSDI model, an error line, a non-zero exit or a missing result file
    raises.
    """
    prefix = f"{label}: " if label else ""
    files = {".spiceinit": SPICEINIT, **files}
    files[".spiceinit"] = startup(files[".spiceinit"], kit)
    with tempfile.TemporaryDirectory(prefix="titlay_ngspice_") as scratch:
        folder = folder or scratch
        os.makedirs(folder, exist_ok=True)
        for name, text in files.items():
            (Path(folder) / name).write_text(text)

        # The run folder's start-up file stands in for any in $HOME.
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        try:
            done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                                  capture_output=True, text=True, errors="replace")
        except FileNotFoundError:
            raise BenchError(f"{ngspice} is not on PATH") from None

        output = done.stdout + "\n" + done.stderr
        if found := errors(output):
            raise BenchError(f"{prefix}ngspice reported {found[0]!r}", output)
        if done.returncode != 0:
            tail = "\n".join(output.strip().splitlines()[-10:])
            raise BenchError(f"{prefix}ngspice ended with code {done.returncode}\n{tail}", output)
        text = None
        if result is not None:
            path = Path(folder) / result
            if not path.is_file():
                raise BenchError(f"{prefix}ngspice wrote no {result}", output)
            text = path.read_text()
    return done.stdout, output, text


def run(deck, cells=(), header=(), vdd=3.3, temp=27, ngspice="ngspice", seed=1, kit=None):
    """Run the deck once in a folder of its own and return {name: [values]}."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck {deck} does not exist")
    for cell in cells:
        if not Path(cell).is_file():
            raise BenchError(f"cell file {cell} does not exist")

    text = compose(deck.read_text(), cells, header, vdd, temp, seed)
    stdout, output, _ = batch({"deck.sp": text}, "deck.sp", ngspice, label=deck.name, kit=kit)
    values = figures(stdout)
    if not values:
        raise BenchError(f"{deck.name} printed no figure", output)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m titlay.bench",
                                     description="Run a bench deck with ngspice and print its figures.")
    parser.add_argument("deck")
    parser.add_argument("cells", nargs="*", help="netlists of the cells that the deck instantiates")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--lib", nargs=2, action="append", default=[], metavar=("FILE", "SECTION"),
                        help="a model library and its section, for example the kit's tt")
    parser.add_argument("--kit", help="the kit whose OSDI models the start-up file loads")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    header = [f'.lib "{path}" {section}' for path, section in arguments.lib]
    try:
        values = run(arguments.deck, arguments.cells, header, arguments.vdd, arguments.temp,
                     arguments.ngspice, arguments.seed, arguments.kit)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, numbers in values.items():
        for number in numbers:
            print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
