"""The block's sizes as SPICE .param lines, shared by the netlist and the layout."""

import math
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}

LNA_NAMES = (
    "l_gate", "w_finger", "nf_cg", "nf_cs", "nf_bg", "nf_bs", "nf_kg", "nf_kc", "nf_kbs",
    "rcg_w", "rcg_l", "rcs_w", "rcs_l", "rb_w", "rb_l", "rg_w", "rg_l", "rbr_w", "rbr_l",
    "rkg1_w", "rkg1_l", "rkg2_w", "rkg2_l", "rkc1_w", "rkc1_l", "rkc2_w", "rkc2_l",
    "cin_w", "cin_l", "cin_n", "cc_w", "cc_l", "cc_n", "cb_w", "cb_l", "cb_n",
    "ckg_w", "ckg_l", "ckg_n", "ckc_w", "ckc_l", "ckc_n",
    "i_cg_bias", "i_cs_bias",
)

# finger counts and MIM unit counts, which the netlist uses as multipliers
COUNTS = ("nf_cg", "nf_cs", "nf_bg", "nf_bs", "nf_kg", "nf_kc", "nf_kbs", "cin_n", "cc_n", "cb_n", "ckg_n",
          "ckc_n")
CURRENTS = ("i_cg_bias", "i_cs_bias")

# ngspice skips any letters after a number, so it reads 4O as 4 and 1F as 1e-15. We take
# digits and at most one scale suffix, and no unit word, because the file's units are fixed.
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
WRITTEN = "digits with at most a SPICE scale suffix such as u or meg, and no unit"

# A bias current is read in amperes. Written without a suffix and above 10 mA it is far more
# likely a missing u (270 for 270u) than a real current, so it is refused.
PLAIN_CURRENT_MAX = 10e-3


class ParamError(ValueError):
    pass


def number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def plain_current(text: str, value: float) -> str | None:
    """What is wrong with a bias current written without a scale suffix, or None."""
    if value <= PLAIN_CURRENT_MAX:
        return None
    if value >= 1:
        example = f"{value:g}u for {value:g} uA"
    else:
        example = f"{value * 1e3:g}m for {value * 1e3:g} mA"
    return (f"{text} is read in amperes ({value:g} A), and a bias current above 10 mA must carry a scale "
            f"suffix, such as {example}")


def fault(name: str, text: str, value: float) -> str | None:
    """What is wrong with a value of lna.param, or None."""
    if not math.isfinite(value):
        return f"{name} = {text} is not a finite number"
    if name in COUNTS:
        if value < 1 or value != round(value):
            return f"{name} = {text} is a device count, so it must be a whole number of at least 1"
    elif name in LNA_NAMES and value <= 0:
        return f"{name} = {text} must be above zero"
    elif name in CURRENTS and not NUMBER.fullmatch(text)[2] and (problem := plain_current(text, value)):
        return f"{name} = {problem}"
    elif name in LNA_NAMES and name not in CURRENTS and NUMBER.fullmatch(text)[2]:
        return f"{name} = {text}: sizes are in um, so write the number of um without a scale suffix"
    return None


def read(path: str | Path, names=LNA_NAMES) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such parameter file")
    values, lines = {}, {}
    for count, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        where = f"{path}:{count}: {raw.strip()!r}"
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S*)", line, re.I)
        if not match:
            raise ParamError(f"{where}: expected '.param NAME = VALUE'")
        name, text = match[1].lower(), match[2]
        if name not in names:
            raise ParamError(f"{where}: unknown parameter {name}")
        if name in values:
            raise ParamError(f"{where}: {name} is set twice (first on line {lines[name]})")
        if not text:
            raise ParamError(f"{where}: {name} has no value")
        try:
            value = number(text)
        except ValueError:
            raise ParamError(f"{where}: {text!r} is not a number (write {WRITTEN})") from None
        if problem := fault(name, text, value):
            raise ParamError(f"{where}: {problem}")
        values[name] = value
        lines[name] = count
    if missing := [name for name in names if name not in values]:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return values


def render(param_path: str | Path, xschem_netlist: str | Path, out: str | Path) -> None:
    """Put the checked .param lines first in the subcircuit, where the schematic includes the file.

    netgen reads a card before the lines that use it, and xschem writes user code last.
    """
    values = read(param_path)
    name = Path(param_path).name
    text = Path(xschem_netlist).read_text()
    include = re.compile(rf"^\.include\s+['\"]?{re.escape(name)}['\"]?\s*$", re.M)
    if len(include.findall(text)) != 1:
        raise ParamError(f"{xschem_netlist}: expected one '.include {name}' line")
    lines = [f"* from {param_path}"] + [f".param {key} = {values[key]:.6g}" for key in values]
    text = include.sub("", text)
    head = re.search(r"^\.subckt .*$", text, re.M | re.I)
    if not head:
        raise ParamError(f"{xschem_netlist}: no .subckt line")
    Path(out).write_text(text[: head.end()] + "\n" + "\n".join(lines) + text[head.end():])


USAGE = "usage: python -m lauwin.params PARAM_FILE [XSCHEM_NETLIST OUT]"
HELP = """
Checks the .param lines of PARAM_FILE (designs/lna/lna.param). Given the netlist that xschem
wrote and an output path, it also writes that netlist with the checked values placed first in
its subcircuit, as make netlist does. Exit status 1 means a bad value, which is printed."""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if "-h" in argv or "--help" in argv:
        print(USAGE + "\n" + HELP)
        return 0
    try:
        if len(argv) == 1:
            read(argv[0])
        elif len(argv) == 3:
            render(*argv)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (ParamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
