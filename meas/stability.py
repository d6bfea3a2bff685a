"""Phase margins of the bias loops and the Rf feedback loop, by double injection into the real cells."""
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wrdata import MeasurementError, check_trim, figure, read, run_dir, signoff_cells

ROOT = Path(__file__).resolve().parents[1]
TOP = "xdut"
SWEEP = "ac dec 50 100 10G"
# fine enough to resolve the choke's tank in the Rf loop
FEEDBACK_SWEEP = "ac dec 200 100meg 10G"


@dataclass(frozen=True)
class Break:
    """A loop cut at one pin of one instance, the pin's side being the loop's input unless returning."""
    loop: str
    cell: str
    path: str
    instance: str
    pin: int
    returning: bool = False

    def pins(self, name, nodes, model):
        if name.lower() != self.instance.lower():
            return []
        if self.pin >= len(nodes):
            raise MeasurementError(f"{self.instance} has no pin {self.pin}")
        return [self.pin]

    def missing(self):
        return f"no instance {self.instance} in {self.cell}"


@dataclass(frozen=True)
class NetBreak:
    """A loop cut at every pin on one net of the devices of one kind.

    An extraction renumbers devices and may split one into several, so the cut follows the
    net and the model name, not an instance name. With returning set, the loop's signal
    arrives through the cut devices, so their side is the loop's output and the net its input.
    """
    loop: str
    cell: str
    path: str
    net: str
    kind: str
    returning: bool = False

    def pins(self, name, nodes, model):
        if self.kind.lower() not in model.lower():
            return []
        return [k for k, node in enumerate(nodes) if node.lower() == self.net.lower()]

    def missing(self):
        return f"no {self.kind} device on net {self.net} in {self.cell}"


BREAKS = [
    Break("bias_ref", "bias_ref", TOP + ".xref", "XM2", 1),
    Break("follower", "lna_amp", TOP, "xdac", 10),
    Break("replica", "lna_amp", TOP, "xcore", 8),
    NetBreak("rf", "lna_core", TOP + ".xcore", "FB", "cap_mim", returning=True),
]

# loops that start from zero gain at DC, judged by their peak and gain margin as well
FEEDBACK = {"rf"}

# loop, state name, deck lines that set the state
CASES = [
    ("bias_ref", "bias_ref", []),
    ("follower", "follower_bypass_off", []),
    ("follower", "follower_bypass_on", ["alter vbypass dc = $vhigh"]),
    ("replica", "replica_precharge", ["alter vbypass dc = $vhigh", "alter vprecharge dc = $vhigh"]),
    ("replica", "replica_integrating", ["alter vbypass dc = $vhigh", "alter rhold = 1"]),
    ("rf", "feedback", []),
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


def device(line):
    """Name, nodes and model of a device line, or None for a comment or a control line."""
    words = line.split()
    if not words or not words[0][0].isalpha() or "=" in words[0]:
        return None
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    return positional[0], positional[1:-1], positional[-1]


def break_loop(lines, cut):
    """Return the subcircuit with the probe spliced in at the cut, and the probe's output and input nodes.

    The cut pins move to a node of their own. The probe source runs from the loop's input
    side to its output side, and the current probe feeds the output side.
    """
    moved = f"{cut.loop}_return" if cut.returning else f"{cut.loop}_input"
    out = []
    net = None
    for line in lines[:-1]:
        found = device(line)
        pins = cut.pins(*found) if found else []
        if pins:
            words = line.split()
            net = net or words[1 + pins[0]]
            for pin in pins:
                words[1 + pin] = moved
            line = " ".join(words)
        out.append(line)
    if net is None:
        raise MeasurementError(cut.missing())

    output, input_side = (moved, net) if cut.returning else (net, moved)
    out.append(f"v{cut.loop}_probe {input_side} {output} dc 0 ac 0")
    out.append(f"i{cut.loop}_probe 0 {output} dc 0 ac 0")
    return out + lines[-1:], (output, input_side)


def loop_gain(v_out, v_in, i_probe):
    """Loop gain from a voltage run (v_out, v_in) and a current run (i_probe), Tian's method.

    The probe source sits between the loop's output side and its input side, with
    v_in = v_out + 1 in the voltage run. The current source injects 1 A into the output
    side in the current run, and i_probe is ngspice's branch current of the probe source.
    Negative feedback gives a positive T, which goes unstable where it reaches -1.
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
    return worst_margin(frequency, gain, crossings)


def worst_margin(frequency, gain, crossings):
    """The worst phase margin and its frequency over the sweep steps where |T| crosses 1."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.angle(gain))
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


def feedback(frequency, gain):
    """Peak |T| in dB, gain margin in dB, and the phase margin where |T| crosses 1 (else None).

    The gain margin is how far |T| stays below 1 where T crosses the negative real axis,
    the worst such crossing. Both edges of a crossing of 1 count, since the loop starts
    from zero gain at DC.
    """
    magnitude = np.abs(gain)
    if magnitude[0] >= 1 or magnitude[-1] >= 1:
        raise MeasurementError(f"loop gain at or above 1 at an end of the sweep, {frequency[0]:.3g} to "
                               f"{frequency[-1]:.3g} Hz, so a crossing may lie outside it")
    peak_db = 20 * np.log10(magnitude.max())

    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    phase_margin = worst_margin(frequency, gain, crossings) if crossings.size else None

    phase = np.degrees(np.angle(gain))
    step = (np.diff(phase) + 180) % 360 - 180
    end = phase[:-1] + step
    turns = np.nonzero((end >= 180) | (end <= -180))[0]
    gain_margin_db = None
    for k in turns:
        target = 180 if end[k] >= 180 else -180
        share = (target - phase[k]) / step[k] if step[k] else 0.0
        log_magnitude = np.log10(magnitude[k]) + share * (np.log10(magnitude[k + 1]) - np.log10(magnitude[k]))
        margin_db = -20 * log_magnitude
        if gain_margin_db is None or margin_db < gain_margin_db:
            gain_margin_db = margin_db
    if gain_margin_db is None:
        # A phase that never reaches 180 degrees leaves no gain margin proper, so the
        # distance of the peak from 1 stands in for it.
        gain_margin_db = -peak_db
    return float(peak_db), float(gain_margin_db), phase_margin


def write_cells(cells_text, amp_text, folder):
    """Write every cell with the probes spliced in, and return each loop's probe nodes."""
    cells = subcircuits(cells_text)
    amp = subcircuits(amp_text)
    probes = {}
    for cut in BREAKS:
        source = cells if cut.cell in cells else amp
        if cut.cell not in source:
            raise MeasurementError(f"no subcircuit {cut.cell}")
        source[cut.cell], probes[cut.loop] = break_loop(source[cut.cell], cut)
    text = "\n".join(line for cell in list(cells.values()) + list(amp.values()) for line in cell)
    (folder / "cells_probed.spice").write_text(text + "\n")
    return probes


def injection_lines(path, loop, nodes, name, sweep=SWEEP):
    """The two AC runs of one case, each written to its own file."""
    prefix = f"{path}." if path else ""
    output, input_side = nodes
    source = f"@v.{prefix}v{loop}_probe[acmag]"
    current = f"@i.{prefix}i{loop}_probe[acmag]"
    return [
        f"alter {source} = 1", sweep,
        f"wrdata {name}_voltage.txt v({prefix}{output}) v({prefix}{input_side})",
        f"alter {source} = 0", f"alter {current} = 1", sweep,
        f"wrdata {name}_current.txt v.{prefix}v{loop}_probe#branch",
        f"alter {current} = 0",
    ]


def control_lines(probes):
    lines = [".control", "let supply = v(vdd)", "set vhigh = \"$&supply\""]
    for loop, name, state in CASES:
        cut = next(c for c in BREAKS if c.loop == loop)
        sweep = FEEDBACK_SWEEP if loop in FEEDBACK else SWEEP
        lines += [f"* {name}"] + state + injection_lines(cut.path, loop, probes[loop], name, sweep)
        lines += ["alter vbypass dc = 0", "alter vprecharge dc = 0", "alter rhold = 1e15"]
    return lines + [".endc"]


def write_deck(folder, header, probes):
    deck = [
        "tenor-lband loop gains of the bias loops and the Rf loop",
        "* ngspice keeps the last .param of a name, so the header follows the board's values",
        "* and a parameter that signoff sets overrides them.",
        f".include {ROOT / 'bench' / 'board.inc'}",
        f".include {ROOT / 'bench' / 'ac_fixture.inc'}",
        f".include {header}",
        ".include cells_probed.spice",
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
    ] + control_lines(probes) + [".end"]
    (folder / "stability.sp").write_text("\n".join(deck) + "\n")


def results(folder):
    """Phase margins of the bias loops, and the feedback figures of the loops in FEEDBACK."""
    margins = {}
    feedbacks = {}
    for loop, name, _ in CASES:
        frequency, sides = read(folder / f"{name}_voltage.txt", ["out", "in"], complex_values=True)
        frequency_i, probe = read(folder / f"{name}_current.txt", ["probe"], complex_values=True)
        if not np.allclose(frequency, frequency_i):
            raise MeasurementError(f"{name}: the two runs differ in frequency")
        gain = loop_gain(sides["out"], sides["in"], probe["probe"])
        try:
            if loop in FEEDBACK:
                peak_db, gain_margin_db, crossing = feedback(frequency, gain)
                feedbacks[name] = (peak_db, gain_margin_db)
                if crossing is not None:
                    margins[name] = crossing
            else:
                margins[name] = margin(frequency, gain)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    return margins, feedbacks


def figures(folder):
    margins, feedbacks = results(folder)
    values = {}
    for name, (pm, ugf) in margins.items():
        values[f"{name}_pm_deg"] = pm
        values[f"{name}_ugf_mhz"] = ugf / 1e6
    for name, (peak_db, gain_margin_db) in feedbacks.items():
        values[f"{name}_peak_db"] = peak_db
        values[f"{name}_gain_margin_db"] = gain_margin_db
    values["phase_margin_deg"] = min(pm for pm, _ in margins.values())
    return values


def main():
    folder = run_dir()
    header, netlist = signoff_cells()
    cells_text = Path(netlist).read_text()
    amp_text = (ROOT / "spice" / "lna_amp.spice").read_text()
    probes = write_cells(cells_text, amp_text, folder)
    write_deck(folder, header, probes)
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stability.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice exited with {run.returncode}, see stability.log")
    check_trim(run.stdout, "stability.log")
    for name, value in figures(folder).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"stability: {error}")
