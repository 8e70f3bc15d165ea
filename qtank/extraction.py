import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device(line):
    """Nodes, model and parameters of one extracted transistor line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"unparsed device line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = OrderedDict()
    for word in words[6:]:
        key, separator, text = word.partition("=")
        if not separator:
            raise NetlistError(f"unparsed parameter {word!r} in {line!r}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line!r}")
    return name, [drain, gate, source, bulk], model, parameters


def is_transistor(line):
    """True for an instance with four nodes and a model before its parameters,
    false for one with two nodes (cap_cmim), which is kept as it is."""
    words = line.split()
    positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if positional not in (4, 6):
        raise NetlistError(f"neither a transistor nor a two-terminal device: {line!r}")
    return positional == 6


def schematic_names(lines):
    """Instance names of a schematic's transistors, keyed as merge() groups
    them, so that merged devices keep the names that benches probe."""
    names = {}
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            continue
        if stripped[0].lower() in "xm" and is_transistor(stripped.split("$")[0]):
            name, nodes, model, parameters = device(stripped.split("$")[0])
            drain, gate, source, bulk = nodes
            key = (model, gate, bulk, value(parameters["l"]), frozenset((drain, source)))
            names[key] = None if key in names else name
    return {key: name for key, name in names.items() if name}


def merge(lines, names=None):
    """Merges transistors in parallel (same model, gate, bulk and length, the
    same pair of channel nodes in either order) into one device of summed
    width with one finger each, summing junction areas and perimeters and
    swapping drain and source sums for fingers drawn the other way round.
    Transistors whose four nodes are one net, shorted dummies, are dropped.
    A merged device takes the name of the schematic's device on the same
    nodes where names gives one."""
    header, groups, others, footer = [], OrderedDict(), [], []
    state = "header"
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if state == "header":
            header.append(line)
            if lowered.startswith(".subckt"):
                state = "body"
            continue
        if lowered.startswith(".ends"):
            footer.append(line)
            state = "footer"
            continue
        if state == "footer":
            footer.append(line)
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if (lowered.startswith("x") or lowered.startswith("m")) and is_transistor(stripped):
            name, nodes, model, parameters = device(stripped)
            drain, gate, source, bulk = nodes
            if len(set(nodes)) == 1:
                continue
            key = (model, gate, bulk, value(parameters["l"]), frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, source, parameters))
        else:
            others.append(line)
    if state != "footer":
        raise NetlistError("the netlist has no complete .subckt")

    merged = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk, _, _ = key
        drains = [finger[0] for finger in fingers]
        drain = max(sorted(set(drains)), key=drains.count)
        source = next(finger[1] for finger in fingers if finger[0] == drain)
        first = fingers[0][2]
        totals = dict.fromkeys(("w",) + AREA_KEYS, 0.0)
        count = 0
        for finger_drain, _, parameters in fingers:
            flipped = finger_drain != drain
            totals["w"] += value(parameters["w"])
            for key_name in AREA_KEYS:
                if key_name in parameters:
                    target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_name] if flipped else key_name
                    totals[target] += value(parameters[key_name])
            count += int(round(value(parameters.get("ng", "1"))))
        name = (names or {}).get(key, f"X{index}")
        text = [f"{name} {drain} {gate} {source} {bulk} {model}"]
        for key_name in AREA_KEYS:
            scale, unit = (1e-12, "p") if key_name.startswith("a") else (1e-6, "u")
            text.append(f"{key_name}={totals[key_name] / scale:.6g}{unit}")
        text.append(f"w={totals['w'] / 1e-6:.6g}u l={first['l']} ng={count}")
        rest = [f"{name}={text_value}" for name, text_value in first.items()
                if name not in ("w", "l", "ng") + AREA_KEYS]
        merged.append(" ".join(text + rest))
    return header, merged, others, footer


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m qtank.extraction EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]",
              file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    for path in [source] + [Path(name) for name in argv[2:]]:
        if not path.is_file():
            print(f"error: {path} does not exist", file=sys.stderr)
            return 1
    try:
        names = schematic_names(Path(argv[2]).read_text().splitlines()) if len(argv) == 3 else None
        header, merged, others, footer = merge(source.read_text().splitlines(), names)
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    note = f"* written by python3 -m qtank.extraction from {source.name}, parallel fingers merged"
    target.write_text("\n".join([header[0], note, *header[1:], *merged, *others, *footer]) + "\n")
    print(f"{target}: {len(merged)} devices, {len(others)} other elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
