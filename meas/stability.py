"""Phase margins of the bias loops, by double injection into the real cells."""
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import MeasurementError, check_trim, figure, read, run_dir, signoff_cells

ROOT = Path(__file__).resolve().parents[1]
TOP = "xdut"
SWEEP = "ac dec 50 100 10G"


@dataclass(frozen=True)
class Break:
    """A loop cut at one pin of one instance, the pin's side being the loop's input."""
    loop: str
    cell: str
    path: str
    instance: str
    pin: int


BREAKS = [
    Break("bias_ref", "bias_ref", TOP + ".xref", "XM2", 1),
    Break("follower", "lna_amp", TOP, "xdac", 10),
    Break("replica", "lna_amp", TOP, "xcore", 8),
]

# loop, state name, deck lines that set the state
CASES = [
    ("bias_ref", "bias_ref", []),
    ("follower", "follower_bypass_off", []),
    ("follower", "follower_bypass_on", ["alter vbypass dc = $vhigh"]),
    ("replica", "replica_precharge", ["alter vbypass dc = $vhigh", "alter vprecharge dc = $vhigh"]),
    ("replica", "replica_integrating", ["alter vbypass dc = $vhigh", "alter rhold = 1"]),
]


def subcircuits(text):
    """Split a netlist into its subcircuits, each a list of lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cells = {}
    current = None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def break_loop(lines, cut):
    """Return the subcircuit with the probe spliced in at the cut, and the net that it cut."""
    out = []
    net = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == cut.instance.lower():
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            nodes = positional[1:-1]
            if cut.pin >= len(nodes):
                raise MeasurementError(f"{cut.instance} has no pin {cut.pin}")
            net = nodes[cut.pin]
            words[1 + cut.pin] = f"{cut.loop}_input"
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            if net is None:
                raise MeasurementError(f"no instance {cut.instance} in {cut.cell}")
            out.append(f"v{cut.loop}_probe {cut.loop}_input {net} dc 0 ac 0")
            out.append(f"i{cut.loop}_probe 0 {net} dc 0 ac 0")
        out.append(line)
    return out, net


def loop_gain(v_out, v_in, i_probe):
    """Loop gain from a voltage run (v_out, v_in) and a current run (i_probe), Tian's method.

    The probe source sits between the loop's output side and its input side, with
    v_in = v_out + 1 in the voltage run. The current source injects 1 A into the output
    side in the current run, and i_probe is ngspice's branch current of the probe source.
    """
    voltage_gain = -v_out / v_in
    into_input = -i_probe
    # Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Ti = (1 - into_input) / into_input,
    # multiplied out so that an input that draws no current (Ti infinite) gives Tv.
    return (voltage_gain * (1 - into_input) - into_input) / (voltage_gain * into_input + 1 + into_input)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency, the worst over every crossing.

    The margin is the distance of the phase from -180 degrees, taken modulo 360, so a
    sharp resonance between two points of the sweep cannot fold the phase by a turn.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
    if abs(phase[0]) > 45:
        raise MeasurementError(f"loop phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossing")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain stays above 1 over the whole sweep")
    worst = None
    for k in crossings:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        step = (phase[k + 1] - phase[k] + 180) % 360 - 180
        at_crossing = (phase[k] + share * step + 180) % 360 - 180
        pm = 180 - abs(at_crossing)
        if worst is None or pm < worst[0]:
            worst = (pm, float(np.exp(log_f)))
    return worst


def write_cells(cells_text, amp_text, folder):
    """Write every cell with the probes spliced in, and return the net cut in each loop."""
    cells = subcircuits(cells_text)
    amp = subcircuits(amp_text)
    nets = {}
    for cut in BREAKS:
        source = cells if cut.cell in cells else amp
        if cut.cell not in source:
            raise MeasurementError(f"no subcircuit {cut.cell}")
        source[cut.cell], nets[cut.loop] = break_loop(source[cut.cell], cut)
    text = "\n".join(line for cell in list(cells.values()) + list(amp.values()) for line in cell)
    (folder / "cells_probed.spice").write_text(text + "\n")
    return nets


def injection_lines(path, loop, net, name):
    """The two AC runs of one case, each written to its own file."""
    prefix = f"{path}." if path else ""
    source = f"@v.{prefix}v{loop}_probe[acmag]"
    current = f"@i.{prefix}i{loop}_probe[acmag]"
    return [
        f"alter {source} = 1", SWEEP,
        f"wrdata {name}_voltage.txt v({prefix}{net}) v({prefix}{loop}_input)",
        f"alter {source} = 0", f"alter {current} = 1", SWEEP,
        f"wrdata {name}_current.txt v.{prefix}v{loop}_probe#branch",
        f"alter {current} = 0",
    ]


def control_lines(nets):
    lines = [".control", "let supply = v(vdd)", "set vhigh = \"$&supply\""]
    for loop, name, state in CASES:
        cut = next(c for c in BREAKS if c.loop == loop)
        lines += [f"* {name}"] + state + injection_lines(cut.path, loop, nets[loop], name)
        lines += ["alter vbypass dc = 0", "alter vprecharge dc = 0", "alter rhold = 1e15"]
    return lines + [".endc"]


def write_deck(folder, header, nets):
    deck = [
        "tenor-lband loop gains of the bias loops",
        f".include {header}",
        ".include cells_probed.spice",
        f".include {ROOT / 'bench' / 'board.inc'}",
        f".include {ROOT / 'bench' / 'ac_fixture.inc'}",
        ".option num_threads=1",
        "rport1 port1 0 100",
        "rload rfout 0 50",
        "",
        "* BYPASS and PRECHARGE driven over the fixture's 1 kohm",
        "vbypass bypass_drive 0 dc 0",
        "rbypass_drive bypass_drive bypass 1",
        "vprecharge precharge_drive 0 dc 0",
        "rprecharge_drive precharge_drive precharge 1",
        "",
        "* REP integrates and has no DC point of its own, so the integrating case holds it at VMID",
        "* through 1 MH, which leaves it free above a few hertz. The search runs with the hold open.",
        "rhold rep rep_coil 1e15",
        "lhold rep_coil rep_mid 1meg",
        "vhold rep_mid 0 {vdd/2}",
        "",
        f".include {ROOT / 'bench' / 'trim.inc'}",
    ] + control_lines(nets) + [".end"]
    (folder / "stability.sp").write_text("\n".join(deck) + "\n")


def results(folder):
    found = {}
    for loop, name, _ in CASES:
        frequency, sides = read(folder / f"{name}_voltage.txt", ["out", "in"], complex_values=True)
        frequency_i, probe = read(folder / f"{name}_current.txt", ["probe"], complex_values=True)
        if not np.allclose(frequency, frequency_i):
            raise MeasurementError(f"{name}: the two runs differ in frequency")
        gain = loop_gain(sides["out"], sides["in"], probe["probe"])
        try:
            found[name] = margin(frequency, gain)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    return found


def main():
    folder = run_dir()
    header, netlist = signoff_cells()
    cells_text = Path(netlist).read_text()
    amp_text = (ROOT / "spice" / "lna_amp.spice").read_text()
    nets = write_cells(cells_text, amp_text, folder)
    write_deck(folder, header, nets)
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stability.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice exited with {run.returncode}, see stability.log")
    check_trim(run.stdout, "stability.log")
    found = results(folder)
    for name, (pm, ugf) in found.items():
        figure(f"{name}_pm_deg", pm)
        figure(f"{name}_ugf_mhz", ugf / 1e6)
    figure("phase_margin_deg", min(pm for pm, _ in found.values()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"stability: {error}")
