# ==============================================================================
# stress.py  -  diffusion stress of the drawn ts_sense
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# the LOD means of a pair's A and B device, and each device's centroid
LOD_LIMIT_PER_UM = 0.05
CENTROID_LIMIT_UM = 0.005

PAIRS = [
    ("pair1", "xcore.MA1", "xcore.MB1"),
    ("pair2", "xcore.MA2", "xcore.MB2"),
    ("pair3", "xcore.MA3", "xcore.MB3"),
]

MOS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
KIT_BINS = {"nfet": "nshort_model", "pfet": "pshort_model"}

# the device and pair lines are printed rounded
REPORTED_TOLERANCE = 2e-3


# ------------------------------------------------------------------------------
# Report of the layout script
# ------------------------------------------------------------------------------

FIELDS = {
    "finger": ["cell", "index", "device", "model", "w", "l", "sa", "sb", "x", "y"],
    "device": ["device", "model", "w", "l", "fingers", "mean", "x", "y"],
    "pair":   ["name", "device_a", "device_b", "difference", "offset"],
    "box":    ["x1", "y1", "x2", "y2"],
    "drc":    ["count"],
}
WORDS = {"cell", "device", "model", "name", "device_a", "device_b"}


def lod(finger):
    """The length-of-diffusion term of one finger, in 1/um."""
    return 1.0 / (finger["sa"] + finger["l"] / 2) + 1.0 / (finger["sb"] + finger["l"] / 2)


def read_report(path):
    """Records of the layout script's stress report, by kind; every line must
    parse and every kind must be there."""
    records = defaultdict(list)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        names = FIELDS.get(words[0])
        if names is None or len(words) != len(names) + 1:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
        record = {}
        for name, word in zip(names, words[1:]):
            try:
                record[name] = word if name in WORDS else float(word)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{word}' is not a number for {name}") from None
        records[words[0]].append(record)

    missing = [kind for kind in FIELDS if not records[kind]]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} lines")
    if len(records["box"]) != 1 or len(records["drc"]) != 1:
        raise ValueError(f"{path}: one box line and one drc line expected")
    return records


def devices(fingers, centre):
    """LOD mean and centroid offset of each device, over its real fingers."""
    found = defaultdict(list)
    for finger in fingers:
        if finger["device"] != "dummy":
            found[finger["device"]].append(finger)
    result = {}
    for device, own in found.items():
        x = sum(finger["x"] for finger in own) / len(own) - centre[0]
        y = sum(finger["y"] for finger in own) / len(own) - centre[1]
        result[device] = {"mean": sum(lod(finger) for finger in own) / len(own),
                          "offset": (x * x + y * y) ** 0.5, "fingers": len(own)}
    return result


def judge(records):
    """Rows of the pair table and the list of failures. Means and centroids are
    taken from the finger lines, and the script's own device and pair lines
    must agree with them."""
    box = records["box"][0]
    centre = ((box["x1"] + box["x2"]) / 2, (box["y1"] + box["y2"]) / 2)
    own = devices(records["finger"], centre)
    failures, rows = [], []

    for printed in records["device"]:
        device = own.get(printed["device"])
        if device is None:
            failures.append(f"{printed['device']} has no real finger")
        elif abs(device["mean"] - printed["mean"]) > REPORTED_TOLERANCE or device["fingers"] != printed["fingers"]:
            failures.append(f"{printed['device']}: the script prints mean {printed['mean']:.4f} over "
                            f"{printed['fingers']:.0f} fingers, its fingers give {device['mean']:.4f} over {device['fingers']}")

    printed_pairs = {pair["name"]: pair for pair in records["pair"]}
    for name, device_a, device_b in PAIRS:
        if device_a not in own or device_b not in own:
            failures.append(f"{name}: {device_a} or {device_b} has no finger in the report")
            continue
        difference = own[device_a]["mean"] - own[device_b]["mean"]
        offset = max(own[device_a]["offset"], own[device_b]["offset"])
        rows.append((name, device_a, device_b, own[device_a]["mean"], own[device_b]["mean"], difference, offset))
        if abs(difference) > LOD_LIMIT_PER_UM:
            failures.append(f"{name}: LOD means differ by {difference:+.4f} /um, more than {LOD_LIMIT_PER_UM}")
        if offset > CENTROID_LIMIT_UM:
            failures.append(f"{name}: a centroid lies {offset:.4f} um off the cell's centre")
        printed = printed_pairs.get(name)
        if printed is None:
            failures.append(f"{name}: no pair line")
        elif abs(printed["difference"] - difference) > REPORTED_TOLERANCE:
            failures.append(f"{name}: the script prints {printed['difference']:+.4f} /um, its fingers give {difference:+.4f}")

    drc = records["drc"][0]["count"]
    if drc != 0:
        failures.append(f"Magic's DRC count is {drc:.0f}")
    return rows, failures


# ------------------------------------------------------------------------------
# Schematic devices and their nets in the flat extraction
# ------------------------------------------------------------------------------

def _cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def _parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def schematic_devices(top_path, leaf_paths, top="ts_sense"):
    """The MOS devices of the drawn cell, each as path -> (kind, signature
    nets d g s b in the extraction's names, finger width, length, fingers)."""
    subcircuits = {}
    for path in [top_path, *leaf_paths]:
        name = None
        for card in _cards(Path(path).read_text()):
            words = card.split()
            if words[0].lower() == ".subckt":
                name, subcircuits[words[1]] = words[1], {"ports": words[2:], "cards": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subcircuits[name]["cards"].append(words)
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top} in {top_path}")

    found = {}
    for words in subcircuits[top]["cards"]:
        instance, nets, leaf = words[0], words[1:-1], words[-1]
        if leaf not in subcircuits:
            raise ValueError(f"{top} instance {instance} of {leaf}, which no file given holds")
        ports = dict(zip(subcircuits[leaf]["ports"], nets))
        for card in subcircuits[leaf]["cards"]:
            kind = MOS.get(next((word for word in card if word in MOS), None))
            if kind is None:
                continue
            parameters = _parameters(card)
            fingers = int(float(parameters.get("nf", 1)))
            nets = [ports.get(net, f"{instance.lower()}_{net}") for net in card[1:5]]
            path = f"{instance.lower()}.{card[0][1:] if card[0][0] in 'xX' else card[0]}"
            found[path] = (kind, nets, float(parameters["w"]) / fingers, float(parameters["l"]), fingers)
    return found


def signature(kind, nets, width, length):
    """What identifies a finger in the flat extraction: drain and source may
    be exchanged, and every finger of a device is alike."""
    drain, gate, source, body = nets
    return (kind, gate, body, tuple(sorted((drain, source))), round(width, 3), round(length, 3))


# ------------------------------------------------------------------------------
# SA and SB onto Magic's extraction
# ------------------------------------------------------------------------------

def _mos(line):
    """The words and parameters of a netlist line that instantiates one of the
    kit's nfet_01v8 or pfet_01v8 (d g s b model ...), or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    return words, _parameters(words[6:])


def _extracted_fets(lines):
    """Indices and signatures of the extraction's MOS lines."""
    fets = []
    for index, line in enumerate(lines):
        found = _mos(line)
        if found is None or not found[0][0].upper().startswith(("X", "M")):
            continue
        words, parameters = found
        fets.append((index, signature(MOS[words[5]], words[1:5], float(parameters["w"]), float(parameters["l"]))))
    return fets


def annotate(extracted_text, records, schematic):
    """Magic's netlist with sa and sb on every MOS line. Real fingers are
    matched to their schematic device by nets and size; fingers left over are
    the dummies, matched by size. Every finger of the report and every MOS
    line of the netlist must find its partner."""
    lines = extracted_text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines in the extraction")

    wanted = defaultdict(list)
    for finger in records["finger"]:
        if finger["device"] == "dummy":
            key = ("dummy", finger["model"], round(finger["w"], 3), round(finger["l"], 3))
        else:
            if finger["device"] not in schematic:
                raise ValueError(f"the report names {finger['device']}, which the schematic does not hold")
            kind, nets, width, length, _ = schematic[finger["device"]]
            if (kind, round(width, 3), round(length, 3)) != (finger["model"], round(finger["w"], 3), round(finger["l"], 3)):
                raise ValueError(f"{finger['device']} is {kind} {width} / {length} in the schematic, "
                                 f"{finger['model']} {finger['w']} / {finger['l']} in the report")
            key = signature(kind, nets, width, length)
        wanted[key].append((finger["sa"], finger["sb"]))

    fets = _extracted_fets(lines)
    real = defaultdict(list)
    for index, key in fets:
        real[key].append(index)
    dummies = defaultdict(list)
    for key in list(real):
        if key not in wanted:
            dummies[("dummy", key[0], key[4], key[5])] += real.pop(key)
    real.update(dummies)

    for key in sorted(set(wanted) | set(real), key=str):
        if len(wanted.get(key, [])) != len(real.get(key, [])):
            raise ValueError(f"{len(wanted.get(key, []))} fingers in the report and "
                             f"{len(real.get(key, []))} in the extraction for {key}")
        for index, (sa, sb) in zip(real[key], sorted(wanted[key])):
            lines[index] += f" sa={sa:.4g} sb={sb:.4g}"
    return "\n".join(lines) + "\n", len(fets)


def annotated_fets(text):
    """MOS lines of a netlist that carry no sa or sb."""
    bare = []
    for line in text.splitlines():
        found = _mos(line)
        if found is not None and not {"sa", "sb"} <= found[1].keys():
            bare.append(found[0][0])
    return bare


# ------------------------------------------------------------------------------
# Reference distances of the kit's model bins
# ------------------------------------------------------------------------------

def kit_bins(model_path):
    """The kit's nfet_01v8 and pfet_01v8 bins: kind, length and width ranges
    in m, and the reference distances saref and sbref in um."""
    bins = []
    for block in re.split(r"\n\.model\s+", Path(model_path).read_text())[1:]:
        name = block.split()[0]
        for kind, prefix in KIT_BINS.items():
            if re.fullmatch(rf"{prefix}\.\d+", name):
                body = re.split(r"\n\s*\.", block, maxsplit=1)[0]
                values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body)}
                bins.append((kind, *(float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")),
                             float(values["saref"]) * 1e6, float(values["sbref"]) * 1e6))
    if not bins:
        raise ValueError(f"no nfet_01v8 or pfet_01v8 bins in {model_path}")
    return bins


def at_reference(text, bins):
    """The netlist with every MOS line's sa and sb at its bin's reference."""
    lines = []
    for line in text.splitlines():
        found = _mos(line)
        if found is not None and float(found[1].get("sa", 0)) > 0:
            words, parameters = found
            # sizes in pm, so that 0.42 um falls in the bin that starts there
            width, length = round(float(parameters["w"]) * 1e6), round(float(parameters["l"]) * 1e6)
            found = [entry for entry in bins if entry[0] == MOS[words[5]]
                     and round(entry[1] * 1e12) <= length < round(entry[2] * 1e12)
                     and round(entry[3] * 1e12) <= width < round(entry[4] * 1e12)]
            if len(found) != 1:
                raise ValueError(f"{len(found)} kit bins for {words[0]} ({words[5]} w={parameters['w']} l={parameters['l']})")
            line = re.sub(r"\bsa=\S+", f"sa={found[0][5]:.4g}", line)
            line = re.sub(r"\bsb=\S+", f"sb={found[0][6]:.4g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(report_path, netlist_path):
    """make check-layout: the report's pairs, centroids and DRC count, and an
    annotated extraction with sa and sb on every MOS line."""
    records = read_report(report_path)
    rows, failures = judge(records)
    print(f"{'pair':6} {'A':10} {'B':10} {'A /um':>8} {'B /um':>8} {'A-B /um':>9} {'centroid um':>12}")
    for name, device_a, device_b, mean_a, mean_b, difference, offset in rows:
        print(f"{name:6} {device_a:10} {device_b:10} {mean_a:8.4f} {mean_b:8.4f} {difference:+9.4f} {offset:12.4f}")
    print(f"drc {records['drc'][0]['count']:.0f}")

    if not Path(netlist_path).is_file():
        failures.append(f"no annotated extraction {netlist_path}")
    else:
        bare = annotated_fets(Path(netlist_path).read_text())
        if bare:
            failures.append(f"{len(bare)} MOS lines without sa and sb in {netlist_path}, first {bare[0]}")
    for failure in failures:
        print(f"FAIL {failure}")
    return not failures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.stress")
    commands = parser.add_subparsers(dest="command", required=True)
    annotating = commands.add_parser("annotate")
    annotating.add_argument("--report", required=True)
    annotating.add_argument("--extracted", required=True)
    annotating.add_argument("--schematic", required=True, nargs="+")
    annotating.add_argument("--out", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--report", required=True)
    checking.add_argument("--netlist", required=True)
    options = parser.parse_args(arguments)

    if options.command == "check":
        return 0 if check(options.report, options.netlist) else 1

    out = Path(options.out)
    out.unlink(missing_ok=True)
    schematic = schematic_devices(options.schematic[0], options.schematic[1:])
    text, count = annotate(Path(options.extracted).read_text(), read_report(options.report), schematic)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* sa and sb added from {options.report} by tsense.stress\n" + text)
    print(f"wrote {out}: sa and sb on {count} MOS lines")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
