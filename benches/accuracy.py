# ===========================================================================
#  accuracy.py            Prediction study over generated design variants
# ===========================================================================
# Every variant of designs/accuracy.toml is sized from its own design file,
# drawn as schematics and netlisted, and its bias, dc and stb benches run at
# tt_27 and the extreme corner at the lowest supply. The tool's figures are
# compared with the simulated ones on their linear values.

import argparse
import json
import math
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from benches import bias as bias_bench
from benches import ldo_benches as bench
from nahwake import bias, kit, loop, regulator, spice, xschem
from nahwake import design as design_file

GENERATOR = "python3 -m benches.accuracy"
LIMIT     = 1.2          # largest ratio of predicted and simulated values
STEPS     = 1000
TYPICAL   = "tt_27"
CELLS     = ("cgm_bias", "error_amp", "pass_device", "divider", "ccomp", "cload", "gate_boost", "ldo")

# Figures in the order of the report, with their units as printed
FIGURES = {
    "gm13": ("gm13", "uS"),
    "l0":   ("L(0)", "dB"),
    "p1":   ("low pole", "Hz"),
    "p2":   ("second pole", "Hz"),
    "ugf":  ("unity-gain frequency", "Hz"),
    "pm":   ("phase margin", "deg"),
}
LOOP_FIGURES = ("l0", "p1", "p2", "ugf", "pm")

PENDING_KEY     = "brief:study:accuracy"
PENDING_SECTION = "#  Studies and own checks"


class StudyError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Variants
# ---------------------------------------------------------------------------

def read_variants(path):
    """Extreme corner and {variant: {(section, key): value}} of the study file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path.name}: {error}") from None
    extreme = data.get("extreme")
    if extreme not in kit.corners() or extreme == TYPICAL:
        raise StudyError(f"{path.name}: extreme must name a locked corner other than {TYPICAL}, not {extreme!r}")
    tables = data.get("variant")
    if not isinstance(tables, dict) or not tables:
        raise StudyError(f"{path.name}: no [variant.NAME] tables")
    variants = {}
    for name, sections in tables.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise StudyError(f"{path.name}: variant name {name!r} is not lower-case words")
        changes = {}
        for section, keys in sections.items():
            if not isinstance(keys, dict):
                raise StudyError(f"{path.name}: variant {name} changes {section!r}, which is not a section")
            for key, value in keys.items():
                changes[(section, key)] = value
        variants[name] = changes
    return extreme, variants


def _toml_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"variant value {value!r} is not a number")
    return repr(value)


def variant_text(base, name, changes):
    """The base design file with the variant's keys changed in place."""
    section, done, lines = None, set(), []
    for line in base.splitlines():
        heading = re.match(r"^\[(\w+)\]\s*$", line)
        if heading:
            section = heading[1]
        entry = re.match(r"^(\w+)(\s*=\s*)", line)
        if entry and (section, entry[1]) in changes:
            line = f"{entry[1]}{entry[2]}{_toml_value(changes[(section, entry[1])])}"
            done.add((section, entry[1]))
        lines.append(line)
    missing = sorted(set(changes) - done)
    if missing:
        raise StudyError(f"variant {name}: the design file has no key {', '.join('.'.join(key) for key in missing)}")
    changed = ", ".join(f"{section}.{key} = {_toml_value(value)}" for (section, key), value in changes.items())
    header = [f"# Written by {GENERATOR} for variant {name}",
              f"# designs/ldo.toml with {changed or 'no change'}"]
    return "\n".join(header + lines) + "\n"


# ---------------------------------------------------------------------------
#  Sizing, schematics and bench netlists of one variant
# ---------------------------------------------------------------------------

def build_variant(name, text, folder, tables_dir, sram_path):
    """Sizes the variant from its design file, writes its schematics and
    netlists its bias, dc and stb benches. Returns the design and both
    sizing reports."""
    folder = Path(folder).resolve()
    sizes_dir, cells_dir, benches_dir, home = (folder / part for part in ("sizes", "xschem", "benches", "home"))
    for path in (sizes_dir, cells_dir, benches_dir, home / ".xschem"):
        path.mkdir(parents=True, exist_ok=True)
    design_path = folder / "ldo.toml"
    design_path.write_text(text)
    design = design_file.read(design_path)

    # Sizes
    bias_sizes, bias_report = bias.size(design, tables_dir, sizes_dir / "runs")
    sram = json.loads(Path(sram_path).read_text())
    cell_sizes, report = regulator.size(design, tables_dir, bias_report, sizes_dir / "runs", sram)
    for sizes in [bias_sizes, *cell_sizes]:
        (sizes_dir / f"{sizes['cell']}.json").write_text(json.dumps(sizes, indent=1) + "\n")
    (sizes_dir / "cgm_bias_report.json").write_text(json.dumps(bias_report, indent=1) + "\n")
    (sizes_dir / "ldo_report.json").write_text(json.dumps(report, indent=1, default=regulator._plain) + "\n")

    # Schematics and bench netlists
    xschem.write([sizes_dir / f"{cell}.json" for cell in CELLS], cells_dir, cells_dir, home)
    ldo = json.loads((sizes_dir / "ldo.json").read_text())
    (benches_dir / "bias.sch").write_text(bias_bench.schematic(bias_sizes))
    for name_ in ("dc", "stb"):
        (benches_dir / f"{name_}.sch").write_text(bench.schematic(name_, ldo))
    for name_ in ("bias", "dc", "stb"):
        xschem.netlist(benches_dir / f"{name_}.sch", benches_dir, home, subcircuit=False, library=[cells_dir])
    return {"design": design, "bias_report": bias_report,
            "report": json.loads((sizes_dir / "ldo_report.json").read_text())}


# ---------------------------------------------------------------------------
#  Decks
# ---------------------------------------------------------------------------

GATE_PRINT = "let gate_v = v(x1.gate)\nprint gate_v\nprint vreg_v"


def corner_deck(netlist_text, title, corner, vdd, iload=None):
    """A netlisted bench at one corner and supply, with its cells in place."""
    state = kit.corner(corner)
    body = [line for line in netlist_text.splitlines()[1:] if line.strip().lower() != ".end"]
    params = f".param vdd={vdd:g}" + ("" if iload is None else f" iload={iload:g}")
    text = "\n".join([f"* {title}", *kit.model_lines(state), f".temp {state.temp:g}", params, *body, ".end"])
    return bench.boost_nodesets(text + "\n", True)


def dc_deck(netlist_text, title, corner, vdd, iload):
    if "print vreg_v" not in netlist_text:
        raise StudyError("the dc bench prints no vreg_v")
    return corner_deck(netlist_text.replace("print vreg_v", GATE_PRINT), title, corner, vdd, iload)


@dataclass(frozen=True)
class Case:
    variant: str
    corner:  str
    vdd:     float
    iload:   float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:.2f} V {load_label(self.iload)}"

    @property
    def key(self):
        """The sizing report's loop case."""
        return f"{self.corner} {self.vdd:.2f} V active {self.iload * 1e6:g} uA"

    @property
    def folder(self):
        return f"{self.corner}_{self.iload * 1e6:g}ua"


def load_label(iload):
    if iload == 0:
        return "no load"
    if iload >= 1e-3:
        return f"{iload * 1e3:g} mA"
    return f"{iload * 1e6:g} uA"


def cases(variant, design, extreme):
    vdd = design["supply"]["vdd_min"]
    loads = (0.0, design["load"]["iload_min"], design["load"]["iload_max"])
    return [Case(variant, corner, vdd, iload) for corner in (TYPICAL, extreme) for iload in loads]


def jobs(variant, design, folder, extreme):
    """ngspice runs of one variant: the bias bench per corner, dc and stb per case."""
    folder = Path(folder).resolve()
    texts = {name: (folder / "benches" / f"{name}.spice").read_text() for name in ("bias", "dc", "stb")}
    vdd = design["supply"]["vdd_min"]
    found = []
    for corner in (TYPICAL, extreme):
        found.append(spice.Job(corner_deck(texts["bias"], f"accuracy {variant} bias {corner}", corner, vdd),
                               folder / "runs" / f"bias_{corner}", ("gm13_us",), STEPS))
    for case in cases(variant, design, extreme):
        found.append(spice.Job(dc_deck(texts["dc"], f"accuracy {variant} dc {case.label}", case.corner, vdd,
                                       case.iload),
                               folder / "runs" / f"dc_{case.folder}", ("vreg_v", "iq_ua", "gate_v"), STEPS))
        found.append(spice.Job(corner_deck(texts["stb"], f"accuracy {variant} stb {case.label}", case.corner, vdd,
                                           case.iload),
                               folder / "runs" / f"stb_{case.folder}", ("loop_gain_db", "ugf_hz", "pm_deg"), STEPS))
    return found


# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

def positive(value, what):
    """value as a float, or StudyError when it is not a positive finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)):
        raise StudyError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{what} is {value:g}, not a positive finite value")
    return value


def ratio(predicted, simulated, what="figure"):
    """The larger of predicted/simulated and its inverse."""
    predicted = positive(predicted, f"predicted {what}")
    simulated = positive(simulated, f"simulated {what}")
    return max(predicted / simulated, simulated / predicted)


@dataclass(frozen=True)
class Comparison:
    variant:   str
    case:      str
    figure:    str
    predicted: float
    simulated: float

    @property
    def ratio(self):
        return ratio(self.predicted, self.simulated, f"{self.figure} of {self.variant} at {self.case}")

    @property
    def miss(self):
        return self.ratio > LIMIT


def worst(comparisons):
    """The comparison with the largest ratio; ties keep the first."""
    comparisons = list(comparisons)
    if not comparisons:
        raise StudyError("no comparisons to pick the worst from")
    chosen = comparisons[0]
    for comparison in comparisons[1:]:
        if comparison.ratio > chosen.ratio:
            chosen = comparison
    return chosen


def predicted_loop(report, case, freqs):
    """The tool's loop figures of one case. Its poles come from the bench's
    fit applied to the model's own loop gain on the bench's frequencies."""
    try:
        params = loop.LoopParams.from_mapping(report["loop_params"][case.key])
        cc = report["cc_units"] * report["cc_unit_f"]
    except KeyError as error:
        raise StudyError(f"{case.variant}: the sizing report has no {error.args[0]}") from None
    params = replace(params, cc=cc * regulator.CAP_FACTOR[kit.corner(case.corner).cap])
    margin = loop.margins(params)
    try:
        _, low, high, zero = bench.fit(freqs, loop.loop_gain(params, freqs))
    except bench.BenchError as error:
        raise StudyError(f"{case.variant} {case.label}: fit of the model's loop gain: {error}") from None
    figures = {"l0": 10.0 ** (margin.l0_db / 20.0), "p1": low, "p2": high, "ugf": margin.ugf_hz, "pm": margin.pm_deg}
    poles = [abs(value) for value in margin.poles_hz]
    return figures, {"zero_hz": zero, "model_poles_hz": poles[:2]}


def simulated_loop(folder, measured):
    """The stb bench's figures, its poles from the same fit."""
    try:
        freqs, gains = bench.read_loop(Path(folder) / bench.LOOP_FILE)
        l0_db, ugf, pm = bench.margins(freqs, gains)
        _, low, high, zero = bench.fit(freqs, gains)
    except bench.BenchError as error:
        raise StudyError(f"{folder}: {error}") from None
    for name, value in (("loop_gain_db", l0_db), ("ugf_hz", ugf), ("pm_deg", pm)):
        expected = measured[name]
        if not math.isclose(value, expected, rel_tol=0.01, abs_tol=0.5 if name != "ugf_hz" else 0.0):
            raise StudyError(f"{folder}: {name} is {expected:g} in the log and {value:g} in the loop file")
    figures = {"l0": 10.0 ** (l0_db / 20.0), "p1": low, "p2": high, "ugf": ugf, "pm": pm}
    return figures, {"zero_hz": zero}, freqs


def compare_variant(variant, built, extreme, results):
    """Comparisons and extra figures of one variant from its runs' results,
    in the order that jobs() gave them."""
    design, bias_report, report = built["design"], built["bias_report"], built["report"]
    vdd = design["supply"]["vdd_min"]
    rows = {row["corner"]: row for row in bias_report["corners"]}
    comparisons, extras = [], {}
    results = list(results)

    # gm13 and the lecture's 1/RB per corner
    for corner in (TYPICAL, extreme):
        job, values = results.pop(0)
        label = f"{corner} {vdd:.2f} V"
        simulated = values["gm13_us"]
        comparisons.append(Comparison(variant, label, "gm13", rows[corner]["gm13_us_min"], simulated))
        extras[label] = {"lecture_gm13_us": 1e3 / rows[corner]["rb_kohm"], "rb_kohm": rows[corner]["rb_kohm"]}

    # Loop figures per case
    for case in cases(variant, design, extreme):
        (_, dc), (stb_job, measured) = results.pop(0), results.pop(0)
        simulated, sim_extra, freqs = simulated_loop(stb_job.folder, measured)
        predicted, model_extra = predicted_loop(report, case, freqs)
        for figure in LOOP_FIGURES:
            comparisons.append(Comparison(variant, case.label, figure, predicted[figure], simulated[figure]))
        extras[case.label] = {"vreg_v": dc["vreg_v"], "gate_v": dc["gate_v"], "iq_ua": dc["iq_ua"],
                              "fit_zero_hz": sim_extra["zero_hz"], "model_fit_zero_hz": model_extra["zero_hz"],
                              "model_poles_hz": model_extra["model_poles_hz"]}
    if results:
        raise StudyError(f"{variant}: {len(results)} runs were left over")

    # Every value must be a positive number before anything is written
    for comparison in comparisons:
        comparison.ratio
    return comparisons, extras


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------

def shown(figure, value):
    if figure == "l0":
        return f"{20 * math.log10(value):.1f}"
    if figure in ("pm", "gm13"):
        return f"{value:.2f}" if figure == "gm13" else f"{value:.1f}"
    return f"{value:.3g}"


def pending_rows(comparisons):
    """One row per variant and figure that misses, with its worst case."""
    rows = []
    keys = []
    for comparison in comparisons:
        key = (comparison.variant, comparison.figure)
        if key not in keys:
            keys.append(key)
    for variant, figure in keys:
        group = [entry for entry in comparisons if (entry.variant, entry.figure) == (variant, figure)]
        misses = [entry for entry in group if entry.miss]
        if not misses:
            continue
        entry = worst(misses)
        unit = FIGURES[figure][1]
        name = f"{PENDING_KEY}:{variant}:{figure}"
        rows.append(f"{name:<40} missed: {FIGURES[figure][0]} {shown(figure, entry.predicted)} {unit} predicted "
                    f"against {shown(figure, entry.simulated)} {unit} simulated (ratio {entry.ratio:.3f}) at "
                    f"{entry.case}, {len(misses)} of {len(group)} cases past {LIMIT - 1:.0%}, in make accuracy")
    return rows


def update_pending(text, rows):
    """The pending list with the study's rows in place of its earlier ones,
    under the studies' section."""
    lines = [line for line in text.splitlines()
             if not (line.startswith(PENDING_KEY + " ") or line.startswith(PENDING_KEY + ":"))]
    try:
        heading = next(index for index, line in enumerate(lines) if line.startswith(PENDING_SECTION))
    except StopIteration:
        raise StudyError(f"the pending list has no section {PENDING_SECTION.strip('# ')!r}") from None
    at = heading + 2
    return "\n".join(lines[:at] + rows + lines[at:]) + "\n"


def table(comparisons, extras):
    """Simple-table text of one variant's comparisons."""
    header = ("Case", "Figure", "Predicted", "Simulated", "Ratio", "Note")
    body = []
    for entry in comparisons:
        name, unit = FIGURES[entry.figure]
        body.append((entry.case, f"{name} ({unit})", shown(entry.figure, entry.predicted),
                     shown(entry.figure, entry.simulated), f"{entry.ratio:.2f}", "miss" if entry.miss else ""))
        if entry.figure == "gm13":
            lecture = extras[entry.case]["lecture_gm13_us"]
            body.append((entry.case, "1/RB, lecture (uS)", f"{lecture:.2f}", shown("gm13", entry.simulated),
                         f"{ratio(lecture, entry.simulated):.2f}", ""))
    widths = [max(len(row[index]) for row in [header, *body]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def document(study):
    """doc/accuracy.rst from the study's results."""
    extreme = study["extreme"]
    lines = [".. " + "=" * 75,
             f"..  accuracy.rst           Prediction study, written by {GENERATOR}",
             ".. " + "=" * 75, "",
             "=" * 16, "Prediction study", "=" * 16, "",
             "1. Variants", "=" * 11, "",
             "Each variant below is ``designs/ldo.toml`` with the keys listed changed, and is",
             "sized by the tool from that file alone, with no correction of the model per",
             "variant. Its schematics are written and netlisted, and its bias, dc and stb",
             f"testbenches run at {TYPICAL} and {extreme}, both at the lowest supply, with no load, the",
             "least load and the greatest load of its design file.", ""]
    rows = [("Variant", "Changes", "Cc units", "CL units", "Pass device", "Bias branch (uA)")]
    for name, entry in study["variants"].items():
        rows.append((name, entry["changes"] or "none", str(entry["cc_units"]), str(entry["cl_units"]),
                     entry["pass"], f"{entry['branch_ua']:g}"))
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines.append("The variants and the sizes that the tool chose for them are listed below.")
    lines += ["", rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines += [rule, "",
              "2. Figures", "=" * 10, "",
              "gm13 is read on a replica of M13 in the bias testbench and predicted from the",
              "tables at the drawn RB. The lecture's 1/RB is printed beside it and is not",
              "judged. L(0), the unity-gain frequency and the phase margin come from the stb",
              "testbench's Tian probe and from the tool's loop model. Both pole pairs come",
              "from the same least-squares fit of two poles and one zero, from 1 kHz to",
              "100 MHz, applied to the simulated loop gain and to the model's own loop gain",
              "at the same frequencies, so that a fit that trades a pole for the zero is not",
              f"counted as a miss of the model. A figure misses when the larger of its two",
              f"linear ratios exceeds {LIMIT:g}, which for L(0) is {20 * math.log10(LIMIT):.2f} dB. Every miss is",
              "listed in ``signoff/pending``.", "",
              "3. Worst ratios", "=" * 15, "",
              "The worst ratio of each figure over the variants is given below.", ""]
    summary = [("Figure", "Variant", "Case", "Predicted", "Simulated", "Ratio", "Misses")]
    comparisons = [Comparison(**entry) for entry in study["comparisons"]]
    for figure, (name, unit) in FIGURES.items():
        group = [entry for entry in comparisons if entry.figure == figure]
        entry = worst(group)
        summary.append((f"{name} ({unit})", entry.variant, entry.case, shown(figure, entry.predicted),
                        shown(figure, entry.simulated), f"{entry.ratio:.2f}",
                        f"{sum(item.miss for item in group)} of {len(group)}"))
    widths = [max(len(row[index]) for row in summary) for index in range(len(summary[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(summary[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in summary[1:]]
    lines += [rule, "", "4. Results by variant", "=" * 21, ""]
    for number, name in enumerate(study["variants"], 1):
        title = f"4.{number} {name}"
        group = [entry for entry in comparisons if entry.variant == name]
        lines += [title, "-" * len(title), "",
                  f"The figures of {name} are listed below.", ""]
        lines += table(group, study["extras"][name]) + [""]
    lines += MODEL_NOTE + ["", "6. Cost", "=" * 7, "",
              f"The last run of ``make accuracy`` took {study['cost']['wall_s']:.0f} s of wall time on "
              f"{study['cost']['jobs']} workers, of which",
              f"{study['cost']['sizing_cpu_s']:.0f} CPU-seconds went to sizing and netlisting and "
              f"{study['cost']['ngspice_cpu_s']:.0f} CPU-seconds to",
              f"{study['cost']['runs']} ngspice runs."]
    return "\n".join(lines) + "\n"


# The closing note on the loop model. Its figures come from the runs that
# it names, not from the current run, so it is kept as text here.
MODEL_NOTE = """5. Loop model
=============

The first run of the study, with the loop model as the first drawn design
was sized, missed L(0) in 28, the low pole in 33 and the second pole in 28
of the 36 cases. Four changes of the model, none of which moves a size of the
main design (Cc stays at 11 units), brought these to 12, 12 and 5. The
worst ratio of each figure over the variants, before and after, is listed
below.

=========================  ======  =====
Figure                     Before  After
=========================  ======  =====
gm13                       1.00    1.00
L(0)                       1.76    1.79
low pole                   1.89    1.84
second pole                3.90    1.24
unity-gain frequency       1.16    1.04
phase margin               1.05    1.05
=========================  ======  =====

The changes are the following.

* The load is a current sink, as ILOAD of the testbenches and the SRAM's
  standby current are, so R'L is the divider in parallel with 1/gds1. Taken
  as VOUT over the load current, it put L(0) 3.4 dB low at tt_27 and 10 uA
  (77.3 dB against 80.6 dB) and the low pole high by the same ratio.
* The input pair and the NMOS mirror are evaluated on their drawn units
  (fingers of 2.05 um and 0.915 um, not 4.1 um and 1.83 um), and the pair at
  its own drain voltage. Gma at tt_27 fell from 49.2 uS to 42.8 uS, against
  44.3 uS in the operating point of the schematic.
* The fold node's pole and the mirror diode's pole (81 MHz and 64 MHz at
  tt_27) shape Gma. Without them the fit put the second pole at 1 mA at
  34.6 MHz against 10.3 MHz simulated, because the simulated loop gain
  loses 20 degrees more phase near 20 MHz; with them it is 10.1 MHz.
* The fold node and the mirror's drain are solved where each cascode
  carries the current of the device under it, so that near a rail the
  cascode leaves saturation and the device under it follows.

The remaining misses of L(0) and the low pole are the cases at ff_85 with
no load or the least load, where the pass gate sits near 0.84 V at 1.08 V
and the output PMOS cascode is out of saturation (VSD of 53 mV in the
operating point). There VBPC is 30 mV lower than the model's, because the
VBPC sink, a copy of the tail unit, carries 0.90 uA with its drain at
0.55 V against the 0.73 uA of its diode at 0.22 V. Taking every copy of the
bias unit at its own drain voltage predicts these cases within 6%. Cdet is
taken whole on VOUT, although the detector diode behind it (1/gm near
90 kOhm) takes it off VOUT above a few MHz, and this sets the second pole
low at tt_27 with no load and 10 uA (ratios 1.20 and 1.19 in the main
design). With both changes and the main design's 11 units of Cc held, every
figure of the main design falls within 20% (worst ratio 1.20, L(0) at ff_85
with 1 mA). Neither is in the tool, because each changes the drawn design:
with the bias copies the tool chooses 10 units of Cc for the main design
(worst phase margin 50.2 degrees, at ff_85, 1.32 V, retention with the
array), and with Cdet behind the diode's conductance it chooses 9 units.""".splitlines()


# ---------------------------------------------------------------------------
#  Study
# ---------------------------------------------------------------------------

def _build(arguments):
    return build_variant(*arguments)


def study(design_path, variants_path, tables_dir, sram_path, out_dir, jobs_count=1, only=None):
    """The study's results; nothing outside out_dir is written here."""
    extreme, variants = read_variants(variants_path)
    if only is not None:
        if only not in variants:
            raise StudyError(f"no variant {only!r} in {Path(variants_path).name}")
        variants = {only: variants[only]}
    base = Path(design_path).read_text()
    out_dir = Path(out_dir).resolve()
    for stale in ("study.json", "study.txt"):
        (out_dir / stale).unlink(missing_ok=True)
    texts = {name: variant_text(base, name, changes) for name, changes in variants.items()}
    started, cpu_start = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)

    # Sizing and netlisting in worker processes, one per variant
    arguments = [(name, texts[name], out_dir / name, tables_dir, sram_path) for name in variants]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs_count, len(arguments)))) as pool:
        built = dict(zip(variants, pool.map(_build, arguments)))
    cpu_sized = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Every run of every variant in one pool
    planned = {name: jobs(name, built[name]["design"], out_dir / name, extreme) for name in variants}
    flat = [job for name in variants for job in planned[name]]
    values = spice.run_many(flat, jobs_count)
    cpu_done = resource.getrusage(resource.RUSAGE_CHILDREN)

    comparisons, extras, index = [], {}, 0
    for name in variants:
        count = len(planned[name])
        found, extra = compare_variant(name, built[name], extreme,
                                       list(zip(planned[name], values[index:index + count])))
        comparisons += found
        extras[name] = extra
        index += count

    summary = {}
    for name, changes in variants.items():
        report = built[name]["report"]
        pass_size = report["pass"]
        summary[name] = {"changes": ", ".join(f"{section}.{key} = {value:g}" for (section, key), value in changes.items()),
                         "cc_units": report["cc_units"], "cl_units": report["cl_units"],
                         "pass": f"{pass_size['ng']} x {pass_size['w']:g} um, L {pass_size['l']:g} um",
                         "branch_ua": built[name]["design"]["bias"]["branch_ua"]}
    cost = {"wall_s": time.time() - started, "jobs": jobs_count, "runs": len(flat),
            "sizing_cpu_s": (cpu_sized.ru_utime + cpu_sized.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime),
            "ngspice_cpu_s": (cpu_done.ru_utime + cpu_done.ru_stime) - (cpu_sized.ru_utime + cpu_sized.ru_stime)}
    return {"extreme": extreme, "variants": summary, "limit": LIMIT,
            "comparisons": [entry.__dict__ for entry in comparisons], "extras": extras, "cost": cost}


def summary_text(result):
    comparisons = [Comparison(**entry) for entry in result["comparisons"]]
    lines = ["figure                 worst ratio  variant       case                        misses"]
    for figure, (name, unit) in FIGURES.items():
        group = [entry for entry in comparisons if entry.figure == figure]
        entry = worst(group)
        lines.append(f"{name:<22} {entry.ratio:11.3f}  {entry.variant:<12}  {entry.case:<26}  "
                     f"{sum(item.miss for item in group)} of {len(group)}")
    cost = result["cost"]
    lines.append(f"wall {cost['wall_s']:.1f} s, sizing {cost['sizing_cpu_s']:.1f} CPU-s, "
                 f"ngspice {cost['ngspice_cpu_s']:.1f} CPU-s in {cost['runs']} runs, {cost['jobs']} workers")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("design")
    parser.add_argument("variants")
    parser.add_argument("tables")
    parser.add_argument("sram_report")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--variant", help="run this variant alone and write only its results")
    parser.add_argument("--doc", help="the report to write, with every variant")
    parser.add_argument("--pending", help="the pending list whose study rows are replaced")
    options = parser.parse_args(argv)
    if options.variant and (options.doc or options.pending):
        parser.error("--doc and --pending need the whole study, not one --variant")

    try:
        result = study(options.design, options.variants, options.tables, options.sram_report, options.out,
                       options.jobs, options.variant)
        comparisons = [Comparison(**entry) for entry in result["comparisons"]]
        text = document(result) if options.doc else None
        pending = None
        if options.pending:
            pending = update_pending(Path(options.pending).read_text(), pending_rows(comparisons))
    except (StudyError, spice.SpiceError, bench.BenchError, bias_bench.BenchError, loop.LoopError,
            regulator.RegulatorError, bias.BiasError, design_file.DesignError, xschem.XschemError,
            kit.KitError, OSError, KeyError) as error:
        sys.exit(f"accuracy: {error}")

    # Nothing is written until every figure stands
    out = Path(options.out)
    (out / "study.json").write_text(json.dumps(result, indent=1) + "\n")
    (out / "study.txt").write_text(summary_text(result))
    if text is not None:
        Path(options.doc).write_text(text)
    if pending is not None:
        Path(options.pending).write_text(pending)
    print(summary_text(result), end="")


if __name__ == "__main__":
    main(sys.argv[1:])
