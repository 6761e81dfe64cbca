"""Merge identical parallel fingers of Magic's capacitance-only extraction into one instance each."""
import argparse
import re
import sys
from collections import OrderedDict

# Fingers whose drain and source are swapped are the same device once their junctions swap too.
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
MULTIPLIERS = {"m", "mult", "nf"}


class NetlistError(Exception):
    pass


class Finger:
    def __init__(self, line, number):
        fields = line.split()
        if len(fields) < 7:
            raise NetlistError(f"line {number}: a transistor needs four nets, a model and w, l: {line!r}")
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.parameters = OrderedDict()
        for field in fields[6:]:
            match = PARAMETER.match(field)
            if not match:
                raise NetlistError(f"line {number}: cannot read {field!r} in {line!r}")
            key = match.group(1).lower()
            if key in self.parameters:
                raise NetlistError(f"line {number}: {key} given twice")
            self.parameters[key] = match.group(2)
        for key in ("w", "l"):
            if key not in self.parameters:
                raise NetlistError(f"line {number}: no {key} in {line!r}")

    def is_dummy(self):
        return len({self.drain, self.gate, self.source}) == 1

    def can_merge(self):
        return not self.is_dummy() and not MULTIPLIERS & set(self.parameters)

    def key(self):
        drain, source = self.drain, self.source
        parameters = dict(self.parameters)
        if source < drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        return (drain, self.gate, source, self.bulk, self.model, tuple(sorted(parameters.items())))

    def line(self, count=1):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        words += [f"{key}={value}" for key, value in self.parameters.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        return " ".join(words)


def join_continuations(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def merge(text):
    """The merged netlist and a count of fingers before and instances after."""
    header, body, footer = [], [], []
    groups = OrderedDict()
    section = header
    subcircuits = 0
    fingers_read = 0
    for number, line in join_continuations(text):
        lowered = line.lower()
        if section is header:
            if lowered.startswith(".subckt"):
                subcircuits += 1
                header.append(line)
                section = body
            elif line and not line.startswith("*"):
                raise NetlistError(f"line {number}: {line!r} before .subckt")
            else:
                header.append(line)
            continue
        if section is footer:
            if line and not line.startswith("*"):
                raise NetlistError(f"line {number}: {line!r} after .ends")
            footer.append(line)
            continue

        if lowered.startswith(".ends"):
            footer.append(line)
            section = footer
        elif not line or line.startswith("*"):
            body.append(("text", line))
        elif lowered.startswith("x"):
            finger = Finger(line, number)
            fingers_read += 1
            if finger.can_merge():
                key = finger.key()
                if key not in groups:
                    groups[key] = [finger]
                    body.append(("group", key))
                else:
                    groups[key].append(finger)
            else:
                body.append(("text", finger.line()))
        elif lowered[0] in "cr":
            body.append(("text", line))
        else:
            raise NetlistError(f"line {number}: no rule for {line!r}")

    if subcircuits != 1 or section is not footer:
        raise NetlistError("the netlist must hold exactly one .subckt closed by .ends")

    lines = list(header)
    for kind, item in body:
        if kind == "text":
            lines.append(item)
        else:
            fingers = groups[item]
            lines.append(fingers[0].line(len(fingers)))
    lines += footer

    after = sum(1 for line in lines if line.lower().startswith("x"))
    return "\n".join(lines) + "\n", fingers_read, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's capacitance-only netlist of the cell")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by scripts/merge_fingers.py\n")
        handle.write(merged)
    print(f"merge_fingers: {before} transistors into {after} instances, {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
