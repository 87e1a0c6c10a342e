"""Netlist reading for tests."""

import re

PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")


def instances(text):
    """Each instance line of a netlist, with continuation lines joined: name to (nets, model, parameters)."""
    joined = re.sub(r"\n\+ ?", " ", text)
    found = {}
    for line in joined.splitlines():
        if not line.startswith("X"):
            continue
        head = line.split("=", 1)[0].rsplit(" ", 1)[0] if "=" in line else line
        words = head.split()
        parameters = {key: value.strip("'") for key, value in PARAMETER.findall(line[len(head):])}
        found[words[0]] = (words[1:-1], words[-1], parameters)
    return found
