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
