import dataclasses
import os
import sys
from pathlib import Path

from measure.post import MeasureError, figure_lines, run_post
from model import benches, cascade

FREQUENCY = 2.44e9


def environment():
    """Header, simulated netlist and temperature in kelvin of the corner that signoff gives."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]) + 273.15


def stages(circuit, frequency, header, folder, temperature, reference, operating):
    """Each block at the output impedance of the one before it, in signal order, at the
    reference's class, code and knob and the whole LNA's bias."""
    found = []
    source = complex(benches.PORT_OHM)
    for number, block in enumerate(benches.BLOCKS):
        measured, point = benches.measure_block(circuit, number, source, frequency, header, folder / block.name, reference, operating)
        gain = measured.gain
        noise = cascade.attenuator_noise(1 / gain, temperature) if block.passive else measured.noise
        found.append((cascade.Stage(block.name, gain, noise), measured, point))
        source = measured.output
    return found


def mismatch_db(output, load=benches.PORT_OHM):
    """Power into the port load against the available power, 4 R Rout / |Zout + R|^2."""
    return cascade.db(4 * load * output.real / abs(output + load) ** 2)


def rule_figures(rule):
    return dataclasses.asdict(rule)


def run(folder, header, cells, temperature, frequency=FREQUENCY):
    circuit = benches.Circuit(Path.cwd(), cells)
    whole = benches.measure_lna(circuit, frequency, header, folder / "lna")
    rule, operating = whole.rule, whole.operating
    lna = cascade.db(whole.noise)
    chain = stages(circuit, frequency, header, folder, temperature, rule, operating)
    model = cascade.db(cascade.friis([stage for stage, _, _ in chain]))

    # the passive blocks keep their attenuator figure, the others lose what is not theirs
    silenced = [
        stage if block.passive else cascade.Stage(stage.name, stage.gain, measured.own_noise)
        for block, (stage, measured, _) in zip(benches.BLOCKS, chain)
    ]

    figures = rule_figures(rule)
    figures.update({f"lna_{name}": value for name, value in operating.items()})
    for stage, measured, point in chain:
        figures[f"{stage.name}_gain_db"] = cascade.db(stage.gain)
        figures[f"{stage.name}_nf_db"] = cascade.db(stage.noise)
        figures[f"{stage.name}_rout_ohm"] = measured.output.real
        figures[f"{stage.name}_others_noise_share"] = measured.others
        figures.update({f"{stage.name}_{name}": value for name, value in point.items()})
    figures["gain_db"] = cascade.db(cascade.gain([stage for stage, _, _ in chain]))
    figures["s21_db"] = figures["gain_db"] + mismatch_db(chain[-1][1].output)
    figures["s21_lna_db"] = cascade.db(whole.s21)
    figures["s21_error_db"] = figures["s21_db"] - figures["s21_lna_db"]
    figures["nf_cascade_db"] = model
    figures["nf_silenced_cascade_db"] = cascade.db(cascade.friis(silenced))
    figures["nf_lna_db"] = lna
    figures["nf_error_db"] = cascade.nf_error_db(model, lna)
    return figures


def measure(folder):
    return figure_lines(run(folder, *environment()))


if __name__ == "__main__":
    sys.exit(run_post("model", measure, []))
