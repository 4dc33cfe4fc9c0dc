"""Extracted netlists: their blocks and their parallel MOS fingers."""

import re

from .errors import DataError

MOS_MODEL = re.compile(r"^sg13_(hv|lv)_(n|p)mos$", re.I)
MULTIPLIER = re.compile(r"^m=(\S+)$", re.I)


def blocks(text):
    """Subcircuit names of a run's cells.spice."""
    return [match.group(1) for line in text.splitlines() if (match := re.match(r"\.subckt\s+(\S+)", line, re.I))]


def unextracted(text):
    """Blocks of a run's cells.spice that Magic did not extract."""
    lines = text.splitlines()
    return [match.group(1) for number, line in enumerate(lines)
            if (match := re.match(r"\.subckt\s+(\S+)", line, re.I))
            and (number == 0 or lines[number - 1].strip() != f"* {match.group(1)}, extracted by Magic")]


def logical_lines(text):
    """Lines of a SPICE netlist with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise DataError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _finger(words, cell):
    """(key, count, head) of a MOS instance line, or None for any other line."""
    model = next((index for index, word in enumerate(words) if MOS_MODEL.match(word)), None)
    if cell is None or model is None or not words[0].lower().startswith("x"):
        return None
    count, sizes = 1.0, []
    for word in words[model + 1:]:
        found = MULTIPLIER.match(word)
        if not found:
            sizes.append(word.lower())
            continue
        try:
            count = float(found.group(1))
        except ValueError:
            raise DataError(f"{words[0]} in {cell} has m={found.group(1)}") from None
    nodes = tuple(word.lower() for word in words[1:model + 1])
    return (cell, nodes, tuple(sorted(sizes))), count, words[:model + 1] + sizes


def fingers_merged(text):
    """(text, fingers, instances): MOS instances of one subcircuit with equal nodes, model and
    sizes become one instance whose m counts them, which is exact where no mismatch is drawn."""
    entries, groups, cell = [], {}, None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        finger = _finger(words, cell) if words else None
        if finger is None:
            entries.append(line)
            continue
        key, count, head = finger
        if key not in groups:
            groups[key] = [head, 0.0, 0]
            entries.append(key)
        groups[key][1] += count
        groups[key][2] += 1

    # Write each merged instance where its first finger stood
    lines = []
    for entry in entries:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        head, total, _ = groups[entry]
        lines.append(" ".join(head) + (f" m={total:g}" if total != 1 else ""))
    fingers = sum(count for _, _, count in groups.values())
    return "\n".join(lines) + "\n", fingers, len(groups)
