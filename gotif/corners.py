import re

PASSIVES = ("res", "cap", "hbt")
PASSIVE_CORNERS = ("bcs", "wcs")


def _replace(text, pattern, line):
    text, found = re.subn(pattern, line, text, flags=re.MULTILINE)
    if found != 1:
        raise ValueError(f"the header holds {found} lines like {pattern}, one expected")
    return text


def rewrite(text, temp=None, vdd=None, iref=None, passives=None):
    """A corner header with its temperature, supply, reference current or passive corner changed.

    PASSIVES is "bcs" or "wcs" and moves the resistor, capacitor and bipolar libraries
    together, as the specification's corners do.
    """
    if temp is not None:
        text = _replace(text, r"^\.temp .*$", f".temp {temp:g}")
    if vdd is not None:
        text = _replace(text, r"^\.param vdd=.*$", f".param vdd={vdd:g}")
    if iref is not None:
        text = _replace(text, r"^\.param iref=.*$", f".param iref={iref:.4g}")
    if passives is not None:
        if passives not in PASSIVE_CORNERS:
            raise ValueError(f"passive corner {passives!r} is none of {PASSIVE_CORNERS}")
        for kind in PASSIVES:
            text = _replace(text, rf"^(\.lib \S+ ){kind}_\w+$", rf"\g<1>{kind}_{passives}")
    return text
