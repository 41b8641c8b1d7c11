import argparse
import json
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from beige import measure, spicerun
from beige.die import BLOCKS, KIT, ROOT, Die, corner_settings, simulator_options
from beige.ngspice import SpiceError

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORE = "csf_core"
HALF = "csf_loop"
ALL = "all"
CORNER = "tt"
BIAS_CODE = 8
# offset codes 15 and 16 straddle zero, and their difference is the die's own trim step
CODES = (15, 16)
TRIM_TEMP = 27
TEMPERATURES = (27, -40, 125)
FIGURES = {"untrimmed": "untrimmed, 27 C", "residual_m40": "residual, -40 C", "residual_125": "residual, 125 C"}
SAMPLES = 30
# the kit's dL sigma for sg13_lv, drawn once a device whatever its area or fingers
LENGTH_STEP_NM = 2.0
NOMINAL = "nominal"
RUN_FOLDER = ROOT / "build" / "shares"
RECORD = "record.json"
# the summed shares and the run with every device on may differ by this many sampling errors, where a
# variance over n samples carries sqrt(2 / (n - 1)) of its value
AGREEMENT_SIGMAS = 3.0


class SharesError(RuntimeError):
    pass


# netlist text

def logical_lines(text):
    """Lines of a netlist with every continuation joined to the line that it continues."""
    lines = []
    last = None
    for raw in text.splitlines():
        if raw.startswith("+") and last is not None:
            lines[last] += " " + raw[1:].strip()
            continue
        lines.append(raw)
        if raw.strip() and not raw.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def words(line):
    line = re.sub(r"\s*=\s*", "=", line.split(";")[0])
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", line)


def instance_model(line):
    """Subcircuit that an instance line calls, or None for any other line."""
    found = words(line)
    if not found or not found[0].lower().startswith("x"):
        return None
    names = [word for word in found if "=" not in word]
    return names[-1].lower() if len(names) > 1 else None


def subcircuits(lines):
    """Name, first and last line index of every subcircuit."""
    found = []
    opened = None
    for index, line in enumerate(lines):
        found_words = [word.lower() for word in words(line)]
        if not found_words:
            continue
        if found_words[0] == ".subckt":
            if len(found_words) < 2:
                raise SharesError(f"line {index + 1} opens a subcircuit with no name")
            if opened is not None:
                raise SharesError(f"line {index + 1} opens a subcircuit inside {opened[0]}")
            opened = (found_words[1], index)
        elif found_words[0] == ".ends":
            if opened is None:
                raise SharesError(f"line {index + 1} closes no subcircuit")
            found.append((opened[0], opened[1], index))
            opened = None
    if opened is not None:
        raise SharesError(f"subcircuit {opened[0]} is never closed")
    return found


def device_name(line):
    return words(line)[0][1:].upper()


def with_mismatch(line, keep):
    if keep:
        return line
    if re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
        return re.sub(r"\bmm_ok\s*=\s*\S+", "mm_ok=0", line, flags=re.IGNORECASE)
    return line.rstrip() + " mm_ok=0"


def half_label(instance):
    # xp and xn of csf_core become the halves P and N
    return instance[1:].upper() if instance.lower().startswith("x") else instance.upper()


# device groups

def read_blocks(folder):
    folder = Path(folder)
    texts = {}
    for block in BLOCKS:
        path = folder / f"{block}.spice"
        if not path.is_file():
            raise SharesError(f"{path} is missing")
        texts[block] = path.read_text()
    return texts


def half_instances(lines):
    """Instance lines of csf_core that call the half circuit, by index."""
    spans = {name: (first, last) for name, first, last in subcircuits(lines)}
    if HALF not in spans:
        raise SharesError(f"{CORE} has no half circuit {HALF}")
    if CORE not in spans:
        raise SharesError(f"the {CORE} netlist has no subcircuit {CORE}")
    first, last = spans[CORE]
    halves = {index: half_label(words(lines[index])[0]) for index in range(first + 1, last)
              if instance_model(lines[index]) == HALF}
    if not halves:
        raise SharesError(f"{CORE} calls no {HALF}")
    if len(set(halves.values())) != len(halves):
        raise SharesError(f"{CORE} calls {HALF} twice under one name")
    return halves, spans


def devices(texts):
    """Every sg13_lv transistor as (group, block, subcircuit, instance), the half devices under their half."""
    found = []
    for block, text in texts.items():
        lines = logical_lines(text)
        spans = subcircuits(lines)
        halves = {}
        if block == CORE:
            halves, _ = half_instances(lines)
        for name, first, last in spans:
            if block == CORE and name == HALF:
                members = [device_name(lines[index]) for index in range(first + 1, last)
                           if instance_model(lines[index]) in MODELS]
                if len(set(members)) != len(members):
                    raise SharesError(f"{HALF} names one device twice")
                for half in halves.values():
                    found += [(f"{member}{half}", block, f"{HALF}_{half.lower()}", member) for member in members]
                continue
            for index in range(first + 1, last):
                if instance_model(lines[index]) in MODELS:
                    member = device_name(lines[index])
                    group = f"{member} of {name}" if block == CORE else block
                    found.append((group, block, name, member))
    if not found:
        raise SharesError("the netlist holds no sg13_lv transistor")
    return found


def groups(texts):
    """Group names in netlist order: every half device, then any other core device, the blocks, and all."""
    names = []
    for group, *_ in devices(texts):
        if group not in names:
            names.append(group)
    return names + [ALL]


def rewrite(texts, group):
    """The four block netlists with mismatch kept in the group only, csf_core with one half circuit per half."""
    found = devices(texts)
    if group != ALL and group not in {entry[0] for entry in found}:
        raise SharesError(f"no device group {group!r} in the netlist")
    keep = {(block, cell, member) for name, block, cell, member in found if group in (ALL, name)}

    result = {}
    for block, text in texts.items():
        lines = logical_lines(text)
        spans = subcircuits(lines)
        halves = half_instances(lines)[0] if block == CORE else {}
        cells = {}
        for name, first, last in spans:
            cells.update({index: name for index in range(first + 1, last)})
        half_end = next((last for name, first, last in spans if name == HALF), None)

        written = []
        for index, line in enumerate(lines):
            if index in halves:
                written.append(re.sub(rf"\b{HALF}\b", f"{HALF}_{halves[index].lower()}", line, flags=re.IGNORECASE))
                continue
            if instance_model(line) in MODELS:
                # the original half circuit stays, unused and without mismatch, so the benches still see a schematic
                line = with_mismatch(line, (block, cells.get(index), device_name(line)) in keep)
            written.append(line)
            if block == CORE and index == half_end:
                written += split_halves(lines, spans, halves, block, keep)
        result[block] = "\n".join(written) + "\n"
    return result


def split_halves(lines, spans, halves, block, keep):
    first, last = next((first, last) for name, first, last in spans if name == HALF)
    written = []
    for half in halves.values():
        cell = f"{HALF}_{half.lower()}"
        written.append("")
        written.append(re.sub(rf"\b{HALF}\b", cell, lines[first], count=1, flags=re.IGNORECASE))
        for line in lines[first + 1:last]:
            if instance_model(line) in MODELS:
                line = with_mismatch(line, (block, cell, device_name(line)) in keep)
            written.append(line)
        written.append(f".ends {cell}")
    return written


def spice_number(text):
    try:
        return spicerun.spice_number(text)
    except ValueError as error:
        raise SharesError(str(error)) from None


def lengthened(texts, group, nanometres=LENGTH_STEP_NM):
    """The netlists with the one half device of the group drawn longer by the given step, every other device as is."""
    found = {name: (block, cell, member) for name, block, cell, member in devices(texts)}
    if group not in found or found[group][0] != CORE or not found[group][1].startswith(f"{HALF}_"):
        raise SharesError(f"{group!r} is not a device of a half of {CORE}")
    _, cell, member = found[group]
    result = rewrite(texts, ALL)
    lines = result[CORE].splitlines()
    first, last = next((first, last) for name, first, last in subcircuits(lines) if name == cell)
    for index in range(first + 1, last):
        if instance_model(lines[index]) in MODELS and device_name(lines[index]) == member:
            fields = words(lines[index])
            lengths = [position for position, word in enumerate(fields) if word.lower().startswith("l=")]
            if len(lengths) != 1:
                raise SharesError(f"{member} of {cell} gives {len(lengths)} lengths")
            length = spice_number(fields[lengths[0]][2:])
            fields[lengths[0]] = f"l={(length * 1e6 + nanometres * 1e-3):.6g}u"
            lines[index] = " ".join(fields)
            break
    result[CORE] = "\n".join(lines) + "\n"
    return result


def write_netlist(source, folder, group, nanometres=None):
    """A copy of the netlist folder with mismatch in one group only, or with the group's device drawn longer, and
    its cells netlist for the benches."""
    source, folder = Path(source), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    texts = read_blocks(source)
    if nanometres is None:
        texts = rewrite(texts, group)
    elif group == NOMINAL:
        texts = rewrite(texts, ALL)
    else:
        texts = lengthened(texts, group, nanometres)
    for block, text in texts.items():
        (folder / f"{block}.spice").write_text(text)
    cells = folder.parent / "cells.spice"
    cells.write_text("".join(texts[block] + "\n" for block in BLOCKS))
    return folder, cells


def write_header(folder, seed):
    """Mismatch libraries and seed selected as the sign-off command selects them, or the plain libraries for no
    seed."""
    corner = corner_settings(CORNER)
    models = KIT / "libs.tech/ngspice/models"
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    drawn = "" if seed is None else "_mismatch"
    text = "\n".join([
        f"* {CORNER} {NOMINAL if seed is None else f'sample {seed}'}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}{drawn}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}{drawn}",
        f".lib {models / 'cornerRES.lib'} res_{res}{drawn}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}{drawn}",
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}{drawn}",
        f".lib {models / 'cornerDIO.lib'} dio_{process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option {'' if seed is None else f'seed={seed} '}{simulator_options()}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ""])
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path, float(corner["vdd"]), float(corner["temp"])


# one sample, in its own process

def measure_sample(group, seed, folder, netlist):
    die = Die(CORNER, folder, netlist)
    die.set_bias(BIAS_CODE)
    offsets = {}
    for temperature in TEMPERATURES:
        die.session.set_temp(temperature)
        offsets[str(temperature)] = {str(code): die.offset_mv(code) for code in CODES}
    record = {"group": group, "seed": seed, "bias_code": BIAS_CODE, "offsets_mv": offsets}
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1) + "\n")


def run_sample(group, seed, base, netlist, cells):
    folder = Path(base) / (NOMINAL if seed is None else f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd, temp = write_header(folder, seed)
    arguments = ["beige.shares", "--measure", group, "--folder", str(folder), "--netlist", str(netlist)]
    environment = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temp))
    try:
        record = spicerun.run_measure(arguments + ([] if seed is None else ["--seed", str(seed)]), folder,
                                      folder / RECORD, f"{group}, {run_name(seed)}", environment)
    except spicerun.RecordError as error:
        raise SharesError(str(error)) from None
    return check(record, group, seed)


def run_name(seed):
    return NOMINAL if seed is None else f"seed {seed}"


def load_record(path, group, seed):
    try:
        record = spicerun.read_record(path, f"{group}, {run_name(seed)}")
    except spicerun.RecordError as error:
        raise SharesError(str(error)) from None
    return check(record, group, seed)


def check(record, group, seed):
    """A sample's record, refused unless it is the expected one and every offset is there and finite."""
    try:
        if record["group"] != group or record["seed"] != seed:
            raise SharesError(f"{group}, {run_name(seed)}: the record is of {record['group']}, "
                              f"{run_name(record['seed'])}")
        offsets = record["offsets_mv"]
        for temperature in TEMPERATURES:
            for code in CODES:
                value = offsets[str(temperature)][str(code)]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SharesError(f"{group}, {run_name(seed)}: offset at code {code}, {temperature} C is {value!r}")
    except (KeyError, TypeError) as error:
        raise SharesError(f"{group}, {run_name(seed)}: the record is garbled ({error!r})") from error
    return record


# arithmetic

def offset(record, temperature, code):
    return float(record["offsets_mv"][str(temperature)][str(code)])


def step(record, temperature):
    """Input-referred step from code 15 to 16, positive since a higher code lowers OUTP - OUTN."""
    value = offset(record, temperature, CODES[0]) - offset(record, temperature, CODES[1])
    if not value > 0:
        raise SharesError(f"seed {record.get('seed')}: offset step {value!r} mV at {temperature} C, expected above 0")
    return value


def residual(record, temperature):
    """Offset left at the temperature after an ideal continuous trim at 27 C, which scales with the die's own step."""
    correction = offset(record, TRIM_TEMP, CODES[0]) * step(record, temperature) / step(record, TRIM_TEMP)
    return offset(record, temperature, CODES[0]) - correction


def figures(record):
    return {"untrimmed": offset(record, TRIM_TEMP, CODES[0]), "residual_m40": residual(record, -40),
            "residual_125": residual(record, 125)}


def length_offsets(record, nominal):
    """Offset moved by the longer device at each temperature, and what a 27 C trim of the nominal die leaves of it."""
    shift = {temperature: offset(record, temperature, CODES[0]) - offset(nominal, temperature, CODES[0])
             for temperature in TEMPERATURES}
    result = {f"shift_{label(temperature)}": shift[temperature] for temperature in TEMPERATURES}
    for temperature in TEMPERATURES[1:]:
        scale = step(nominal, temperature) / step(nominal, TRIM_TEMP)
        result[f"residual_{label(temperature)}"] = shift[temperature] - shift[TRIM_TEMP] * scale
    return result


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def sigma(values):
    if len(values) < 2 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SharesError(f"a sigma needs 2 finite values or more, got {values!r}")
    return statistics.stdev(values)


def summarize(records):
    """Sigma of each figure over the records of one group."""
    if len(records) < 2:
        raise SharesError("a sigma needs 2 samples or more")
    values = [figures(record) for record in records]
    return {name: sigma([entry[name] for entry in values]) for name in FIGURES}


def shares(sigmas):
    """Each group's share of the summed variance of each figure, in percent."""
    result = {}
    for name in FIGURES:
        total = sum(entry[name] ** 2 for entry in sigmas.values())
        if not total > 0:
            raise SharesError(f"the groups' variances of {name} add to {total!r}")
        for group, entry in sigmas.items():
            result.setdefault(group, {})[name] = 100 * entry[name] ** 2 / total
    return result


def ranked(share, figure):
    """Group names from the largest share of the figure to the smallest."""
    return sorted(share, key=lambda group: (-share[group][figure], group))


def agreement(sigmas, whole, samples):
    """The summed variances against the variance with every device on, each with its sampling error."""
    if samples < 2:
        raise SharesError("agreement needs 2 samples or more")
    spread = math.sqrt(2 / (samples - 1))
    result = {}
    for name in FIGURES:
        total = sum(entry[name] ** 2 for entry in sigmas.values())
        total_error = spread * math.sqrt(sum(entry[name] ** 4 for entry in sigmas.values()))
        measured = whole[name] ** 2
        error = math.hypot(total_error, spread * measured)
        if not error > 0:
            raise SharesError(f"no sampling error for {name}")
        result[name] = {"sum_sigma": math.sqrt(total), "all_sigma": whole[name],
                        "deviations": (total - measured) / error}
    return result


# report

def table(sigmas, share, whole, agreed, samples, command):
    lines = [
        f"Offset shares at {CORNER}, bias code {BIAS_CODE}, {samples} samples a group (seeds 1 to {samples} with "
        f"every device on, the next {samples} for each other group), from `{command}`.",
        "",
        "| Group | Untrimmed sigma (mV) | Share | Residual sigma at -40 C (mV) | Share | "
        "Residual sigma at 125 C (mV) | Share |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for group in ranked(share, "residual_125"):
        cells = [f"{sigmas[group][name]:.3f} | {share[group][name]:.1f}%" for name in FIGURES]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    lines.append("| sum of the groups | " + " | ".join(f"{agreed[name]['sum_sigma']:.3f} | 100%"
                                                       for name in FIGURES) + " |")
    lines.append("| all devices | " + " | ".join(
        f"{whole[name]:.3f} | {100 * whole[name] ** 2 / agreed[name]['sum_sigma'] ** 2:.0f}%"
        for name in FIGURES) + " |")
    return "\n".join(lines) + "\n"


def length_table(lengths, steps):
    listed = ", ".join(f"{steps[label(temperature)]:.4f} mV at {temperature} C" for temperature in TEMPERATURES)
    lines = [
        f"Offset moved by each device drawn {LENGTH_STEP_NM:g} nm longer, no mismatch, and what the 27 C trim leaves "
        f"of it. The trim step of the nominal die is {listed}.",
        "",
        "| Device | At 27 C (mV) | At -40 C (mV) | At 125 C (mV) | Left at -40 C (mV) | Left at 125 C (mV) |",
        "| --- | ---: | ---: | ---: | ---: | ---: |",
    ]
    for group, entry in sorted(lengths.items(), key=lambda item: (-abs(item[1]["residual_125"]), item[0])):
        lines.append(f"| {group} | {entry['shift_27']:.3f} | {entry['shift_m40']:.3f} | {entry['shift_125']:.3f} | "
                     f"{entry['residual_m40']:.3f} | {entry['residual_125']:.3f} |")
    return "\n".join(lines) + "\n"


def seeds(names, samples):
    """Seeds of every group: 1 to N with every device on, as the offset bench draws them, and the next N for each
    other group in turn."""
    # the kit draws nothing for a device with mm_ok=0, so a lone device takes the first numbers of its seed; on
    # one seed list M1P and M1N would draw the same numbers, and every group would share one sampling error
    order = [ALL] + [name for name in names if name != ALL]
    return {group: list(range(index * samples + 1, (index + 1) * samples + 1)) for index, group in enumerate(order)}


def run(source, base, samples, jobs):
    """Mismatch records of every group, and the nominal records of the die and of each half device drawn longer."""
    texts = read_blocks(source)
    names = groups(texts)
    drawn = seeds(names, samples)
    longer = [NOMINAL] + [name for name, block, cell, _ in devices(texts) if cell.startswith(f"{HALF}_")]
    places = {}
    for group in names:
        place = base / folder_name(group)
        places[(group, False)] = (place, *write_netlist(source, place / "netlist", group))
    for group in longer:
        place = base / "length" / folder_name(group)
        places[(group, True)] = (place, *write_netlist(source, place / "netlist", group, LENGTH_STEP_NM))

    tasks = [(group, seed, False) for group in names for seed in drawn[group]]
    tasks += [(group, None, True) for group in longer]
    records = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(run_sample, group, seed, *places[(group, length)]): (group, seed, length)
                   for group, seed, length in tasks}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                records[futures[future]] = future.result()
                if done % 50 == 0 or done == len(tasks):
                    print(f"{done} of {len(tasks)} runs done", file=sys.stderr)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    mismatch = {group: [records[(group, seed, False)] for seed in drawn[group]] for group in names}
    nominal = {group: records[(group, None, True)] for group in longer}
    return mismatch, nominal


def folder_name(group):
    return re.sub(r"\W+", "_", group).strip("_").lower()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m beige.shares")
    parser.add_argument("--netlist", default=str(ROOT / "netlist"), help="folder of the block netlists")
    parser.add_argument("--folder", default=str(RUN_FOLDER), help="run folder")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples a group")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--measure", metavar="GROUP", help=argparse.SUPPRESS)
    parser.add_argument("--seed", type=int, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.measure:
        try:
            measure_sample(args.measure, args.seed, args.folder, args.netlist)
        except (SharesError, SpiceError, measure.MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    base = Path(args.folder).resolve()
    base.mkdir(parents=True, exist_ok=True)
    try:
        records, nominal = run(Path(args.netlist).resolve(), base, args.samples, args.jobs)
        whole = summarize(records.pop(ALL))
        sigmas = {group: summarize(entries) for group, entries in records.items()}
        share = shares(sigmas)
        agreed = agreement(sigmas, whole, args.samples)
        reference = nominal.pop(NOMINAL)
        lengths = {group: length_offsets(record, reference) for group, record in nominal.items()}
        steps = {label(temperature): step(reference, temperature) for temperature in TEMPERATURES}
    except SharesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = f"{spicerun.interpreter()} -m beige.shares {' '.join(argv)}".strip()
    text = table(sigmas, share, whole, agreed, args.samples, command) + "\n" + length_table(lengths, steps)
    drawn = seeds(list(sigmas) + [ALL], args.samples)
    summary = {"corner": CORNER, "bias_code": BIAS_CODE, "samples": args.samples, "command": command,
               "seeds": {group: [values[0], values[-1]] for group, values in drawn.items()},
               "sigma_mv": sigmas, "share_pct": share, "all_sigma_mv": whole, "agreement": agreed,
               "length_step_nm": LENGTH_STEP_NM, "nominal_step_mv": steps, "length_mv": lengths}
    (base / "shares.json").write_text(json.dumps(summary, indent=1) + "\n")
    (base / "shares.md").write_text(text)
    sys.stdout.write(text)
    for name in FIGURES:
        entry = agreed[name]
        print(f"{name}: sum of the groups {entry['sum_sigma']:.3f} mV, all devices {entry['all_sigma']:.3f} mV, "
              f"{entry['deviations']:+.1f} sampling errors apart")

    apart = [name for name, entry in agreed.items() if abs(entry["deviations"]) > AGREEMENT_SIGMAS]
    if apart:
        print(f"error: the shares do not add up to the run with every device on for {', '.join(apart)} "
              f"(more than {AGREEMENT_SIGMAS:g} sampling errors)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
