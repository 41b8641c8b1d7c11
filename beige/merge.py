import argparse
import sys
from pathlib import Path

# each junction key and its twin on the other side of the channel
JUNCTIONS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
TITLE = "* {cell}, extracted by Magic, parallel fingers merged with m by python3 -m beige.merge (generated, do not edit)"


class MergeError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined, numbered from the first line of each card."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_value(text, number):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    body = text.lower()
    try:
        if body[-1:] in scale:
            return float(body[:-1]) * scale[body[-1]]
        return float(body)
    except ValueError:
        raise MergeError(f"line {number}: {text!r} is not a number") from None


def parse_device(line, number):
    fields = line.split()
    nets = fields[1:5]
    if len(fields) < 6 or any("=" in net for net in nets) or "=" in fields[5]:
        raise MergeError(f"line {number}: expected name, four nets and a model: {line!r}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"line {number}: {field!r} is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"line {number}: device {fields[0]} has no {key}")
    if parameters.get("m", "1") != "1" or parameters.get("ng", "1") != "1":
        raise MergeError(f"line {number}: device {fields[0]} is already multiplied")
    return {"name": fields[0], "nets": dict(zip("dgsb", nets)), "model": fields[5], "parameters": parameters,
            "line": number}


def device_key(device):
    """Fingers in parallel share model, gate, bulk, sizes and the unordered pair of channel nets."""
    nets = device["nets"]
    sizes = tuple(sorted((key, value) for key, value in device["parameters"].items()
                         if key not in JUNCTIONS))
    return device["model"], nets["g"], nets["b"], tuple(sorted((nets["d"], nets["s"]))), sizes


def merged_card(group):
    first = group[0]
    totals = {key: 0.0 for key in JUNCTIONS}
    for device in group:
        # a finger drawn the other way round brings its drain junction to the first finger's source
        flipped = device["nets"]["d"] != first["nets"]["d"]
        for key in JUNCTIONS:
            into = JUNCTIONS[key] if flipped else key
            totals[into] += parse_value(device["parameters"].get(key, "0"), device["line"])
    count = len(group)
    nets = first["nets"]
    words = [first["name"], nets["d"], nets["g"], nets["s"], nets["b"], first["model"]]
    for key, value in first["parameters"].items():
        if key not in totals:
            words.append(f"{key}={value}")
    words += [f"{key}={totals[key] / count:.6g}" for key in ("ad", "pd", "as", "ps")]
    words.append(f"m={count}")
    return " ".join(words)


def merge(text, cell):
    """The extracted netlist of cell with each set of parallel fingers as one instance with m."""
    lines = logical_lines(text)
    header = [line for _, line in lines if line.lower().startswith(f".subckt {cell.lower()} ")]
    if len(header) != 1:
        raise MergeError(f"expected one .subckt {cell}, found {len(header)}")
    groups, others, inside, ended = {}, [], False, False
    for number, line in lines:
        lower = line.lower()
        if not line or line.startswith("*"):
            continue
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            ended = inside
            inside = False
            continue
        if not inside:
            raise MergeError(f"line {number}: {line!r} outside the subcircuit")
        if lower[0] == "x":
            device = parse_device(line, number)
            groups.setdefault(device_key(device), []).append(device)
        elif lower[0] == "c" and len(line.split()) == 4:
            parse_value(line.split()[3], number)
            others.append(line)
        else:
            raise MergeError(f"line {number}: only devices and capacitors are expected: {line!r}")
    if not ended:
        raise MergeError(f"no .ends for {cell}")
    if not groups:
        raise MergeError(f"{cell} has no devices")
    cards = [merged_card(group) for group in groups.values()]
    fingers = sum(len(group) for group in groups.values())
    body = [TITLE.format(cell=cell), f"* {fingers} fingers as {len(cards)} instances, {len(others)} capacitors kept",
            header[0], *cards, *others, f".ends {cell}", ""]
    return "\n".join(body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beige.merge")
    parser.add_argument("source", type=Path, help="Magic's extracted netlist, one instance a finger")
    parser.add_argument("target", type=Path)
    parser.add_argument("--cell", default="csf_core")
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise MergeError(f"{args.source} is missing")
        text = merge(args.source.read_text(), args.cell)
    except MergeError as error:
        print(f"error: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"wrote {args.target}: {text.splitlines()[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
