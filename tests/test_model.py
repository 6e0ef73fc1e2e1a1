import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.post import MeasureError, read_table
from model import benches, cascade, netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def stage(name, gain_db, nf_db):
    return cascade.Stage(name, cascade.ratio(gain_db), cascade.ratio(nf_db))


# cascade

def test_two_stages_known_answer():
    first = cascade.Stage("first", 10.0, 2.0)
    second = cascade.Stage("second", 100.0, 4.0)
    assert cascade.friis([first, second]) == pytest.approx(2.0 + 3.0 / 10.0)
    assert cascade.gain([first, second]) == pytest.approx(1000.0)


def test_unequal_stages_in_both_orders():
    quiet = cascade.Stage("quiet", 10.0, 2.0)
    noisy = cascade.Stage("noisy", 100.0, 4.0)
    assert cascade.friis([quiet, noisy]) == pytest.approx(2.3)
    assert cascade.friis([noisy, quiet]) == pytest.approx(4.01)
    assert cascade.gain([quiet, noisy]) == pytest.approx(cascade.gain([noisy, quiet]))


def test_model_one_db_below_and_above_the_transistors():
    transistors = 4.4
    assert cascade.nf_error_db(transistors - 1.0, transistors) == pytest.approx(1.0)
    assert cascade.nf_error_db(transistors + 1.0, transistors) == pytest.approx(1.0)


def test_attenuator_at_t0_has_its_loss_as_noise_factor():
    assert cascade.attenuator_noise(1.5, cascade.T0) == pytest.approx(1.5)
    assert cascade.attenuator_noise(1.5, 233.15) == pytest.approx(1 + 0.5 * 233.15 / 290)


def test_lossy_input_adds_its_loss_in_db():
    loss = cascade.Stage("input", 1 / cascade.ratio(1.2), cascade.attenuator_noise(cascade.ratio(1.2), cascade.T0))
    lna = stage("lna", 20, 2.0)
    assert cascade.db(cascade.friis([loss, lna])) == pytest.approx(3.2)


def test_input_referred_intercept_of_two_stages():
    first = cascade.Stage("first", 10.0, 2.0, iip3_w=1e-3)
    second = cascade.Stage("second", 10.0, 2.0, iip3_w=1e-2)
    assert cascade.input_referred([first, second], "iip3_w") == pytest.approx(1 / (1e3 + 10 / 1e-2))
    assert cascade.input_referred([cascade.Stage("wire", 1.0, 1.0)], "iip3_w") is None


# block measurement

def test_available_gain_and_noise_factor_of_a_block():
    measured = benches.Measured(source=complex(1000, 300), voc=complex(2, 1), output=complex(400, -200), inoise=2e-9)
    assert measured.gain == pytest.approx(5 * 1000 / 400)
    assert measured.noise == pytest.approx(1 + 4e-18 / (4 * benches.BOLTZMANN * 290 * 1000))


def test_negative_output_resistance_fails():
    with pytest.raises(MeasureError):
        benches.Measured(complex(50), complex(1), complex(-5, 10), 1e-9).gain


def test_noise_file_is_read():
    assert benches.read_noise(CASES / "model_noise.dat") == pytest.approx(2.6513176361e-09)


@pytest.mark.parametrize("name", ["model_noise_missing.dat", "model_noise_garbled.dat", "model_noise_nan.dat", "model_noise_empty.dat"])
def test_missing_or_garbled_noise_file_fails(name):
    with pytest.raises(MeasureError):
        benches.read_noise(CASES / name)


def test_command_without_its_run_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr


# netlist

def core_elements():
    subcircuits = netlist.read_subcircuits([CASES / "model_wrappers.spice", CASES / "model_core.spice"])
    extracted = netlist.read_subcircuits([CASES / "model_core_extracted.spice"])["lna_core"]
    core = subcircuits["lna_core"]
    nets = set(core.ports) | {"n1"}
    core.elements += netlist.wiring(extracted, "lna_core", nets)
    top = [["xfix", *benches.FIXTURE_NETS, "lna_fixture"]]
    return netlist.flatten(top, subcircuits, {"lna_fixture", "bosinvlna", "lna_core"})


def by_name(elements):
    return {fields[0]: fields for fields in elements}


def test_flatten_maps_ports_and_keeps_inner_nets():
    elements = by_name(core_elements())
    assert elements["xsbi1"][1:4] == ["in", "n1", "in"]
    assert elements["xrf2"][1:3] == ["n_out", "sum"]
    assert elements["xin"][1:4] == ["port_in", "rf_in", "0"]
    # fb1 is tied to in, so that capacitance vanishes, and a net of the extraction only goes to vss
    assert "cw_w0" not in elements
    assert elements["cw_w4"][1:3] == ["n1", "0"]


def test_rail_and_gain_switch_stay_whole_on_the_trim_nets():
    elements = by_name(core_elements())
    assert elements["xrail"][1:] == ["vdd_sw", "vdd_core", "trim0", "trim1", "trim2", "trim3", "trim4", "0", "lna_rail"]
    assert elements["xstep"][1:] == ["n_out", "sum", "low_gain", "0", "lna_gain_switch"]
    assert elements["rtrim0"][1:3] == ["trim_drive0", "trim0"]
    assert elements["rlow"][1:3] == ["low_gain_drive", "low_gain"]


def test_cut_moves_far_elements_and_their_wiring():
    elements, far = netlist.cut(core_elements(), "n1", ("xinv",))
    elements = by_name(elements)
    assert far == "n1_far"
    assert elements["xinv"][1] == "n1_far"
    assert elements["xsbi1"][2] == "n1"
    assert elements["cw_w2"][1:3] == ["n1_far", "sum"]
    assert elements["cw_w1"][1:3] == ["in", "n1"]
    assert elements["cw_w3"][1:3] == ["n1", "vdd_core"]


def test_cut_at_an_unknown_element_fails():
    with pytest.raises(MeasureError):
        netlist.cut(core_elements(), "n1", ("xnothing",))


def test_circuit_takes_schematic_devices_and_extracted_wiring():
    circuit = benches.Circuit(ROOT, CASES / "model_core_extracted.spice")
    elements = by_name(circuit.elements)
    assert "xsbi1" in elements and "x0" not in elements
    assert elements["cw_w5"][1:3] == ["in", "sum"]


def test_circuit_without_extracted_capacitance_fails():
    with pytest.raises(MeasureError):
        benches.Circuit(ROOT, CASES / "model_core.spice")


def test_fixture_without_its_trim_pins_fails():
    subcircuits = netlist.read_subcircuits([CASES / "model_wrappers.spice", CASES / "model_core.spice"])
    call = [["xfix", "port_in", "port_out", "pd_drive", "supply", "0", "lna_fixture"]]
    with pytest.raises(MeasureError):
        netlist.flatten(call, subcircuits, {"lna_fixture", "bosinvlna", "lna_core"})


# calibration rule

def test_rule_is_read():
    assert benches.read_rule(CASES / "model_rule.log") == benches.Rule(bin=2, code=19, low_gain=1)


@pytest.mark.parametrize(
    "name",
    ["model_rule_absent.log", "model_rule_missing.log", "model_rule_fraction.log", "model_rule_nan.log", "model_rule_range.log", "model_rule_twice.log"],
)
def test_missing_or_garbled_rule_fails(name):
    with pytest.raises(MeasureError):
        benches.read_rule(CASES / name)


def control_after_rule(deck):
    """True when the rule's includes come before the deck's own first .control line."""
    lines = deck.splitlines()
    includes = [lines.index(f".include {(ROOT / path).resolve()}") for path in benches.RULE]
    return includes == sorted(includes) and includes[-1] < lines.index(".control")


def test_every_deck_carries_the_rule():
    circuit = benches.Circuit(ROOT, CASES / "model_core_extracted.spice")
    source = complex(700, -300)
    decks = [
        benches.block_deck(circuit, 0, complex(benches.PORT_OHM), 2.44e9, "header.spice"),
        benches.block_deck(circuit, 2, source, 2.44e9, "header.spice"),
        benches.compression_deck(circuit, 1, source, 2.44e9, (-50.0, 2.0, 3), "header.spice"),
        benches.lna_deck(circuit, 2.44e9, "header.spice"),
    ]
    fixture = netlist.read_subcircuits([ROOT / "bench/fixture.inc"])["lna_fixture"]
    for deck in decks:
        assert control_after_rule(deck)
        assert "vsup supply 0 {vdd}" in deck.splitlines() and "vpd pd_drive 0 0" in deck.splitlines()
        assert "vsupply" not in deck
        assert "set num_threads=1" in deck.splitlines()
    call = [line.split() for line in decks[-1].splitlines() if line.startswith("xfix ")]
    assert len(call) == 1 and len(call[0]) == len(fixture.ports) + 2


def rule_deck():
    """The project's rule on a load that draws 500 uA with pd low, which with the
    table of the case is bin 1 and, at 27 C and 1.2 V, code 21 with the low gain."""
    pins = " ".join(f"v(trim_drive{bit})" for bit in range(benches.TRIM_BITS))
    lines = [
        "model rule on a resistive load",
        f".include {CASES / 'model_calibration.inc'}",
        f".include {ROOT / 'bench/trim.inc'}",
        ".param vdd=1.2",
        *benches.SUPPLY,
        "bload supply 0 i = 500u * (1 - v(pd_drive) / 1.2)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata pins.dat {pins} v(low_gain_drive)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_deck_runs_at_the_code_of_the_rule(tmp_path):
    folder, rule = benches.simulate(tmp_path, rule_deck())
    assert rule == benches.Rule(bin=1, code=21, low_gain=1)
    names = [f"v(trim_drive{bit})" for bit in range(benches.TRIM_BITS)] + ["v(low_gain_drive)"]
    table = read_table(folder / "pins.dat", names, least_rows=1)
    assert [float(table[name][0]) for name in names] == pytest.approx([1.2, 0, 1.2, 0, 1.2, 1.2])


def test_deck_on_another_code_stops(tmp_path):
    with pytest.raises(MeasureError):
        benches.simulate(tmp_path, rule_deck(), reference=benches.Rule(bin=1, code=20, low_gain=1))
