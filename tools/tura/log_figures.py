"""Figures that a bench prints as `name = value` lines in its log."""

import math
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class FigureError(ValueError):
    pass


def number(printed, name, whole=False):
    """printed[name], the text of a figure, as a float. A value that is no number or not finite fails,
    and so does one that is not a whole number where `whole` asks for one."""
    text = printed[name]
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{name} = {text!r} is no number") from None
    if not math.isfinite(value) or (whole and value != int(value)):
        raise FigureError(f"{name} = {text} is not a {'whole number' if whole else 'finite number'}")
    return value
