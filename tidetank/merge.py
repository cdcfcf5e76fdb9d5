"""Parallel MOS fingers of an extracted netlist merged into m copies of one finger, and
series chains of poly resistor segments into one resistor.

Merging into one instance with ng fingers would be wrong here: the kit's
sg13_lv_nmos divides its outer fringe capacitance by ng, which drops about a
quarter of a core finger's gate capacitance. m copies simulate as the fingers do.

A bias chain of n segments becomes about n/4 resistors of the summed lengths. The
capacitances of each joint that is dropped move to the nearest joint that is kept, and
capacitors that then join the same two nets are summed. Moving them to the chain's ends
instead put the couplings from the ports onto the filtered bias node and moved the
high-band top by 2.7%. The heads of the joints (about 70 ohm each for rppd at 0.5 um) are
dropped, which is far below the megohms of the chains this serves."""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
RESISTOR_MODEL = re.compile(r"^(rppd|rsil|rhigh)$")
# a chain keeps every fourth joint from its second, so that no kept node lies within a
# segment of a chain end and every joint's capacitance stays as far from ac ground
JOINT_STEP, JOINT_OFFSET = 4, 2
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def engineering(value):
    if value == 0:
        return "0"
    for suffix in ("t", "g", "meg", "k", "", "m", "u", "n", "p", "f"):
        scale = SUFFIXES.get(suffix, 1.0)
        if abs(value) >= scale:
            return f"{value / scale:.9g}{suffix}"
    return f"{value:.9g}"


def logical_lines(text):
    """Physical lines joined at '+' continuations, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1]["text"].startswith("*"):
                raise NetlistError(f"line {index}: continuation without a line to continue")
            lines[-1]["text"] += " " + raw[1:]
            lines[-1]["raw"].append(raw)
        else:
            lines.append({"line": index, "text": raw, "raw": [raw]})
    return lines


class Finger:
    def __init__(self, entry, tokens):
        where = f"line {entry['line']}"
        if len(tokens) < 6:
            raise NetlistError(f"{where}: a MOS instance needs four nodes and a model")
        self.raw = entry["raw"]
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.body = tokens[1:5]
        self.model = tokens[5]
        self.order = []
        self.params = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            key = key.lower()
            if not equals or not key or not value:
                raise NetlistError(f"{where}: {token!r} is no name=value parameter")
            if key in self.params:
                raise NetlistError(f"{where}: parameter {key} given twice")
            self.order.append(key)
            self.params[key] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: {self.name} has no {key}")
        self.values = {key: number(self.params[key], where) for key in ("w", "l")}
        for key in JUNCTION:
            self.values[key] = number(self.params.get(key, "0"), where)
        self.values["ng"] = number(self.params.get("ng", "1"), where)
        self.copies = number(self.params.get("m", "1"), where)
        if self.copies <= 0 or self.copies != int(self.copies):
            raise NetlistError(f"{where}: m={self.params['m']} is no whole number of copies")

    def key(self):
        # the kit computes all four junction values itself when as is zero, and unevenly
        # between drain and source for an even ng, so such fingers merge only among
        # themselves and in one orientation
        computed = self.values["as"] <= 1e-50
        nets = (self.drain.lower(), self.source.lower())
        others = tuple((key, self.params[key].lower()) for key in self.order
                       if key not in ("w", "l", "ng", "m") + JUNCTION)
        return (self.model.lower(), self.gate.lower(), self.body.lower(),
                nets if computed else frozenset(nets),
                round(self.values["w"], 15), round(self.values["l"], 15), self.values["ng"],
                computed, others)

    def junction(self, net):
        """Area and perimeter on one net, over every copy."""
        if self.drain.lower() == net:
            return self.copies * self.values["ad"], self.copies * self.values["pd"]
        return self.copies * self.values["as"], self.copies * self.values["ps"]


def merged_line(fingers):
    first = fingers[0]
    copies = sum(finger.copies for finger in fingers)
    drain, source = first.drain.lower(), first.source.lower()

    # fingers in one orientation keep their own sides, the others are summed by net
    if first.values["as"] <= 1e-50 or drain == source:
        values = {key: sum(finger.copies * finger.values[key] for finger in fingers) / copies for key in JUNCTION}
    else:
        drain_area = sum(finger.junction(drain)[0] for finger in fingers)
        drain_perimeter = sum(finger.junction(drain)[1] for finger in fingers)
        source_area = sum(finger.junction(source)[0] for finger in fingers)
        source_perimeter = sum(finger.junction(source)[1] for finger in fingers)
        values = {"ad": drain_area / copies, "pd": drain_perimeter / copies,
                  "as": source_area / copies, "ps": source_perimeter / copies}

    params = []
    for key in first.order:
        if key in JUNCTION:
            params.append(f"{key}={engineering(values[key])}")
        elif key != "m":
            params.append(f"{key}={first.params[key]}")
    for key in JUNCTION:
        if key not in first.params and values[key] != 0:
            params.append(f"{key}={engineering(values[key])}")
    params.append(f"m={int(copies)}")
    nodes = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    return " ".join(nodes + params)


def merge(text):
    """Merged netlist text and the number of MOS instances before and after."""
    lines = logical_lines(text)
    scope = None
    seen_subcircuit = False
    groups = {}
    slots = []
    for entry in lines:
        stripped = entry["text"].strip()
        where = f"line {entry['line']}"
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            slots.append(("raw", entry))
            continue
        if stripped.startswith("."):
            card = lower.split()[0]
            if card == ".subckt":
                if scope is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {scope}")
                if len(stripped.split()) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                scope = stripped.split()[1]
                seen_subcircuit = True
            elif card == ".ends":
                if scope is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                scope = None
            slots.append(("raw", entry))
            continue
        if not stripped[0].isalpha():
            raise NetlistError(f"{where}: cannot read {stripped[:40]!r}")
        tokens = stripped.split()
        if len(tokens) < 3:
            raise NetlistError(f"{where}: element {tokens[0]} has too few fields")
        if lower.startswith("x") and any(MOS_MODEL.match(token.lower()) for token in tokens[1:]):
            if len(tokens) < 6 or not MOS_MODEL.match(tokens[5].lower()):
                raise NetlistError(f"{where}: a MOS instance needs four nodes and a model")
            finger = Finger(entry, tokens)
            key = (scope, finger.key())
            if key not in groups:
                groups[key] = []
                slots.append(("group", key))
            groups[key].append(finger)
            continue
        slots.append(("raw", entry))

    if scope is not None:
        raise NetlistError(f".subckt {scope} has no .ends")
    if not seen_subcircuit:
        raise NetlistError("no .subckt in the netlist")

    out = []
    for kind, item in slots:
        if kind == "raw":
            out.extend(item["raw"])
            continue
        fingers = groups[item]
        if len(fingers) == 1:
            out.extend(fingers[0].raw)
        else:
            out.append(merged_line(fingers))
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


class Segment:
    def __init__(self, entry, tokens):
        where = f"line {entry['line']}"
        if len(tokens) < 5:
            raise NetlistError(f"{where}: a resistor instance needs three nodes and a model")
        self.name, self.ends, self.body, self.model = tokens[0], [tokens[1], tokens[2]], tokens[3], tokens[4]
        self.params = {}
        for token in tokens[5:]:
            key, equals, value = token.partition("=")
            if not equals:
                raise NetlistError(f"{where}: {token!r} is no name=value parameter")
            self.params[key.lower()] = value
        if "l" not in self.params or "w" not in self.params:
            raise NetlistError(f"{where}: {self.name} has no w or l")
        self.length = number(self.params["l"], where)
        self.kind = (self.model.lower(), self.body.lower(),
                     tuple(sorted((k, v.lower()) for k, v in self.params.items() if k != "l")))


def collapse_chains(text):
    """Netlist text with each series chain of resistor segments merged between its kept joints,
    the number of segments merged and the number of resistors they became."""
    lines = logical_lines(text)
    out, body, segments, chains = [], [], 0, 0
    for entry in lines:
        lower = entry["text"].strip().lower()
        if lower.startswith(".subckt"):
            out.extend(entry["raw"])
            body = [entry["text"].split()]
            continue
        if lower.startswith(".ends") and body:
            new, count, found = collapse_subcircuit(body)
            out.extend(new)
            segments, chains = segments + count, chains + found
            out.extend(entry["raw"])
            body = []
            continue
        if body:
            body.append((entry, entry["text"].split()))
            continue
        out.extend(entry["raw"])
    return "\n".join(out) + "\n", segments, chains


def collapse_subcircuit(body):
    header, items = body[0], body[1:]
    pinned = {node.lower() for node in header[2:] if "=" not in node}
    resistors, uses = {}, {}
    for index, (entry, tokens) in enumerate(items):
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower().startswith("x") and len(tokens) > 4 and RESISTOR_MODEL.match(tokens[4].lower()):
            segment = Segment(entry, tokens)
            resistors[index] = segment
            pinned.add(segment.body.lower())
            for node in segment.ends:
                uses.setdefault(node.lower(), []).append(index)
        elif tokens[0].lower().startswith("c") and len(tokens) == 4:
            continue
        else:
            nodes = [token for token in tokens[1:] if "=" not in token]
            pinned.update(node.lower() for node in nodes)

    # a joint meets exactly two segments of one kind and only capacitors besides
    joints = {node for node, users in uses.items() if len(users) == 2 and node not in pinned
              and resistors[users[0]].kind == resistors[users[1]].kind}
    mapping, merged, removed = {}, {}, set()
    for start, segment in resistors.items():
        if start in removed:
            continue
        ends = [node.lower() for node in segment.ends]
        if all(end in joints for end in ends) or not any(end in joints for end in ends):
            continue
        # walk from the pinned end through every joint
        node = ends[0] if ends[1] in joints else ends[1]
        anchor, chain, path = node, [], []
        current = start
        while True:
            chain.append(current)
            here = [n.lower() for n in resistors[current].ends]
            node = here[1] if here[0] == node else here[0]
            if node not in joints:
                break
            path.append(node)
            current = next(user for user in uses[node] if user != current)
        kept = [k for k in range(1, len(chain)) if (k - JOINT_OFFSET) % JOINT_STEP == 0]
        if not kept:
            continue
        removed.update(chain)
        for k, joint in enumerate(path, 1):
            if k not in kept:
                mapping[joint] = path[min(kept, key=lambda j: abs(j - k)) - 1]
        bounds = [0] + kept + [len(chain)]
        nodes = [anchor] + [path[k - 1] for k in kept] + [node]
        for piece, (first, last) in enumerate(zip(bounds, bounds[1:])):
            total = sum(resistors[chain[i]].length for i in range(first, last))
            merged[chain[first]] = (resistors[chain[first]], nodes[piece], nodes[piece + 1], total)

    if not merged:
        return [line for entry, tokens in items for line in entry["raw"]], 0, 0

    lines, capacitors = [], {}
    for index, (entry, tokens) in enumerate(items):
        if index in merged:
            segment, anchor, end, total = merged[index]
            params = " ".join(f"{k}={engineering(total) if k == 'l' else v}" for k, v in segment.params.items())
            lines.append(f"{segment.name} {anchor} {end} {segment.body} {segment.model} {params}")
        elif index in removed:
            continue
        elif tokens and tokens[0].lower().startswith("c") and len(tokens) == 4:
            a, b = (mapping.get(node.lower(), node.lower()) for node in tokens[1:3])
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            if key not in capacitors:
                capacitors[key] = [tokens[0], 0.0]
                lines.append(key)
            capacitors[key][1] += number(tokens[3], f"line {entry['line']}")
        else:
            lines.extend(entry["raw"])
    out = []
    for line in lines:
        if isinstance(line, tuple):
            name, value = capacitors[line]
            out.append(f"{name} {line[0]} {line[1]} {value:.6g}")
        else:
            out.append(line)
    return out, len(removed), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tidetank.merge")
    parser.add_argument("netlist", help="extracted subcircuit")
    parser.add_argument("out", help="merged subcircuit to write")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as stream:
            text = stream.read()
        merged, before, after = merge(text)
        merged, segments, chains = collapse_chains(merged)
    except (OSError, NetlistError) as error:
        print(f"merge: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as stream:
        stream.write(merged)
    print(f"merge: {arguments.netlist}: {before} MOS instances into {after}")
    if chains:
        print(f"merge: {arguments.netlist}: {segments} resistor segments into {chains}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
