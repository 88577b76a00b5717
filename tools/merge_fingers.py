"""A Magic extraction with each device's fingers merged into one device, as Magic's own ext2spice merge does.

Magic writes every gate stripe of a multi-finger transistor as a device of its own, so the attenuator's
16 units reach ngspice as 272 devices, and each costs a full PSP evaluation at every Newton step. Fingers
with the same gate, bulk, model, finger width and length, and the same two diffusion nets (either way
round), become one transistor of ng fingers, as the schematic writes it: their total width, and their
drain and source junction areas and perimeters summed. The kit's PSP card does not give the same
transistor for ng fingers as for the same fingers side by side, which read 0.8% more bandwidth and less
gate-resistance noise. The ng form is the kit's own model of a multi-finger device and the schematic's,
and it gives the lower bandwidth and the higher noise, so it is the one written. A transistor with all
four terminals on one net carries no current and has no junction bias, so it is dropped, as LVS drops it.
Capacitors, resistors and every other line are copied as they are, so the wiring is Magic's.

    python3 tools/merge_fingers.py build/extracted/magic/litvane_atten.spice build/extracted/litvane_atten.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    """A netlist line that the merge cannot read or cannot merge faithfully."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined_lines(text):
    """The netlist's lines with every '+' continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(tokens):
    """(drain, gate, source, bulk, model, sizes) of an X line that names a kit MOS, else None."""
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or not MOS.match(tokens[5].lower()):
        return None
    drain, gate, source, bulk, model = tokens[1:6]
    sizes = {}
    for item in tokens[6:]:
        if "=" not in item:
            raise MergeError(f"{tokens[0]}: unreadable parameter {item!r}")
        key, value = item.split("=", 1)
        sizes[key.lower()] = value
    missing = [key for key in ("w", "l") + JUNCTION if key not in sizes]
    if missing:
        raise MergeError(f"{tokens[0]}: no {', '.join(missing)}")
    extra = sorted(set(sizes) - {"w", "l", "pre_layout"} - set(JUNCTION))
    if extra:
        raise MergeError(f"{tokens[0]}: parameters {', '.join(extra)} that a merge would have to carry")
    values = {key: number(sizes[key]) for key in ("w", "l") + JUNCTION}
    if values["w"] <= 0 or values["l"] <= 0:
        raise MergeError(f"{tokens[0]}: width and length must be positive")
    return drain, gate, source, bulk, model, values


def merged_device(name, drain, gate, source, bulk, model, fingers):
    """One X line for the fingers, each given as (its drain, its sizes), on the nets drain and source."""
    total = dict.fromkeys(JUNCTION, 0.0)
    for finger_drain, sizes in fingers:
        # a finger drawn the other way round brings its source junction to the merged drain
        flip = finger_drain != drain
        total["ad"] += sizes["as" if flip else "ad"]
        total["as"] += sizes["ad" if flip else "as"]
        total["pd"] += sizes["ps" if flip else "pd"]
        total["ps"] += sizes["pd" if flip else "ps"]
    width, length, count = fingers[0][1]["w"], fingers[0][1]["l"], len(fingers)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width * count:.9g} l={length:.9g} ng={count} "
            f"ad={total['ad']:.9g} pd={total['pd']:.9g} as={total['as']:.9g} ps={total['ps']:.9g} pre_layout=0")


def merge(text):
    """The netlist text with the fingers of every subcircuit merged."""
    out = []
    groups = None
    subcircuits = 0
    for line in joined_lines(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            if groups is not None:
                raise MergeError(f"{tokens[1]}: a subcircuit inside another")
            groups = {}
            subcircuits += 1
            out.append(line)
            continue
        if head == ".ends":
            if groups is None:
                raise MergeError(".ends without .subckt")
            for index, (key, fingers) in groups.items():
                (drain, source), gate, bulk, model, _, _ = key
                out[index] = merged_device(out[index], drain, gate, source, bulk, model, fingers)
            groups = None
            out.append(line)
            continue
        found = transistor(tokens)
        if found is None:
            out.append(line)
            continue
        if groups is None:
            raise MergeError(f"{tokens[0]}: a transistor outside a subcircuit")
        drain, gate, source, bulk, model, sizes = found
        if drain == gate == source == bulk:
            continue
        # Magic gives a node's whole diffusion to one device, so a MOS capacitor (drain and source on its bulk) can
        # come with none. Its junctions never carry a bias, so we let that pass there alone.
        capacitor = drain == source == bulk
        if min(sizes[key] for key in JUNCTION) <= 0 and not capacitor:
            # the kit's card would put its own default area on such a finger, which no sum can keep
            raise MergeError(f"{tokens[0]}: a finger without junction area on a working device")
        nets = tuple(sorted((drain, source)))
        key = (nets, gate, bulk, model.lower(), sizes["w"], sizes["l"])
        for index, (other, fingers) in groups.items():
            if other == key:
                fingers.append((drain, sizes))
                break
        else:
            # the merged line takes the first finger's place and name; the index holds its name till then
            out.append(tokens[0])
            groups[len(out) - 1] = (key, [(drain, sizes)])
    if groups is not None:
        raise MergeError("the last subcircuit has no .ends")
    if subcircuits == 0:
        raise MergeError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    text = text.replace(", extracted by Magic", ", extracted by Magic, fingers merged by tools/merge_fingers.py", 1)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__":
    main()
