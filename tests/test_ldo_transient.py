# ===========================================================================
#  test_ldo_transient.py  Wake model against the array, boost opened
# ===========================================================================

import re
from pathlib import Path

import pytest

from benches import ldo_benches as bench
from nahwake import bitcell, kit, spice, sram

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "benches"
NETLIST = ROOT / "build" / "xschem" / "ldo.spice"
ARRAY = ROOT / "build" / "sram" / "xschem" / "sram8t_array.spice"
PENDING = ROOT / "signoff" / "pending"

VDD = 1.08
TRAN_STEPS = 40000
AC_STEPS = 1000

# The rail's wake model is held to the full array within this share of settle_us
SETTLE_TOLERANCE = 0.10
MODEL_PENDING = "brief:model:sram_rail_settle"

# G tau of the boost at rest must stay below a tenth of Cc, so opening its
# output may move the loop's crossing and its low pole by less than that.
BOOST_SHARE = 0.10

# The MSA line of gate_boost, whose drain is the pass gate
MSA = re.compile(r"^(XMSA )GATE( .*)$", re.MULTILINE)


def deck(text, corner, netlist=NETLIST, vdd=VDD, iload="0"):
    """A bench deck at one corner on a netlist, its own cell copies dropped
    and the project's root put in for $ROOT."""
    lines = text.splitlines()
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".subckt "):
            inside = True
        if not inside:
            body.append(line)
        if inside and word.startswith(".ends"):
            inside = False
    if inside or not any(line.startswith("X1 ") for line in body):
        raise AssertionError("bench deck has an open subcircuit or no ldo instance")
    state = kit.corner(corner)
    text = "\n".join([lines[0], *kit.model_lines(state), f".temp {state.temp:g}",
                      f".param vdd={vdd} iload={iload}", f".include {netlist}", *body]) + "\n"
    schematic = bench.probe_path(Path(netlist).read_text()) == bench.BOOST_DEVICE
    return bench.boost_nodesets(text, schematic).replace("$ROOT", str(ROOT))


def bench_text(name):
    path = BENCHES / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make sizes schematics benches first")
    return path.read_text()


# ---------------------------------------------------------------------------
#  Enable with the full array at tt_27
# ---------------------------------------------------------------------------
# The array transient costs about 70 CPU-seconds.

def array_deck(text):
    """The enable deck with the 16x16 array on VOUT in place of the rail's
    wake model, its word lines at VSS and its bit lines at VOUT."""
    model = f".include {bench.WAKE_MODEL}"
    if model not in text or "XRAIL vout 0 sram_rail" not in text:
        raise AssertionError("enable deck holds no wake model to replace")
    nets = ["vout" if net == "vddc" else net for net in sram.idle_nets()]
    return (text.replace(model, f".include {ARRAY}")
                .replace("XRAIL vout 0 sram_rail", f"XARR {' '.join(nets)} {bitcell.ARRAY}"))


def test_wake_model_settles_with_the_full_array(tmp_path):
    if not ARRAY.is_file():
        pytest.fail(f"{ARRAY.relative_to(ROOT)} is missing: run make sram-array first")
    text = bench_text("enable")
    settle = {}
    for name, body in (("model", text), ("array", array_deck(text))):
        spice.simulate(deck(body, "tt_27"), tmp_path / name, TRAN_STEPS)
        settle[name] = bench.enable_figures(*bench.read_wave(tmp_path / name / bench.WAVE_FILE))["settle_us"]
    print(f"settle_us at tt_27, {VDD} V: wake model {settle['model']:.4f}, full array {settle['array']:.4f}")
    if abs(settle["model"] / settle["array"] - 1) > SETTLE_TOLERANCE:
        rows = [line for line in PENDING.read_text().splitlines() if line.startswith(MODEL_PENDING + " ")]
        assert rows, (f"wake model settles in {settle['model']:.3f} us and the array in {settle['array']:.3f} us, "
                      f"more than {SETTLE_TOLERANCE:.0%} apart, and {MODEL_PENDING} is not pending")


# ---------------------------------------------------------------------------
#  Loop gain with the boost's output opened
# ---------------------------------------------------------------------------
# The cell must not change, so the cut is made in a copy of the netlist.

def opened_netlist(folder):
    text = NETLIST.read_text()
    cut, count = MSA.subn(r"\1msa_open\2", text)
    if count != 1:
        raise AssertionError(f"{NETLIST.relative_to(ROOT)} holds {count} MSA lines, not one")
    path = Path(folder) / "ldo_boost_open.spice"
    path.write_text(cut)
    return path


@pytest.mark.parametrize("corner", ["tt_27", "ss_0", "ss_85", "ff_0", "ff_85"])
def test_opening_the_boost_barely_moves_the_loop(tmp_path, corner):
    text = bench_text("stb")
    figures = {}
    for name, netlist in (("boost", NETLIST), ("open", opened_netlist(tmp_path))):
        folder = tmp_path / name
        measured = spice.run(deck(text, corner, netlist), folder, ["pm_deg", "ugf_hz"], AC_STEPS)
        freqs, gains = bench.read_loop(folder / bench.LOOP_FILE)
        _, low_pole, _, _ = bench.fit(freqs, gains)
        figures[name] = (measured["pm_deg"], measured["ugf_hz"], low_pole)
    (pm, ugf, pole), (pm_open, ugf_open, pole_open) = figures["boost"], figures["open"]
    print(f"{corner} {VDD} V no load: pm {pm:.2f} deg with the boost, {pm_open:.2f} deg opened; "
          f"ugf {ugf:.4g} Hz, {ugf_open:.4g} Hz; low pole {pole:.4g} Hz, {pole_open:.4g} Hz")
    assert abs(ugf / ugf_open - 1) < BOOST_SHARE
    assert abs(pole / pole_open - 1) < BOOST_SHARE
