# ===========================================================================
#  bias.py                Bias testbench writer and gm13 drift figure
# ===========================================================================
# Writes benches/bias.sch from the sizes of cgm_bias, and runs after each
# bench run as signoff's post script to print gm13_drift_pct.

import json
import math
import os
import sys
from pathlib import Path

from nahwake import xschem

GENERATOR  = "python3 -m benches.bias"
SWEEP_FILE = "bias_gm13.txt"

T_LOW       = 0.0
T_REFERENCE = 27.0
T_HIGH      = 85.0

# Nets of the testbench on the ports of cgm_bias, EN held high
PORT_NETS = {"VDD": "vdd", "VSS": "0", "EN": "vdd", "NBIAS": "nbias", "PBIAS": "pbias"}

# The extracted netlist renumbers M13, so gm13 is read from a replica of M13
# whose gate is on NBIAS and whose drain follows NBIAS through EREP. The
# replica then sits at M13's operating point and draws nothing from NBIAS.
CONTROL = """
.control
op
let gm13_us = @n.xrep.nsg13_lv_nmos[gm] * 1e6
print gm13_us
save @n.xrep.nsg13_lv_nmos[gm]
dc temp {low:g} {high:g} 1
wrdata {sweep} @n.xrep.nsg13_lv_nmos[gm]
.endc
""".format(low=T_LOW, high=T_HIGH, sweep=SWEEP_FILE)


class BenchError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Testbench schematic
# ---------------------------------------------------------------------------

def _label(x, y, net, name, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


def schematic(sizes):
    """xschem text of the bias testbench, with a replica of the sized M13."""
    if sizes.get("cell") != "cgm_bias":
        raise BenchError(f"sizes file is of cell {sizes.get('cell')!r}, not cgm_bias")
    if list(sizes.get("ports", [])) != list(PORT_NETS):
        raise BenchError(f"cgm_bias ports {sizes.get('ports')} differ from {list(PORT_NETS)}")
    found = [device for device in sizes["devices"] if device["name"] == "M13"]
    if len(found) != 1 or found[0]["kind"] != "nmos":
        raise BenchError("sizes file holds no single NMOS M13")
    m13 = found[0]

    lines = xschem._header(GENERATOR, "bias")

    # Device under test
    lines.append("C {../xschem/cgm_bias.sym} 0 0 0 0 {name=X1}")
    for index, port in enumerate(PORT_NETS):
        lines.append(_label(-80, index * 20 + 10, PORT_NETS[port], f"l{index + 1}"))

    # Supply from the corner
    lines += ["C {vsource.sym} -300 0 0 0 {name=VDD value=\\{vdd\\}}",
              _label(-300, -30, "vdd", "l6"),
              _label(-300, 30, "0", "l7")]

    # Replica of M13
    lines += ["C {vcvs.sym} 300 0 0 0 {name=EREP value=1}",
              _label(300, -30, "drep", "l8", 1),
              _label(300, 30, "0", "l9", 1),
              _label(260, -20, "nbias", "l10"),
              _label(260, 20, "0", "l11"),
              f"C {{sg13g2_pr/sg13_lv_nmos.sym}} 500 0 0 0 {{name=REP w={xschem._um(m13['w'])} "
              f"l={xschem._um(m13['l'])} ng={m13['ng']} m=1 model=sg13_lv_nmos spiceprefix=X}}"]
    for pin, net, number in (("d", "drep", 12), ("g", "nbias", 13), ("s", "0", 14), ("b", "0", 15)):
        dx, dy = xschem.MOS_PINS[pin]
        lines.append(_label(500 + dx, dy, net, f"l{number}", 1 if dx >= 0 else 0))

    # Analyses
    lines.append(f'C {{code.sym}} 0 300 0 0 {{name=CONTROL only_toplevel=true value="{CONTROL}"}}')
    return "\n".join(lines) + "\n"


def write(sizes_path, out_path):
    sizes = json.loads(Path(sizes_path).read_text())
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(schematic(sizes))
    return out_path


# ---------------------------------------------------------------------------
#  gm13 drift
# ---------------------------------------------------------------------------

def read_sweep(path):
    """Temperatures and gm13 of the wrdata file the bench writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the temperature sweep wrote nothing")
    temps, gms = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            temp, gm = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a temperature and a gm, got {line.strip()!r}") from None
        temps.append(temp)
        gms.append(gm)
    if not temps:
        raise BenchError(f"{path} holds no sweep points")
    return temps, gms


def drift_pct(temps, gms):
    """Largest |gm(T) - gm(27 C)| / gm(27 C) over 0 C to 85 C, in percent."""
    if len(temps) != len(gms) or len(temps) < 2:
        raise BenchError(f"sweep has {len(temps)} temperatures and {len(gms)} gm values")
    for temp, gm in zip(temps, gms):
        if not (math.isfinite(temp) and math.isfinite(gm)) or gm <= 0:
            raise BenchError(f"sweep point {temp} C has gm {gm}, which is not a positive number")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise BenchError("sweep temperatures do not rise")
    if abs(temps[0] - T_LOW) > 1e-6 or abs(temps[-1] - T_HIGH) > 1e-6:
        raise BenchError(f"sweep runs from {temps[0]:g} C to {temps[-1]:g} C, not {T_LOW:g} C to {T_HIGH:g} C")
    reference = [gm for temp, gm in zip(temps, gms) if abs(temp - T_REFERENCE) <= 1e-6]
    if len(reference) != 1:
        raise BenchError(f"sweep holds no point at {T_REFERENCE:g} C")
    return max(abs(gm - reference[0]) for gm in gms) / reference[0] * 100.0


def main(argv):
    if len(argv) == 3 and argv[0] == "write":
        print(write(argv[1], argv[2]))
        return
    if len(argv) in (1, 2) and argv[0] == "drift":
        folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder given and SIGNOFF_DIR is not set")
        print(f"gm13_drift_pct = {drift_pct(*read_sweep(Path(folder) / SWEEP_FILE)):.6g}")
        return
    raise SystemExit(f"usage: {GENERATOR} write SIZES.json OUT.sch\n"
                     f"       {GENERATOR} drift [RUN_FOLDER]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"bias bench: {error}")
