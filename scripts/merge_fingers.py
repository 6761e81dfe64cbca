"""Merge identical parallel fingers and MIM units of Magic's capacitance-only extraction into one
instance each."""
import argparse
import re
import sys
from collections import OrderedDict

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
MULTIPLIERS = {"m", "mult", "mf", "nf"}


class NetlistError(Exception):
    pass


class Finger:
    """One instance line: a transistor finger, a MIM unit or a resistor."""

    def __init__(self, line, number):
        fields = line.split()
        first = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
        if first < 4:
            raise NetlistError(f"line {number}: an instance needs two nets and a model: {line!r}")
        self.name = fields[0]
        self.nets = fields[1:first - 1]
        self.model = fields[first - 1]
        self.parameters = OrderedDict()
        for field in fields[first:]:
            match = PARAMETER.match(field)
            if not match:
                raise NetlistError(f"line {number}: cannot read {field!r} in {line!r}")
            key = match.group(1).lower()
            if key in self.parameters:
                raise NetlistError(f"line {number}: {key} given twice")
            self.parameters[key] = match.group(2)
        if self.is_transistor():
            if len(self.nets) != 4:
                raise NetlistError(f"line {number}: a transistor needs four nets: {line!r}")
            for key in ("w", "l"):
                if key not in self.parameters:
                    raise NetlistError(f"line {number}: no {key} in {line!r}")
        elif len(self.nets) == 4:
            raise NetlistError(f"line {number}: a four-terminal {self.model} is not a transistor")

    def is_transistor(self):
        return "fet" in self.model

    def is_dummy(self):
        if self.is_transistor():
            return len(set(self.nets[:3])) == 1
        return len(set(self.nets)) == 1

    def can_merge(self):
        return not self.is_dummy() and not MULTIPLIERS & set(self.parameters)

    def key(self):
        nets = list(self.nets)
        parameters = dict(self.parameters)
        # Fingers whose drain and source are swapped are the same device once their junctions swap too.
        if self.is_transistor() and nets[2] < nets[0]:
            nets[0], nets[2] = nets[2], nets[0]
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        return (tuple(nets), self.model, tuple(sorted(parameters.items())))

    def line(self, count=1):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={value}" for key, value in self.parameters.items()]
        if count > 1:
            # the MIM models scale their mismatch with mf, the others with mult
            spread = "mf" if "cap_mim" in self.model else "mult"
            words += [f"m={count}", f"{spread}={count}"]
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
    print(f"merge_fingers: {before} devices into {after} instances, {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
