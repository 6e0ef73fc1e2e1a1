import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.post import MeasureError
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
    nets = set(core.ports) | {"n1", "vdd_core"}
    core.elements += netlist.wiring(extracted, "lna_core", nets)
    top = [["xfix", "port_in", "port_out", "pd_drive", "supply", "0", "lna_fixture"]]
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
