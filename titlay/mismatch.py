"""Offset sigma of a device pair from the kit's mismatch models in ngspice."""

import math
import os
import re
import statistics
import tempfile
from concurrent.futures import ThreadPoolExecutor

from titlay import kits
from titlay.bench import BenchError, errors
from titlay.bench import batch as ngspice_batch


class MismatchError(RuntimeError):
    pass


# mismatch library and section of each kit, below $PDK_ROOT
# The combined sky130 library loads several times faster than
# libs.tech/ngspice. Its tt_mm section sets MC_MM_SWITCH=1, which switches
# on the AGAUSS term of every device's threshold shift. The mos_tt_mismatch
# section of sg13g2 loads the devices whose instance draws delvto, factuo,
# w and l with AGAUSS, the first two scaled by 1/sqrt(m W L).
LIBRARIES = {
    "sky130A": ("sky130A/libs.tech/combined/sky130.lib.spice", "tt_mm"),
    "ihp-sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib", "mos_tt_mismatch"),
}

# pair port to bench net, each side diode connected
BENCH_NETS = {"da": "da", "db": "db", "ga": "da", "gb": "db", "tail": "0", "vss": "0"}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

SAMPLE_LINE = re.compile(r"^offset (\d+) (\S+)$")
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def library(kit):
    try:
        kit = kits.load(kit)
    except kits.KitError as error:
        raise MismatchError(str(error)) from None
    if kit.NAME not in LIBRARIES:
        raise MismatchError(f"no mismatch library is known for {kit.NAME}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set, so the mismatch models cannot be found")
    relative, section = LIBRARIES[kit.NAME]
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise MismatchError(f"mismatch library $PDK_ROOT/{relative} does not exist")
    return path, section


def pair_name(subcircuit):
    """Name of the pair subcircuit, after checking its ports.

    The pair is the last .subckt in the text, because the netlist writes
    any period subcircuits before the top one.
    """
    found = SUBCKT_LINE.findall(subcircuit)
    if not found:
        raise MismatchError("the pair netlist has no .subckt")
    name, ports = found[-1]
    if sorted(ports.split()) != sorted(BENCH_NETS):
        raise MismatchError(f"pair {name} has ports {ports.split()}, "
                            f"the bench needs {' '.join(BENCH_NETS)}")
    return name, ports.split()


def bench(subcircuit, kit, current):
    name, ports = pair_name(subcircuit)
    path, section = library(kit)
    nets = " ".join(BENCH_NETS[port] for port in ports)
    return (f"* {name} offset bench\n"
            f".lib \"{path}\" {section}\n"
            f".include pair.spice\n"
            f"Xpair {nets} {name}\n"
            f"Ia 0 da dc {current:g}\n"
            f"Ib 0 db dc {current:g}\n"
            f".end\n")


def runner(count, seed):
    """Control deck that seeds, loads the bench and redraws it per sample.

    A seed set in .spiceinit does not reach the model parameters, so the
    seed is set here before the bench is read. Each mc_source reads the
    bench again and draws new mismatch values.
    """
    return (f"* offset samples\n"
            f".control\n"
            f"setseed {seed}\n"
            f"source bench.spice\n"
            f"let sample = 0\n"
            f"dowhile sample < {count}\n"
            f"  if sample > 0\n"
            f"    mc_source\n"
            f"  end\n"
            f"  op\n"
            f"  let offset = v(da) - v(db)\n"
            f"  echo \"offset $&sample $&offset\"\n"
            f"  destroy all\n"
            f"  let sample = sample + 1\n"
            f"end\n"
            f"quit\n"
            f".endc\n"
            f".end\n")


def parse_offsets(output, count):
    """The count offsets echoed by the runner, in order.

    Any ngspice error, a garbled or missing sample line, or two equal
    samples raises, so a failed run never reads as a small offset.
    """
    found = errors(output)
    if found:
        raise MismatchError(f"ngspice reported {found[0]!r}")

    offsets = []
    for line in output.splitlines():
        if not line.startswith("offset"):
            continue
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            raise MismatchError(f"unreadable sample line {line!r}")
        index, text = match.groups()
        if int(index) != len(offsets):
            raise MismatchError(f"sample {index} arrived where sample {len(offsets)} was due")
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"sample {index} has no number ({text!r})") from None
        if not math.isfinite(value):
            raise MismatchError(f"sample {index} is {text}")
        offsets.append(value)

    if len(offsets) != count:
        raise MismatchError(f"ngspice gave {len(offsets)} samples, {count} were asked for")
    if len(set(offsets)) != len(offsets):
        raise MismatchError("two samples are equal, so mismatch was not drawn again")
    return offsets


def run(subcircuit, kit, count, seed, folder, current=200e-6, ngspice="ngspice"):
    """One ngspice process drawing count samples in its own folder."""
    files = {
        ".spiceinit": SPICEINIT,
        "pair.spice": subcircuit,
        "bench.spice": bench(subcircuit, kit, current),
        "runner.spice": runner(count, seed),
    }
    try:
        _, output, _ = ngspice_batch(files, "runner.spice", ngspice, folder=folder, kit=kit)
    except BenchError as error:
        raise MismatchError(str(error)) from None
    return parse_offsets(output, count)


def offset_samples(subcircuit, kit="sky130A", samples=24, seed=1, per_run=6,
                   workers=None, current=200e-6, ngspice="ngspice"):
    """Offset VGS(a) - VGS(b) of a diode connected pair, one value per sample.

    The samples are split into runs of per_run samples, run k seeded with
    seed + k, so the values do not depend on how many runs go at once.
    """
    if samples < 2:
        raise MismatchError(f"{samples} samples give no sigma")
    counts = [min(per_run, samples - start) for start in range(0, samples, per_run)]
    workers = workers or min(len(counts), os.cpu_count() or 1)

    with tempfile.TemporaryDirectory(prefix="titlay_mismatch_") as folder:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(run, subcircuit, kit, count, seed + index,
                                os.path.join(folder, f"run{index}"), current, ngspice)
                    for index, count in enumerate(counts)]
            offsets = [value for job in jobs for value in job.result()]

    if len(set(offsets)) != len(offsets):
        raise MismatchError("two runs gave equal samples, so their seeds drew the same values")
    return offsets


def sigma(offsets):
    value = statistics.stdev(offsets)
    if not value > 0:
        raise MismatchError("offset sigma is zero, so mismatch was not switched on")
    return value


def within_ratio(first, second, limit=1.5):
    """True when the larger sigma is at most limit times the smaller."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise MismatchError(f"sigma {value!r} cannot be compared")
    return max(first, second) / min(first, second) <= limit
