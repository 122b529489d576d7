"""The simulated netlist of the drawn QVCO core, from Magic's flat extraction.

Usage: python3 layout/pex.py MAGIC.spice SCHEMATIC.spice OUT.spice

Each extracted transistor's fingers are merged back into one multi-finger
device; the subcircuit takes the schematic's port order; each transistor is
marked pre_layout=0 (its junctions come from the layout), and rfmode=1 is
copied from the schematic's varactors (source and drain on one net, same
model and length) to the drawn ones; the subcircuit takes the schematic's
name; net names lose the characters that SPICE reads badly.

Magic extracts every finger of a multi-finger transistor as a device of its
own (372 for the QVCO core's 32 transistors), which triples the simulation
time of every bench that holds the core. Fingers in parallel (same model,
gate, bulk, length and the same pair of source/drain nets) become one
instance with w the sum of the fingers, ng their count, and the drain and
source areas and perimeters summed per net, as the kit's model expects when
they are given from an extractor. This is the form in which the schematic and
the kit's own LVS give a multi-finger transistor; simulated finger by finger
the same model gives about 20% more drain capacitance (24.5 against 20.4 fF
on one 48 um pMOS at 6.4 GHz, an ngspice AC run at typical). The extracted wiring
capacitances are written in one order (see ordered), and every other line (resistors, MIM
capacitors) is copied unchanged.
"""
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def fmt(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX" or len(tokens) < 6 or tokens[5] not in MOS:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = tokens[:6]
        params = dict(p.split("=", 1) for p in tokens[6:])
        fixed = {k: v for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps", "ng")}
        key = (model, gate, bulk, frozenset((drain, source)), tuple(sorted(fixed.items())))
        if key not in groups:
            groups[key] = {"name": name, "d": drain, "s": source, "w": 0.0, "ng": 0,
                           "area": {}, "perim": {}, "fixed": fixed, "model": model}
            out.append(("mos", key))
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for net, area, perim in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perim"][net] = group["perim"].get(net, 0.0) + value(params.get(perim, "0"))
    # Magic gives a net's whole diffusion to one of the devices that share it:
    # where source and drain are one net (the varactors on vctrl), devices of
    # the same size share that net's area and perimeter evenly
    shared = {}
    for key, g in groups.items():
        if g["d"] == g["s"]:
            shared.setdefault((g["model"], g["d"], g["w"], g["ng"], key[4]), []).append(g)
    for twins in shared.values():
        for table in ("area", "perim"):
            mean = sum(g[table][g["d"]] for g in twins) / len(twins)
            for g in twins:
                g[table][g["d"]] = mean
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        g = groups[item]
        d, s = g["d"], g["s"]
        if d == s:
            ad = as_ = g["area"][d] / 2
            pd = ps = g["perim"][d] / 2
        else:
            ad, as_, pd, ps = g["area"][d], g["area"][s], g["perim"][d], g["perim"][s]
        extra = " ".join(f"{k}={v}" for k, v in g["fixed"].items() if k != "l")
        text.append(
            f"{g['name']} {d} {item[1]} {s} {item[2]} {g['model']} w={fmt(g['w'], 'u')} "
            f"l={g['fixed']['l']} ng={g['ng']} ad={fmt(ad, 'p')} as={fmt(as_, 'p')} "
            f"pd={fmt(pd, 'u')} ps={fmt(ps, 'u')} {extra}".rstrip())
    return text, len(groups)


def ordered(lines):
    """The wiring capacitances in one order, whatever order Magic wrote them in.

    Magic lists and numbers the extracted capacitances in another order on each build, and
    that order reaches ngspice's solution in the fourth digit (two clean-clone builds of
    one commit read the lock bench's model agreement at slow as 7.76 and 7.81%). Each
    capacitance's two nodes are put in name order, and the capacitances are sorted by
    their nodes and value, numbered from C1 and put where the first of them stood.
    """
    caps, rest, at = [], [], None
    for line in lines:
        fields, dollar, comment = line.partition(" $")
        tokens = fields.split()
        if tokens and tokens[0][0] in "cC":
            if len(tokens) != 4:
                raise SystemExit(f"pex: unparsed capacitance line {line!r}")
            if at is None:
                at = len(rest)
            first, second = sorted(tokens[1:3])
            caps.append((first, second, value(tokens[3]), tokens[3], dollar + comment))
        else:
            rest.append(line)
    if at is None:
        return rest
    caps.sort()
    named = [f"C{number} {first} {second} {text}{comment}"
             for number, (first, second, _, text, comment) in enumerate(caps, 1)]
    return rest[:at] + named + rest[at:]


def schematic(path):
    """Port order, and (model, l) of the transistors marked rfmode=1."""
    name, ports, rf = None, None, set()
    for line in open(path):
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            name, ports = tokens[1], tokens[2:]
        elif tokens and tokens[0][0] in "xX" and len(tokens) > 5 and tokens[5] in MOS:
            params = dict(p.split("=", 1) for p in tokens[6:] if "=" in p)
            if params.get("rfmode") == "1" and tokens[1] == tokens[3]:
                rf.add((tokens[5], value(params["l"])))
    if not ports:
        raise SystemExit(f"pex: no .subckt line in {path}")
    return name, ports, rf


def wiring(lines):
    """Extracted wiring capacitance of each tank node and each coupling gate.

    The coupling gates are found as the gates of the pMOS with one side on a tank
    node and the other on vdd whose gate is no tank node; each is named after the
    schematic's net (gq_p drives the pMOS on i_p, gi_n the one on q_p, and so on).
    """
    tank = ("i_p", "i_n", "q_p", "q_n")
    feeds = {"i_p": "gq_p", "i_n": "gq_n", "q_p": "gi_n", "q_n": "gi_p"}
    name, total = {}, {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and len(tokens) > 5 and tokens[5] == "sg13_lv_pmos":
            sides = {tokens[1], tokens[3]}
            if "vdd" in sides and tokens[2] not in tank and sides & set(tank):
                name[tokens[2]] = feeds[(sides & set(tank)).pop()]
        elif tokens and tokens[0][0] in "cC":
            for net in tokens[1:3]:
                total[net] = total.get(net, 0.0) + value(tokens[3])
    gates = {label: total.get(net, 0.0) for net, label in name.items()}
    yield "pex: wiring on tank nodes (fF): " + ", ".join(
        f"{n} {total.get(n, 0.0) * 1e15:.2f}" for n in tank)
    yield "pex: wiring on coupling gates (fF): " + ", ".join(
        f"{n} {gates.get(n, 0.0) * 1e15:.2f}" for n in sorted(gates))


def main(src, ref, dst):
    name, ports, rf = schematic(ref)
    lines = [re.sub(r"[/#\[\]]|(?<=\w)\.(?=[A-Za-z])", "_", l)
             for l in open(src).read().splitlines()]
    # join continuation lines first
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    fingers = sum(1 for l in joined if len(l.split()) > 5 and l.split()[5] in MOS)
    text, devices = merge(joined)
    # Magic gives each poly resistor's body a node of its own that only
    # wiring capacitances reach; such a node has no DC path and stops the
    # operating point. The kit's rppd model already carries the body's
    # capacitance to the substrate on its third terminal (about 111 of the
    # 125 fF), and what is left couples under 0.6 fF to any tank node, so
    # these capacitances are left out and their sum printed
    devnets = set()
    for line in text:
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            devnets.update(tokens[2:])
        elif tokens and tokens[0][0] in "xX":
            devnets.update(t for t in tokens[1:] if "=" not in t)
    kept, dropped = [], 0.0
    for line in text:
        tokens = line.split()
        if tokens and tokens[0][0] in "cC" and not (set(tokens[1:3]) <= devnets | {"0"}):
            dropped += value(tokens[3])
            continue
        kept.append(line)
    text = ordered(kept)
    out, marked, header = [], 0, 0
    for line in text:
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            if sorted(tokens[2:]) != sorted(ports):
                raise SystemExit(f"pex: ports {tokens[2:]} against the schematic's {ports}")
            line = " ".join([".subckt", name] + ports)
            header += 1
        elif tokens and tokens[0][0] in "xX" and len(tokens) > 5 and tokens[5] in MOS:
            line += " pre_layout=0"
            l = value(dict(p.split("=", 1) for p in tokens[6:])["l"])
            if tokens[1] == tokens[3] and (tokens[5], l) in rf:
                line += " rfmode=1"
                marked += 1
        out.append(line)
    if header != 1:
        raise SystemExit(f"pex: {header} .subckt lines in {src}")
    with open(dst, "w") as handle:
        handle.write(f"* generated by layout/pex.py from {src}\n")
        handle.write("\n".join(out) + "\n")
    for line in wiring(out):
        print(line)
    print(f"pex: {fingers} extracted fingers -> {devices} transistors, "
          f"{marked} marked rfmode=1, {dropped * 1e15:.2f} fF on floating resistor "
          f"bodies left out, in {dst}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
