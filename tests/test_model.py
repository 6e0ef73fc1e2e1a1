import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.post import MeasureError, read_table
from model import benches, cascade, netlist
from model.__main__ import rule_figures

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
    subcircuits = netlist.read_subcircuits([CASES / "model_wrappers.spice"])
    core = netlist.read_subcircuits([CASES / "model_core_extracted.spice"])["lna_core"]
    subcircuits["lna_core"] = netlist.marked_wiring(core)
    top = [["xfix", *benches.FIXTURE_NETS, "lna_fixture"]]
    return netlist.flatten(top, subcircuits, {"lna_fixture", "bosinvlna", "lna_core"})


def by_name(elements):
    return {fields[0]: fields for fields in elements}


def test_flatten_maps_ports_and_keeps_inner_nets():
    elements = by_name(core_elements())
    assert elements["x6"][1:4] == ["n1", "in", "0"]
    assert elements["x7"][1:3] == ["n_out", "sum"]
    assert elements["xin"][1:4] == ["port_in", "rf_in", "0"]
    # fb1 is tied to in, so that capacitance vanishes, and a net of the extraction keeps its name
    assert "cw_w0" not in elements
    assert elements["cw_w4"][1:3] == ["n1", "net_0_7"]


def test_rail_and_gain_switch_stay_whole_on_the_trim_nets():
    elements = by_name(core_elements())
    assert elements["xrail"][1:] == ["vdd_sw", "vdd_core", "trim0", "trim1", "trim2", "trim3", "trim4", "0", "lna_rail"]
    assert elements["xstep"][1:] == ["n_out", "sum", "knob0", "knob1", "knob2", "0", "lna_gain_switch"]
    assert elements["rtrim0"][1:3] == ["trim_drive0", "trim0"]
    assert elements["rknob0"][1:3] == ["knob_drive0", "knob0"]
    assert elements["rknob1"][1:3] == ["knob_drive1", "knob1"]


def test_fixture_nets_follow_the_fixture_ports():
    fixture = netlist.read_subcircuits([ROOT / "bench/fixture.inc"])["lna_fixture"]
    assert benches.FIXTURE_NETS[:-1] == fixture.ports[:-1]
    assert benches.FIXTURE_NETS[-1] == "0" and fixture.ports[-1] == "vss"


def test_cut_moves_far_elements_and_their_wiring():
    elements, far = netlist.cut(core_elements(), "n1", ("x2", "x3"))
    elements = by_name(elements)
    assert far == "n1_far"
    assert elements["x2"][2] == "n1_far" and elements["x3"][2] == "n1_far"
    assert elements["x0"][1] == "n1" and elements["x6"][1] == "n1"
    assert elements["cw_w2"][1:3] == ["n1_far", "sum"]
    assert elements["cw_w1"][1:3] == ["in", "n1"]
    assert elements["cw_w3"][1:3] == ["n1", "vdd_core"]


def test_cut_at_an_unknown_element_fails():
    with pytest.raises(MeasureError):
        netlist.cut(core_elements(), "n1", ("xnothing",))


def test_circuit_takes_the_devices_and_wiring_of_the_extracted_core():
    circuit = benches.Circuit(ROOT, CASES / "model_core_extracted.spice")
    elements = by_name(circuit.elements)
    assert "xsbi1" not in elements and "x0" in elements
    assert elements["cw_w5"][1:3] == ["in", "sum"]
    assert circuit.groups == {"sbi1": ["x0", "x1"], "inv": ["x2", "x3"], "sbi2": ["x4", "x5"], "rf1": ["x6"], "rf2": ["x7"]}


def test_each_stage_is_fed_through_its_own_meter():
    elements = by_name(benches.Circuit(ROOT, CASES / "model_core_extracted.spice").elements)
    assert elements["x0"][1:5] == ["n1", "in", "vdd_core_sbi1", "vdd_core_sbi1"]
    assert elements["x1"][1:5] == ["0", "in", "n1", "0"]
    assert elements["x2"][1:5] == ["vdd_core_inv", "n1", "sum", "vdd_core_inv"]
    assert elements["x4"][3] == "vdd_core_sbi2"
    assert elements["x8"][1:3] == ["vdd_core", "0"]
    assert elements["xsf"][3] == "vdd_sw_follower"
    for stage, supply in benches.STAGE_SUPPLY.items():
        assert elements[f"vmeter_{stage}"][1:] == [supply, f"{supply}_{stage}", "0"]


def test_cut_at_the_core_input_takes_sbi1_and_rf1():
    circuit = benches.Circuit(ROOT, CASES / "model_core_extracted.spice")
    assert circuit.far(benches.BLOCKS[0]) == ("x0", "x1", "x6")
    elements, far = netlist.cut(circuit.elements, "in", circuit.far(benches.BLOCKS[0]))
    elements = by_name(elements)
    assert elements["x6"][1:3] == ["n1", "in_far"]
    assert elements["x0"][2] == "in_far" and elements["x1"][2] == "in_far"
    assert elements["cw_w1"][1:3] == ["in_far", "n1"]
    assert elements["cw_w5"][1:3] == ["in", "sum"]
    assert elements["x9"][1:3] == ["in", "rf_in"]


def test_schematic_core_fails():
    with pytest.raises(MeasureError, match="not the drawn core"):
        benches.Circuit(ROOT, CASES / "model_core.spice")


def test_circuit_without_extracted_capacitance_fails():
    with pytest.raises(MeasureError, match="wiring"):
        benches.Circuit(ROOT, CASES / "model_core_no_wiring.spice")


def test_fixture_without_its_trim_pins_fails():
    subcircuits = netlist.read_subcircuits([CASES / "model_wrappers.spice", CASES / "model_core.spice"])
    call = [["xfix", "port_in", "port_out", "pd_drive", "supply", "0", "lna_fixture"]]
    with pytest.raises(MeasureError):
        netlist.flatten(call, subcircuits, {"lna_fixture", "bosinvlna", "lna_core"})


# calibration rule

RULE = benches.Rule(tester_i0_ua=929.79, tester_i16_ua=509.91, cal_class=4, cal_code=19, cal_knob=2)


def test_rule_is_read():
    assert benches.read_rule(CASES / "model_rule.log") == RULE


@pytest.mark.parametrize(
    "name",
    [
        "model_rule_absent.log",
        "model_rule_missing.log",
        "model_rule_reading_missing.log",
        "model_rule_reading_garbled.log",
        "model_rule_fraction.log",
        "model_rule_nan.log",
        "model_rule_range.log",
        "model_rule_knob_range.log",
        "model_rule_twice.log",
    ],
)
def test_missing_or_garbled_rule_fails(name):
    with pytest.raises(MeasureError):
        benches.read_rule(CASES / name)


def test_rule_figures_carry_each_reading_and_choice():
    assert rule_figures(RULE) == {
        "tester_i0_ua": 929.79,
        "tester_i16_ua": 509.91,
        "cal_class": 4,
        "cal_code": 19,
        "cal_knob": 2,
    }


def test_equal_rule_passes():
    benches.check_rule("deck", RULE, benches.Rule(929.79, 509.91, 4, 19, 2))


@pytest.mark.parametrize(
    "changed",
    [
        {"tester_i0_ua": 929.8},
        {"tester_i16_ua": 509.92},
        {"cal_class": 5},
        {"cal_code": 18},
        {"cal_knob": 3},
    ],
)
def test_rule_that_differs_in_either_order_stops(changed):
    other = benches.Rule(**{**rule_figures(RULE), **changed})
    name = next(iter(changed))
    for deck, reference in ((other, RULE), (RULE, other)):
        with pytest.raises(MeasureError, match=name):
            benches.check_rule("deck", deck, reference)


def control_after_rule(deck):
    """True when the rule's includes come before the deck's own first .control line."""
    lines = deck.splitlines()
    includes = [lines.index(f".include {(ROOT / path).resolve()}") for path in benches.RULE]
    return includes == sorted(includes) and includes[-1] < lines.index(".control")


def ahead_of_analyses(deck, wanted):
    """True when every wanted line stands in the deck's own control block before its first analysis."""
    control = deck.splitlines()[deck.splitlines().index(".control"):]
    first = min(number for number, line in enumerate(control) if line.split()[0] in ("op", "ac", "noise", "tran"))
    return all(line in control[:first] for line in wanted)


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
    # the whole lna runs the block decks' elements, uncut
    lines = decks[-1].splitlines()
    assert not any(line.startswith("xfix ") for line in lines)
    assert all(" ".join(fields) in lines for fields in circuit.elements)
    assert not any(line.startswith("rtie_") for line in lines)


def test_block_decks_cut_and_drive_only_after_the_rule():
    circuit = benches.Circuit(ROOT, CASES / "model_core_extracted.spice")
    source = complex(700, -300)
    decks = [
        (["in"], benches.block_deck(circuit, 0, complex(benches.PORT_OHM), 2.44e9, "header.spice"), "alter @vsig[acmag] = 1"),
        (["n1", "n_out"], benches.block_deck(circuit, 2, source, 2.44e9, "header.spice"), "alter @vsig[acmag] = 1"),
        (["in"], benches.compression_deck(circuit, 1, source, 2.44e9, (-50.0, 2.0, 3), "header.spice"), "alter vdrive dc = 1"),
    ]
    for nets, deck, turn_on in decks:
        lines = deck.splitlines()
        ties = [line.split() for line in lines if line.startswith("rtie_")]
        assert [fields[1] for fields in ties] == nets
        assert all(float(fields[3]) == benches.JOINED_OHM for fields in ties)
        assert "vsig sig 0 dc 0 ac 0" in lines or "vdrive drive 0 dc 0" in lines
        opening = [f"alter rtie_{net} = {benches.TIE_OHM:.6g}" for net in nets]
        assert ahead_of_analyses(deck, [*opening, turn_on])


def rule_deck():
    """The project's rule on a load behind a tie of the model, drawing 600 uA at code 0
    and 400 uA at code 16 with pd low. With the case's table and its 1 % tester error the
    readings are 606 and 396 uA, class 3 and, at 27 C and 1.2 V, code 22 with knob 2.
    Once the deck opens the tie, the load draws almost nothing."""
    ties = [("supply", "supply_far")]
    pins = " ".join([f"v(trim_drive{bit})" for bit in range(benches.TRIM_BITS)] + ["v(knob_drive0)", "v(knob_drive1)"])
    lines = [
        "model rule on a load behind a tie",
        f".include {CASES / 'model_calibration.inc'}",
        f".include {ROOT / 'bench/trim.inc'}",
        ".param vdd=1.2",
        *benches.SUPPLY,
        *benches.tie_lines(ties),
        "bload supply_far 0 i = v(supply_far) / 1.2 * (1 - v(pd_drive) / 1.2) * (600u - 200u * v(trim_drive4) / 1.2)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *benches.opening_lines(ties),
        "op",
        "let supply_ua = -i(vsup) * 1e6",
        f"wrdata pins.dat {pins} supply_ua",
        # a stand-in operating point, as the model's decks print theirs
        *(f'echo "op_{name} = 1"' for name in benches.OPERATING),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_deck_reads_the_whole_load_and_runs_at_the_code_of_the_rule(tmp_path):
    folder, rule, _ = benches.simulate(tmp_path, rule_deck())
    assert rule.tester_i0_ua == pytest.approx(606, abs=0.01)
    assert rule.tester_i16_ua == pytest.approx(396, abs=0.01)
    assert (rule.cal_class, rule.cal_code, rule.cal_knob) == (3, 22, 2)
    names = [f"v(trim_drive{bit})" for bit in range(benches.TRIM_BITS)] + ["v(knob_drive0)", "v(knob_drive1)"]
    table = read_table(folder / "pins.dat", names + ["supply_ua"], least_rows=1)
    assert [float(table[name][0]) for name in names] == pytest.approx([0, 1.2, 1.2, 0, 1.2, 0, 1.2])
    assert 0 < float(table["supply_ua"][0]) < 1


def test_deck_with_the_same_rule_runs_and_another_stops(tmp_path):
    _, rule, _ = benches.simulate(tmp_path / "first", rule_deck())
    benches.simulate(tmp_path / "same", rule_deck(), reference=rule)
    other = benches.Rule(rule.tester_i0_ua, rule.tester_i16_ua, rule.cal_class, rule.cal_code, 1)
    with pytest.raises(MeasureError, match="cal_knob"):
        benches.simulate(tmp_path / "other", rule_deck(), reference=other)


# operating point of each deck

OPERATING = {"vdd_core_v": 1.03696, "sbi1_ua": 148.669, "inv_ua": 128.659, "sbi2_ua": 99.6537, "follower_ua": 199.943}


def test_operating_point_is_read():
    assert benches.read_operating(CASES / "model_operating.log") == OPERATING


@pytest.mark.parametrize("name", ["model_operating_missing.log", "model_operating_twice.log", "model_operating_nan.log", "model_rule.log"])
def test_missing_or_garbled_operating_point_fails(name):
    with pytest.raises(MeasureError):
        benches.read_operating(CASES / name)


def test_bias_within_2_mv_and_1_percent_passes():
    near = {**OPERATING, "vdd_core_v": OPERATING["vdd_core_v"] + 1.9e-3, "inv_ua": OPERATING["inv_ua"] * 1.009}
    benches.check_operating("deck", near, OPERATING)
    benches.check_operating("deck", OPERATING, near)


@pytest.mark.parametrize(
    "name, value",
    [("vdd_core_v", 1.03696 + 2.1e-3), ("vdd_core_v", 1.03696 - 2.1e-3), ("sbi1_ua", 148.669 * 1.011), ("follower_ua", 199.943 * 0.989)],
)
def test_bias_that_differs_in_either_order_stops(name, value):
    other = {**OPERATING, name: value}
    for deck, reference in ((other, OPERATING), (OPERATING, other)):
        with pytest.raises(MeasureError, match=name):
            benches.check_operating("deck", deck, reference)


# noise of the other blocks

def test_each_element_counts_its_own_total_once():
    from measure.noise import read_summary

    totals, summed = benches.contribution_totals(read_summary(CASES / "model_contributions.raw"))
    assert totals == pytest.approx({"x0": 25e-18, "xin": 9e-18, "rgrid": 1e-18})
    assert summed == pytest.approx(35e-18)


def test_share_of_the_other_blocks():
    assert benches.others_share(CASES / "model_contributions.raw", {"x0"}) == pytest.approx(10 / 35)
    assert benches.others_share(CASES / "model_contributions.raw", {"xin", "rgrid"}) == pytest.approx(25 / 35)


@pytest.mark.parametrize("name", ["model_contributions_unsummed.raw", "model_noise.dat", "model_noise_missing.dat"])
def test_contributions_that_do_not_add_up_or_are_missing_fail(name):
    with pytest.raises(MeasureError):
        benches.others_share(CASES / name, {"x0"})


def test_block_without_a_contribution_fails():
    with pytest.raises(MeasureError):
        benches.others_share(CASES / "model_contributions.raw", {"xsf"})


def test_silencing_the_others_lowers_the_noise_factor_by_their_share():
    measured = benches.Measured(source=complex(1000), voc=complex(1), output=complex(400), inoise=2e-9, others=0.25)
    excess = 4e-18 / (4 * benches.BOLTZMANN * 290 * 1000)
    assert measured.noise == pytest.approx(1 + excess)
    assert measured.own_noise == pytest.approx(1 + 0.75 * excess)


def test_port_s21_of_a_matched_through_and_a_gain():
    assert benches.port_s21(complex(0.5, 0)) == pytest.approx(1.0)
    assert benches.port_s21(complex(0, -1.5)) == pytest.approx(9.0)
    assert benches.port_s21(complex(0.25, 0)) == pytest.approx(0.25)
