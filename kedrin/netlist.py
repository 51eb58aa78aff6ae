"""Device count of a deck, with every subcircuit instance expanded."""

import re


def subcircuits(text):
    """{name: [lines]} of the .subckt blocks in a SPICE text, continuation lines joined; nested ones count as global."""
    text = re.sub(r"\n\+", " ", text)
    found, stack = {}, []
    for line in text.splitlines():
        line = re.sub(r"(\s\$|;).*", "", line)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            stack.append(words[1].lower())
            found[stack[-1]] = []
        elif head == ".ends":
            if not stack:
                raise ValueError(".ends without .subckt")
            stack.pop()
        elif stack:
            found[stack[-1]].append(line)
    if stack:
        raise ValueError(f".subckt {stack[-1]} has no .ends")
    return found


def _model(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def count(text, top_lines):
    """{kind: count} for the instance lines `top_lines`, expanding the subcircuits of `text`.

    Kinds: mos (kit transistors), passive (kit resistors and capacitors), wire (plain C and R)."""
    parts = subcircuits(text)
    totals = {"mos": 0, "passive": 0, "wire": 0}
    cache = {}

    def expand(lines, stack):
        tally = {"mos": 0, "passive": 0, "wire": 0}
        for line in lines:
            words = re.sub(r"(\s\$|;).*", "", line).split()
            if not words or words[0][0] in "*.":
                continue
            letter, model = words[0][0].lower(), _model(words)
            if letter == "x" and re.match(r"sky130_fd_pr__(special_)?[np]fet", model):
                tally["mos"] += 1
            elif letter == "x" and model.startswith("sky130_fd_pr__"):
                tally["passive"] += 1
            elif letter == "x":
                if model not in parts:
                    raise ValueError(f"no .subckt {model}, used by {words[0]}")
                if model in stack:
                    raise ValueError(f".subckt {model} holds itself")
                if model not in cache:
                    cache[model] = expand(parts[model], stack | {model})
                for kind in tally:
                    tally[kind] += cache[model][kind]
            elif letter == "m":
                tally["mos"] += 1
            elif letter in "rc":
                tally["wire"] += 1
        return tally

    for kind, value in expand(top_lines, frozenset()).items():
        totals[kind] += value
    return totals


def headers(text):
    """{name: [ports]} of the .subckt lines in a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = re.sub(r"(\s\$|;).*", "", line).split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


# nets of each element letter that carries a fixed count; X lines hold theirs up to the model name
NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


def terminals(words):
    """(nets, model) of one element line split into words; model is None for plain elements."""
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise ValueError(f"{words[0]} names no nets and model")
        return [net.lower() for net in plain[:-1]], plain[-1].lower()
    if letter not in NODES or len(words) < NODES[letter] + 1:
        raise ValueError(f"can't read the nets of {' '.join(words)}")
    return [net.lower() for net in words[1:1 + NODES[letter]]], None


def flatten(text, instance, prefix, inline=()):
    """The element lines of one subcircuit instance written at the top level, so that a deck can reach its inner nets.

    Ports become the instance's nets, every other net becomes prefix_net and every element name takes the prefix after
    its letter. Instances of the subcircuits in `inline` are flattened the same way under prefix_name; others stay
    instances. Characters that are not word characters in a net ('#' in the kit's cells) become 'h'."""
    parts, header = subcircuits(text), headers(text)
    inline = {name.lower() for name in inline}

    def expand(words, prefix, depth):
        nets, model = terminals(words)
        if model not in parts:
            raise ValueError(f"no .subckt {model}, used by {words[0]}")
        if len(nets) != len(header[model]):
            raise ValueError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(header[model])} ports")
        if depth > 8:
            raise ValueError(f".subckt {model} nests too deep")
        mapping = dict(zip(header[model], nets))
        lines = []
        for line in parts[model]:
            inner = line.split()
            if not inner or inner[0][0] in "*.":
                continue
            nets_inner, model_inner = terminals(inner)
            renamed = [mapping.get(net, f"{prefix}_{re.sub(r'[^0-9a-z_]', 'h', net)}") if net != "0" else "0"
                       for net in nets_inner]
            name = f"{inner[0][0]}{prefix}_{inner[0][1:]}".lower()
            if model_inner in inline:
                lines += expand([name, *renamed, model_inner] + [w for w in inner if "=" in w], name[1:], depth + 1)
                continue
            rest = inner[1 + len(nets_inner):]
            lines.append(" ".join([name, *renamed, *rest]))
        return lines

    return expand(instance.split(), prefix, 0)
