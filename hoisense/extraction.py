"""Extracted resonator netlist for simulation"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
NET = re.compile(r"[A-Za-z0-9_#.\[\]<>/]+$")


class ExtractionError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(schematic, name):
    """Port order of a subcircuit in the schematic."""
    for line in logical_lines(Path(schematic).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"{schematic} has no subcircuit {name}")


def safe(net):
    """Node name that ngspice reads, for Magic's generated names (m4_65106_n62782#)."""
    if not NET.match(net):
        raise ExtractionError(f"unexpected net name {net!r}")
    return net.replace("#", "_h").replace("[", "_").replace("]", "_").replace("/", "_")


def parameters(words):
    values = OrderedDict()
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ExtractionError(f"unexpected parameter {word!r}")
        values[key.lower()] = value
    return values


def merge(text, ports, name):
    """One subcircuit with the schematic's ports and every group of parallel equal MIM units as one device.

    Units of one group share nets and size, so m = mult = N keeps the total and its mismatch,
    whose spread the kit scales by 1/sqrt(w l mult).
    """
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    ends = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ExtractionError("the extraction must hold exactly one subcircuit")

    body = lines[heads[0] + 1:ends[0]]
    nets = set()
    kept = []
    groups = OrderedDict()
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_")), None)
            if model_at is None or model_at < 3:
                raise ExtractionError(f"device without a kit model: {line!r}")
            terminals = [safe(net) for net in words[1:model_at]]
            model = words[model_at]
            values = parameters(words[model_at + 1:])
            nets.update(terminals)
            if MIM.match(model):
                count = int(values.pop("m", "1"))
                if int(values.pop("mult", str(count))) != count:
                    raise ExtractionError(f"m and mult differ: {line!r}")
                key = (tuple(terminals), model, tuple(values.items()))
                groups[key] = groups.get(key, 0) + count
                continue
            kept.append(" ".join([words[0]] + terminals + [model] + [f"{k}={v}" for k, v in values.items()]))
        elif kind == "C":
            if len(words) < 4:
                raise ExtractionError(f"capacitor without a value: {line!r}")
            terminals = [safe(net) for net in words[1:3]]
            nets.update(terminals)
            kept.append(" ".join([words[0]] + terminals + words[3:4]))
        else:
            raise ExtractionError(f"unexpected element: {line!r}")

    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"ports not in the extraction: {' '.join(missing)}")
    if not groups:
        raise ExtractionError("the extraction holds no MIM unit")

    merged = []
    for number, ((terminals, model, values), count) in enumerate(groups.items()):
        sizes = " ".join(f"{k}={v}" for k, v in values)
        merged.append(f"Xmim{number} {' '.join(terminals)} {model} {sizes} m={count} mult={count}")
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + merged + kept + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="resonator")
    arguments = parser.parse_args(argv)
    try:
        ports = subckt_ports(arguments.schematic, arguments.cell)
        text = merge(arguments.extraction.read_text(), ports, arguments.cell)
    except (OSError, ValueError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    devices = text.count("\nX")
    header = (f"* {arguments.cell}, extracted by Magic from the drawn layout\n"
              f"* Generated by hoisense/extraction.py from {arguments.extraction.name}; parallel MIM units merged\n")
    arguments.output.write_text(header + text)
    print(f"{arguments.output}: {devices} devices after merging MIM units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
