# Quantities given on the command line

import math
import re

from .errors import BadInput

# Bias currents that a block accepts, A
BIAS_RANGE = (0.5e-9, 1e-6)


def parse_quantity(text, argument, unit="", prefixed=False):
    """Read '5k', '20n', '20nA' or '5p' as a positive number.

    With prefixed, a plain number such as '20' is refused, because a current or a capacitance
    given without its prefix is almost always a slip (20 A, 5 F).
    """
    prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    else:
        pattern = r"\s*([0-9]*\.?[0-9]+)([eE][-+]?[0-9]+)?\s*(meg|[fpnumk]?)" + f"(?:{re.escape(unit)})?" + r"\s*"
        match = re.fullmatch(pattern, text) if isinstance(text, str) else None
        if not match:
            raise BadInput(argument, f"{text!r} is not a quantity such as 5k, 20n or 5p")
        if prefixed and not match.group(2) and not match.group(3):
            example = {"A": "20n", "F": "5p"}.get(unit, "5k")
            raise BadInput(argument, f"{text!r} has no unit prefix; write it as, for example, {example}")
        value = float(match.group(1) + (match.group(2) or "")) * prefixes[match.group(3)]
    if not math.isfinite(value) or value <= 0:
        raise BadInput(argument, f"{text!r} must be above 0")
    return value
