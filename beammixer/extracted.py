import re
import sys
from collections import defaultdict
from pathlib import Path

NPN = re.compile(r"^x\S*\s.*\snpn13g2(\s|$)", re.I)
SELFT = re.compile(r"\s+selft\s*=\s*\S+", re.I)
RESISTORS = ("rsil", "rppd", "rhigh")


class ExtractedError(Exception):
    pass


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_npn(line):
    return bool(NPN.match(line.strip()))


def without_self_heating(text):
    """Every npn13G2 line with selft=0, whatever it carried before."""
    lines = [SELFT.sub("", line) + " selft=0" if is_npn(line) else line for line in _joined(text)]
    if not any(map(is_npn, lines)):
        raise ExtractedError("no npn13G2 in the extracted netlist")
    return "\n".join(lines) + "\n"


def lacking_selft(text):
    """npn13G2 lines that do not turn self-heating off."""
    return [line for line in _joined(text) if is_npn(line) and not re.search(r"\sselft=0(\s|$)", line, re.I)]


def _element(line):
    """(name, nodes, model) of an element line; model is None for R, C and other plain elements."""
    words = [word for word in line.split() if "=" not in word]
    if not words or not words[0][0].isalpha():
        return None
    if words[0][0] in "xX":
        return words[0], words[1:-1], words[-1].lower()
    return words[0], words[1:3], None


def _ports(lines):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return set(words[2:])
    raise ExtractedError("no .subckt line in the extracted netlist")


def _is_capacitor(line):
    return line[:1] in ("c", "C")


def _farads(line):
    words = line.split()
    try:
        return float(words[3])
    except (IndexError, ValueError):
        raise ExtractedError(f"cannot read the capacitance in '{line}'") from None


def resistor_bodies(text):
    """{loose node: terminals of its resistor}, for every Rfloat node that is a resistor body.

    Magic gives each rsil, rppd or rhigh body a node of its own that carries the body's capacitance and no
    device terminal, and signoff ties that node to ground through 1e15 ohm. A body is told by its
    couplings: it couples to every terminal net of its own resistor, and more strongly than to the
    terminals of any other. Parallel resistors are interchangeable, so a body is matched to a pair of
    terminal nets, and no pair may get more bodies than it has resistors.
    """
    lines = _joined(text)
    loose = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    pairs = defaultdict(int)
    for line in lines:
        element = _element(line)
        if element and element[2] in RESISTORS:
            pairs[tuple(sorted(set(element[1][:2])))] += 1
    coupled = defaultdict(lambda: defaultdict(float))
    for line in lines:
        if _is_capacitor(line):
            a, b = line.split()[1:3]
            coupled[a][b] += _farads(line)
            coupled[b][a] += _farads(line)

    found, taken = {}, defaultdict(int)
    for node in sorted(loose):
        near = coupled[node]
        fits = [(len(pair), sum(near[net] for net in pair), pair) for pair in pairs if all(near.get(net) for net in pair)]
        if not fits:
            continue
        fits.sort(reverse=True)
        if len(fits) > 1 and fits[0][:2] == fits[1][:2]:
            raise ExtractedError(f"{node} couples alike to the resistors on {' '.join(fits[0][2])} and {' '.join(fits[1][2])}")
        pair = fits[0][2]
        found[node] = pair
        taken[pair] += 1
    for pair, count in taken.items():
        if count > pairs[pair]:
            raise ExtractedError(f"{count} loose nodes match the {pairs[pair]} resistors on {' '.join(pair)}")
    return found


def with_bodies_joined(text):
    """Each resistor body's capacitance split equally between its resistor's two terminals, and its Rfloat gone."""
    bodies = resistor_bodies(text)
    lines = []
    for line in _joined(text):
        words = line.split()
        if line.startswith("Rfloat") and words[1] in bodies:
            continue
        if not _is_capacitor(line) or not (bodies.keys() & set(words[1:3])):
            lines.append(line)
            continue
        farads = _farads(line)
        ends = [[(net, 1.0 / len(bodies[node])) for net in bodies[node]] if node in bodies else [(node, 1.0)] for node in words[1:3]]
        parts = defaultdict(float)
        for a, share_a in ends[0]:
            for b, share_b in ends[1]:
                if a != b:
                    parts[tuple(sorted((a, b)))] += farads * share_a * share_b
        lines += [f"{words[0]}_{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(parts.items()))]
    return "\n".join(lines) + "\n"


def without_dc_path(text):
    """Nets that reach no port and no ground through a resistor or a device other than a capacitor.

    An Rfloat line is no path: it is the extraction's stand-in for one.
    """
    lines = _joined(text)
    ports = _ports(lines) | {"0"}
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    nets = set()
    for line in lines:
        element = _element(line)
        if not element or line.startswith("Rfloat"):
            if element:
                nets.update(element[1])
            continue
        name, nodes, model = element
        nets.update(nodes)
        if name[0] in "cC" or (model or "").startswith("cap"):
            continue
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])
    grounded = {root(net) for net in ports}
    return sorted(net for net in nets if root(net) not in grounded)


def without_shorted_devices(text):
    """Every subcircuit device and resistor with all its terminals on one net dropped, the end dummies among them.

    Capacitors are left to with_capacitors_merged.
    """
    lines = []
    for line in _joined(text):
        element = _element(line)
        if element and line[:1] in "xXrR" and len(set(element[1])) == 1:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_capacitors_merged(text):
    """One capacitor for each pair of nets, carrying the sum and the name and place of the group's first member.

    A capacitor with both ends on one net is dropped. Groups do not reach across .subckt blocks.
    """
    lines = _joined(text)
    scope = 0
    groups = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() in (".subckt", ".ends"):
            scope += 1
        if not _is_capacitor(line):
            continue
        if len(words) != 4:
            raise ExtractedError(f"cannot merge the capacitor '{line}'")
        farads = _farads(line)
        if words[1] == words[2]:
            continue
        groups.setdefault((scope, frozenset(words[1:3])), []).append((index, farads))

    merged = {}
    for members in groups.values():
        first = members[0][0]
        if len(members) == 1:
            merged[first] = lines[first]
        else:
            name, a, b = lines[first].split()[:3]
            merged[first] = f"{name} {a} {b} {sum(farads for _, farads in members):.10g}"
    kept = [merged.get(index, line) for index, line in enumerate(lines) if not _is_capacitor(line) or index in merged]
    return "\n".join(kept) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m beammixer.extracted EXTRACTED COPY", file=sys.stderr)
        return 2
    source, copy = map(Path, argv)
    try:
        text = with_bodies_joined(without_self_heating(source.read_text()))
        text = with_capacitors_merged(without_shorted_devices(text))
    except (ExtractedError, OSError) as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 1
    copy.write_text(f"* {source.name} with selft=0 on every npn13G2, the resistor bodies on their terminals, "
                    f"parallel capacitors merged and devices with every pin on one net dropped, "
                    f"written by beammixer.extracted\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
