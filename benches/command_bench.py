# Shared parts of the command benches

import os
import re


def joined_lines(text):
    """Lines with continuations joined, comments kept"""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def subckt_span(lines, cell, error):
    """(index of the .subckt line, index of its .ends); error is the bench's own exception"""
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)),
                 None)
    if start is None:
        raise error(f"the netlist has no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[i])), None)
    if end is None:
        raise error(f"the netlist's .subckt {cell} has no .ends")
    return start, end


def environment(name, error):
    """A variable that signoff sets for a command bench"""
    value = os.environ.get(name, "")
    if not value:
        raise error(f"{name} is not set; signoff sets it for a command bench")
    return value
