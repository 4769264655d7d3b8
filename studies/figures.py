import math
import re

# Python's float() also takes nan, inf and 1_000, so the text is matched first
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


def read_figures(path, fail):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if not match or not NUMBER.match(match.group(2)):
                fail("%s line %d is not 'name = number': %s" % (path, number, line.strip()))
            value = float(match.group(2))
            if not math.isfinite(value):
                fail("%s line %d is not a finite number: %s" % (path, number, line.strip()))
            if match.group(1) in figures:
                fail("%s line %d repeats %s" % (path, number, match.group(1)))
            figures[match.group(1)] = value
    return figures


def figure(figures, name, fail):
    if name not in figures:
        fail("the run printed no figure %s" % name)
    return figures[name]
