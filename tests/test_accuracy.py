# ===========================================================================
#  test_accuracy.py       Prediction study: comparison, failures, hand check
# ===========================================================================

import json
import math
import re
import shutil
from pathlib import Path

import pytest
from test_ldo_transient import deck

from benches import accuracy
from benches import ldo_benches as bench
from nahwake import design as design_file
from nahwake import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "build" / "benches"
NETLIST = ROOT / "build" / "xschem" / "ldo.spice"
SIZES = ROOT / "build" / "sizes"
DESIGN = ROOT / "designs" / "ldo.toml"
VARIANTS = ROOT / "designs" / "accuracy.toml"
PENDING = ROOT / "signoff" / "pending"

VDD = 1.08
ILOAD = 10e-6
STEPS = 1000
HAND_RATIO = 1.3


def comparison(predicted, simulated, variant="main", figure="l0"):
    return accuracy.Comparison(variant, "tt_27 1.08 V 10 uA", figure, predicted, simulated)


# ---------------------------------------------------------------------------
#  Ratios and the worst of them
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated", [(1.0, 1.5), (1.5, 1.0), (3e-6, 2e-6), (2e-6, 3e-6)])
def test_ratio_is_the_same_either_way(predicted, simulated):
    assert accuracy.ratio(predicted, simulated) == pytest.approx(1.5)


@pytest.mark.parametrize("low, high", [((1.0, 1.5), (1.4, 1.0)), ((1.5, 1.0), (1.0, 1.4)),
                                       ((1.0, 1.5), (1.0, 1.4)), ((1.5, 1.0), (1.4, 1.0))])
def test_worst_takes_the_larger_ratio_in_either_order(low, high):
    larger, smaller = comparison(*low, variant="larger"), comparison(*high, variant="smaller")
    assert accuracy.worst([larger, smaller]) is larger
    assert accuracy.worst([smaller, larger]) is larger


def test_worst_keeps_the_first_of_equal_ratios():
    first, second = comparison(1.0, 1.3, variant="first"), comparison(1.3, 1.0, variant="second")
    assert accuracy.worst([first, second]) is first


def test_worst_of_nothing_fails():
    with pytest.raises(accuracy.StudyError, match="no comparisons"):
        accuracy.worst([])


@pytest.mark.parametrize("predicted, simulated, missed", [
    (1.2001, 1.0, True), (1.0, 1.2001, True), (1.1999, 1.0, False), (1.0, 1.1999, False),
    (10 ** (1.59 / 20), 1.0, True), (1.0, 10 ** (1.57 / 20), False),
])
def test_a_figure_just_past_20_percent_is_a_miss(predicted, simulated, missed):
    assert comparison(predicted, simulated).miss is missed


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "1.0"])
def test_a_value_that_is_not_a_positive_number_fails(value):
    with pytest.raises(accuracy.StudyError, match="predicted|simulated"):
        comparison(1.0, value).ratio
    with pytest.raises(accuracy.StudyError):
        comparison(value, 1.0).ratio


# ---------------------------------------------------------------------------
#  Variants
# ---------------------------------------------------------------------------

def test_variant_text_changes_the_keys_in_place():
    text = accuracy.variant_text(DESIGN.read_text(), "wide", {("amplifier", "source_units"): 12,
                                                              ("loop", "cl_units"): 16})
    assert text.splitlines()[0].startswith(f"# Written by {accuracy.GENERATOR}")
    assert re.search(r"^source_units\s*=\s*12$", text, re.MULTILINE)
    assert re.search(r"^cl_units\s*=\s*16$", text, re.MULTILINE)
    assert re.search(r"^tail_units\s*=\s*8$", text, re.MULTILINE)


def test_variant_of_a_missing_key_fails():
    with pytest.raises(accuracy.StudyError, match="no key amplifier.tail_width"):
        accuracy.variant_text(DESIGN.read_text(), "bad", {("amplifier", "tail_width"): 2})


def test_study_variants_read_as_design_files(tmp_path):
    extreme, variants = accuracy.read_variants(VARIANTS)
    assert extreme != accuracy.TYPICAL and len(variants) >= 5
    for name, changes in variants.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(accuracy.variant_text(DESIGN.read_text(), name, changes))
        design = design_file.read(path)
        for (section, key), value in changes.items():
            assert design[section][key] == value


def test_an_unknown_extreme_corner_fails(tmp_path):
    path = tmp_path / "variants.toml"
    path.write_text('extreme = "nokit_27"\n[variant.main]\n')
    with pytest.raises(accuracy.StudyError, match="extreme"):
        accuracy.read_variants(path)


# ---------------------------------------------------------------------------
#  Pending rows
# ---------------------------------------------------------------------------

def test_pending_rows_give_the_worst_miss_of_each_figure():
    rows = accuracy.pending_rows([comparison(1.0, 1.1), comparison(1.0, 1.3), comparison(1.6, 1.0),
                                  comparison(1.0, 1.1, figure="pm")])
    assert len(rows) == 1
    assert rows[0].startswith("brief:study:accuracy:main:l0 ")
    assert "ratio 1.600" in rows[0] and "2 of 3 cases" in rows[0]


def test_pending_list_loses_the_study_item_and_gains_its_rows():
    text = accuracy.update_pending(PENDING.read_text(), ["brief:study:accuracy:main:l0  missed: test"])
    assert "brief:study:accuracy:main:l0  missed: test" in text
    assert not re.search(r"^brief:study:accuracy\s", text, re.MULTILINE)
    assert accuracy.update_pending(text, []).count("brief:study:accuracy") == 0


def test_pending_list_without_its_section_fails():
    with pytest.raises(accuracy.StudyError, match="no section"):
        accuracy.update_pending("brief:study:accuracy   not run\n", [])


# ---------------------------------------------------------------------------
#  Failed runs
# ---------------------------------------------------------------------------

def built_main():
    for path in (SIZES / "ldo_report.json", SIZES / "cgm_bias_report.json"):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes first")
    return {"design": design_file.read(DESIGN),
            "bias_report": json.loads((SIZES / "cgm_bias_report.json").read_text()),
            "report": json.loads((SIZES / "ldo_report.json").read_text())}


def run_study(tmp_path, monkeypatch, loop_file):
    """main() over the main variant with canned sizing and runs, every stb
    folder holding loop_file (or nothing, for None). Returns the exit
    message, the doc and the pending list's paths and the output folder."""
    built = built_main()
    variants = tmp_path / "variants.toml"
    variants.write_text('extreme = "ff_85"\n[variant.main]\n')
    out = tmp_path / "out"
    out.mkdir()
    (out / "study.json").write_text("{}\n")

    def planned(variant, design, folder, extreme):
        bias_runs = [spice.Job("", tmp_path / "runs" / f"bias_{corner}") for corner in ("tt_27", extreme)]
        return bias_runs + [spice.Job("", tmp_path / "runs" / f"{kind}_{case.folder}")
                            for case in accuracy.cases(variant, design, extreme) for kind in ("dc", "stb")]

    def ran(jobs, workers):
        values = []
        for job in jobs:
            Path(job.folder).mkdir(parents=True, exist_ok=True)
            name = Path(job.folder).name
            if name.startswith("bias"):
                values.append({"gm13_us": 17.9})
            elif name.startswith("dc"):
                values.append({"vreg_v": 0.9, "iq_ua": 26.0, "gate_v": 0.7})
            else:
                if loop_file is not None:
                    shutil.copy(loop_file, Path(job.folder) / bench.LOOP_FILE)
                values.append({"loop_gain_db": 60.0, "ugf_hz": 1e6, "pm_deg": 60.0})
        return values

    monkeypatch.setattr(accuracy, "build_variant", lambda *arguments: built)
    monkeypatch.setattr(accuracy, "jobs", planned)
    monkeypatch.setattr(accuracy.spice, "run_many", ran)
    doc, pending = tmp_path / "accuracy.rst", tmp_path / "pending"
    doc.write_text("earlier report\n")
    pending.write_text(PENDING.read_text())
    with pytest.raises(SystemExit) as stopped:
        accuracy.main([str(DESIGN), str(variants), "tables", "sram.json", str(out), "--doc", str(doc),
                       "--pending", str(pending)])
    return str(stopped.value.code), doc, pending, out


@pytest.mark.parametrize("loop_file, message", [
    (None, "missing"),
    (CASES / "stb_loop_garbled.txt", "expected a frequency and a complex gain"),
    (CASES / "stb_loop_short.txt", "too few"),
])
def test_a_missing_or_garbled_loop_gain_fails_and_writes_no_figure(tmp_path, monkeypatch, loop_file, message):
    code, doc, pending, out = run_study(tmp_path, monkeypatch, loop_file)
    assert code.startswith("accuracy:") and message in code
    assert doc.read_text() == "earlier report\n"
    assert pending.read_text() == PENDING.read_text()
    assert not (out / "study.json").exists() and not (out / "study.txt").exists()


def test_a_loop_file_that_disagrees_with_its_log_fails(tmp_path):
    freqs = [10 ** (index / 20) for index in range(181)]
    lines = []
    for freq in freqs:
        gain = 1e4 / ((1 + 1j * freq / 300) * (1 + 1j * freq / 5e6))
        lines.append(f"{freq:.8e} {gain.real:.8e} {gain.imag:.8e}")
    (tmp_path / bench.LOOP_FILE).write_text("\n".join(lines) + "\n")
    l0, ugf, pm = bench.margins(*bench.read_loop(tmp_path / bench.LOOP_FILE))
    accuracy.simulated_loop(tmp_path, {"loop_gain_db": l0, "ugf_hz": ugf, "pm_deg": pm})
    with pytest.raises(accuracy.StudyError, match="in the log"):
        accuracy.simulated_loop(tmp_path, {"loop_gain_db": l0 + 3.0, "ugf_hz": ugf, "pm_deg": pm})


# ---------------------------------------------------------------------------
#  L(0) and the low pole by hand, main variant at tt_27
# ---------------------------------------------------------------------------
# The folded cascode's Roa from each device's own gm and gds, the pass
# device's gm1 and gds1, the load a current sink. The dominant pole is the
# Miller pole of Cc across gm1 R'L, with Roa and R'L times their own nodes'
# capacitance beside it.

OP_DEVICES = {"pair": ("xamp.xm2b1", "xamp.xm2b2"), "source": ("xamp.xmp1b1", "xamp.xmp1b2", "xamp.xmp1b3",
              "xamp.xmp1b4"), "cascode_p": ("xamp.xmp2b",), "cascode_n": ("xamp.xmn2b",),
              "mirror": ("xamp.xmn1b1", "xamp.xmn1b2"), "pass": ("xpass.xm1",)}
PMOS_ROLES = ("source", "cascode_p", "pass")


def op_deck():
    prints = []
    for role, names in OP_DEVICES.items():
        model = "nsg13_lv_pmos" if role in PMOS_ROLES else "nsg13_lv_nmos"
        for name in names:
            for quantity in ("gm", "gds", "gmb"):
                prints.append(f"let {role}_{name.split('.')[-1]}_{quantity} = @n.x1.{name}.{model}[{quantity}]")
                prints.append(f"print {role}_{name.split('.')[-1]}_{quantity}")
    text = (BENCHES / "dc.spice").read_text().replace("print vreg_v", "\n".join(prints) + "\nprint vreg_v")
    return deck(text, "tt_27", vdd=VDD, iload=f"{ILOAD:g}")


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    for path in (BENCHES / "dc.spice", BENCHES / "stb.spice", NETLIST, SIZES / "ldo_report.json"):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes schematics benches first")
    names = [f"{role}_{name.split('.')[-1]}_{quantity}" for role, devices in OP_DEVICES.items()
             for name in devices for quantity in ("gm", "gds", "gmb")]
    values = spice.run(op_deck(), tmp_path_factory.mktemp("hand_op"), names, steps=STEPS)

    def total(role, quantity):
        return sum(values[f"{role}_{name.split('.')[-1]}_{quantity}"] for name in OP_DEVICES[role])

    report = json.loads((SIZES / "ldo_report.json").read_text())
    params = report["loop_params"]["tt_27 1.08 V active 10 uA"]
    r_fold = 1 / (total("pair", "gds") + total("source", "gds"))
    ro_cp, ro_cn, ro_mirror = (1 / total(role, "gds") for role in ("cascode_p", "cascode_n", "mirror"))
    r_up = ro_cp + r_fold + (total("cascode_p", "gm") + total("cascode_p", "gmb")) * ro_cp * r_fold
    r_down = ro_cn + ro_mirror + (total("cascode_n", "gm") + total("cascode_n", "gmb")) * ro_cn * ro_mirror
    roa = r_up * r_down / (r_up + r_down)
    gm1 = total("pass", "gm")
    r_load = 1 / (total("pass", "gds") + 1 / (params["r1"] + params["r2"]))
    beta = params["r2"] / (params["r1"] + params["r2"])
    cc = report["cc_units"] * report["cc_unit_f"]
    l0 = total("pair", "gm") * roa * gm1 * r_load * beta
    low_pole = 1 / (2 * math.pi * (roa * cc * (1 + gm1 * r_load) + r_load * params["cl"]))

    folder = tmp_path_factory.mktemp("hand_stb")
    measured = spice.run(deck((BENCHES / "stb.spice").read_text(), "tt_27", vdd=VDD, iload=f"{ILOAD:g}"), folder,
                         ["loop_gain_db", "ugf_hz", "pm_deg"], steps=STEPS)
    simulated, _, freqs = accuracy.simulated_loop(folder, measured)
    case = accuracy.Case("main", "tt_27", VDD, ILOAD)
    predicted, _ = accuracy.predicted_loop(report, case, freqs)
    return {"l0": l0, "p1": low_pole}, simulated, predicted


@pytest.mark.parametrize("figure", ["l0", "p1"])
def test_hand_figure_agrees_with_the_simulation(hand, figure):
    by_hand, simulated, _ = hand
    assert accuracy.ratio(by_hand[figure], simulated[figure]) < HAND_RATIO


@pytest.mark.parametrize("figure", ["l0", "p1"])
def test_hand_figure_agrees_with_the_tool(hand, figure):
    by_hand, _, predicted = hand
    assert accuracy.ratio(by_hand[figure], predicted[figure]) < HAND_RATIO
