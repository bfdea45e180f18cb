# ------------------------------------------------------------------------------
# values.py    kit-style parameter strings to nanometres
# ------------------------------------------------------------------------------

import re

from adroit.tech.rules import RuleError

SCALE = {"u": 1000, "n": 1}


class ParameterError(RuleError):
    """A PCell parameter that cannot be read or breaks a rule."""


def length(name, text, grid):
    """'0.74u' or '740n' to an integer of nanometres on the grid."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*([un])\s*", str(text))
    if not match:
        raise ParameterError(f"{name}={text!r} is not a length such as '0.5u' or '500n'")
    value = float(match.group(1)) * SCALE[match.group(2)]
    nanometres = round(value)
    if abs(value - nanometres) > 1e-6 or nanometres % grid:
        raise ParameterError(f"{name}={text} is off the {grid} nm manufacturing grid (rule grid)")
    return nanometres


def count(name, text, least=1):
    match = re.fullmatch(r"\s*([0-9]+)\s*", str(text))
    if not match:
        raise ParameterError(f"{name}={text!r} is not a whole number such as '2'")
    value = int(match.group(1))
    if value < least:
        raise ParameterError(f"{name}={value} is below {least}")
    return value


def choice(name, text, options):
    value = str(text).strip()
    if value not in options:
        raise ParameterError(f"{name}={text!r} is not one of {', '.join(options)}")
    return value


def at_least(name, value, rule, rules):
    """Refuse a value under the rule's minimum, naming the rule."""
    least = rules.nm(rule)
    if value < least:
        raise ParameterError(f"{name}={value / 1000:g}u is under {rule} {least / 1000:g}u")
    return value


def length_list(name, text, grid, number):
    """'0.3u,-,0.74u' to nanometres per item, None for '-', and None for empty text."""
    if not str(text).strip():
        return None
    items = [item.strip() for item in str(text).split(",")]
    if len(items) != number:
        raise ParameterError(f"{name}={text!r} must give {number} values, one for each item")
    return [None if item == "-" else length(f"{name}[{index}]", item, grid) for index, item in enumerate(items)]
