import re

PASSIVES = ("res", "cap", "hbt")
PASSIVE_CORNERS = ("bcs", "wcs")


def _replace(text, pattern, line, deck=False):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1 and not (deck and found and len(set(found)) == 1):
        raise ValueError(f"the header holds {len(found)} lines like {pattern}, one expected")
    return re.sub(pattern, line, text, flags=re.MULTILINE)


def rewrite(text, temp=None, vdd=None, iref=None, passives=None, deck=False):
    """A corner header with its temperature, supply, reference current or passive corner changed.

    PASSIVES is "bcs" or "wcs" and moves the resistor, capacitor and bipolar libraries
    together, as the specification's corners do. A whole DECK may repeat a parameter line
    after its control block, and every copy must then be the same line.
    """
    if temp is not None:
        text = _replace(text, r"^\.temp .*$", f".temp {temp:g}", deck)
    if vdd is not None:
        text = _replace(text, r"^\.param vdd=.*$", f".param vdd={vdd:g}", deck)
    if iref is not None:
        text = _replace(text, r"^\.param iref=.*$", f".param iref={iref:.4g}", deck)
    if passives is not None:
        if passives not in PASSIVE_CORNERS:
            raise ValueError(f"passive corner {passives!r} is none of {PASSIVE_CORNERS}")
        for kind in PASSIVES:
            text = _replace(text, rf"^(\.lib \S+ ){kind}_\w+$", rf"\g<1>{kind}_{passives}")
    return text
