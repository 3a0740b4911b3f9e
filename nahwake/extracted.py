# ===========================================================================
#  extracted.py           Loop prediction with the extracted wiring
# ===========================================================================
# The sizing tool's loop model holds a 20 fF wiring allowance on the pass
# gate and the divider tap. This reruns one of its cases with the wiring
# capacitance that extraction of the ldo layout finds on the gate, the tap
# and VOUT in place of that allowance. Every capacitor from one of these
# nets to any other net counts as grounded, because the other ends are
# supplies or nodes that move little against the gate's swing.

import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

from nahwake import loop
from nahwake.regulator import WIRE_F

CASE  = "tt_27 1.08 V active 10 uA"
NETS  = {"gate": "c1", "tap": "ctap", "VOUT": "cl"}
VALUE = re.compile(r"^([0-9.eE+-]+)([afpnum]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise ExtractedError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring(netlist_text, cell="ldo"):
    """Wiring capacitance on each net of NETS in the extracted cell, in F.
    Pieces of one net (NET__...) count as the net; capacitors between two
    pieces of the same net are left out."""
    totals = {net: 0.0 for net in NETS}
    inside, seen = False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise ExtractedError(f"capacitor line is cut short: {line.strip()}")
        ends = [word.split("__")[0] for word in words[1:3]]
        value = number(words[3])
        if ends[0] == ends[1]:
            continue
        for end in ends:
            if end in totals:
                totals[end] += value
    if not seen:
        raise ExtractedError(f"the netlist has no subcircuit {cell}")
    for net, value in totals.items():
        if value <= 0:
            raise ExtractedError(f"no wiring capacitance found on net {net}")
    return totals


def prediction(report, netlist_text, case=CASE):
    """The loop model's figures of one case, with the schematic allowance
    and with the extracted wiring."""
    try:
        params = loop.LoopParams.from_mapping(report["loop_params"][case])
        cc = report["cc_units"] * report["cc_unit_f"]
    except KeyError as error:
        raise ExtractedError(f"the sizing report has no {error.args[0]}") from None
    caps = wiring(netlist_text)
    drawn = replace(params, c1=params.c1 - WIRE_F + caps["gate"], ctap=params.ctap - WIRE_F + caps["tap"],
                    cl=params.cl + caps["VOUT"], cc=cc)
    figures = {}
    for name, values in (("schematic", replace(params, cc=cc)), ("extracted", drawn)):
        margin = loop.margins(values)
        figures[name] = {"pm_deg": margin.pm_deg, "ugf_hz": margin.ugf_hz, "l0_db": margin.l0_db}
    figures["wiring_f"] = caps
    figures["case"] = case
    return figures


def text(figures):
    lines = [f"Loop model at {figures['case']}, Cc from the sizing report", ""]
    for net, value in figures["wiring_f"].items():
        lines.append(f"  wiring on {net:<5} {value * 1e15:8.1f} fF")
    lines.append("")
    for name in ("schematic", "extracted"):
        values = figures[name]
        lines.append(f"  {name:<10} pm {values['pm_deg']:6.2f} deg   ugf {values['ugf_hz'] / 1e6:6.3f} MHz   "
                     f"L(0) {values['l0_db']:6.2f} dB")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m nahwake.extracted LDO_REPORT.json EXTRACTED.spice OUT.json", file=sys.stderr)
        return 2
    try:
        report = json.loads(Path(argv[1]).read_text())
        figures = prediction(report, Path(argv[2]).read_text())
    except (OSError, json.JSONDecodeError, ExtractedError, loop.LoopError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(json.dumps(figures, indent=2) + "\n")
    Path(argv[3]).with_suffix(".txt").write_text(text(figures))
    print(text(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
