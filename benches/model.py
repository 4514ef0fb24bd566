#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py               DDA model fit and model channel against transistors
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eladda.channel import (CHANNEL, DDAS, PINS, ChannelError, channel_lines,  # noqa: E402
                            check_ports, instance, model_channel, probed_channel)
from eladda.fit import FitError, capacitance_slope, f3db, open_loop, slew, static, swing   # noqa: E402
from eladda.ngspice import SimulationError, Voided, run                 # noqa: E402
from eladda.rawfile import RawFileError, read_raw                        # noqa: E402

SENSOR = Path("benches/sensor.spice")
OSDI = Path("build/model/dda.osdi")

# the loop's large step, +-160 mV between the inputs, beyond either rail
STEP = {"level": 0.16, "edge": 5e-6, "width": 30e-6, "stop": 60e-6}

# inputs at which the feedback pin's capacitance is taken, full scale and centre
PIN_SHIFTS = [-0.03, 0.0, 0.03]


class Refusal(Exception):
    pass


class Void(Exception):
    pass


# ============================================================================
# Decks
# ============================================================================

WORKING_TEMPLATE = """
* The transient fallback is off, so an operating point that does not
* converge stops the run instead of leaving the channel where it fell.
optran 1 1 1 0 0 0
op
let offset_mv = 1000 * (v(out) - v(ref))
if abs(offset_mv) > {window}
  echo "void: OUT is $&offset_mv mV from REF at the operating point"
  quit 0
end
"""


# A block run only needs its DDA inside the swing that the fit spans, so it
# takes a wider window than the channel's.
WORKING = WORKING_TEMPLATE.format(window=150)
LOOP_WORKING = WORKING_TEMPLATE.format(window=300)

SAVED = ["v(out)", "v(ref)", "v(inp)", "v(inn)", "v(xc.vo1)"]


def channel_deck(title, cards, channel, cell_name, raw, saved):
    return "\n".join([
        f"{title} at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
        *cards,
        channel,
        f'.include "{SENSOR.resolve()}"',
        "vsigp sigp gb dc 0 ac 1",
        "vsign sign gb dc 0 ac -1",
        f"xc vdd 0 inp inn ref ib out {cell_name}",
        ".control",
        WORKING,
        "ac dec 20 1 10meg",
        f"write {raw} " + " ".join(saved),
        ".endc",
        ".end",
    ])


def transistor_deck(header, netlist):
    saved = list(SAVED)
    for _, _, label, _ in DDAS:
        for pin in ("v1", "v2", "v3", "v4"):
            saved += [f"v(xc.{label}_{pin})", f"i(v.xc.vpin_{label}_{pin})"]
    return channel_deck("transistor channel", [f'.include "{header}"', f'.include "{netlist}"'],
                        probed_channel(), "channel", "transistor_ac.raw", saved)


def model_deck(header, netlist, cards, raw):
    return channel_deck("model channel", [
        ".control", f"pre_osdi {OSDI.resolve()}", ".endc",
        f'.include "{header}"', f'.include "{netlist}"', *cards,
    ], model_channel("channel_model"), "channel_model", raw, SAVED)


def pin_runs():
    lines = ["* feedback pin's capacitance against its voltage"]
    for index, shift in enumerate(PIN_SHIFTS):
        lines += [f"alter @vsigp[dc] = {shift}", "op", f"write loop_op_{index}.raw v(tap)",
                  "ac lin 1 10k 10k", f"write loop_ac_{index}.raw v(tap) i(vpin)"]
    return lines


def loop_deck(header, netlist, name, cell):
    """One DDA in the channel's gain-of-10 loop, with the channel's own bias."""
    lines = channel_lines()
    _, words = instance(lines, name, cell)
    bias = [line for line in lines if line.split()[:1] == ["xbias"]]
    if len(bias) != 1:
        raise Refusal(f"{CHANNEL} has {len(bias)} instances named xbias")
    bias_line = " ".join("0" if word == "vss" else "ib" if word == "ibias" else word
                         for word in bias[0].split())
    bias_nets = words[PINS.index("vbp") + 1:PINS.index("irb") + 2]

    return "\n".join([
        f"{cell} in the gain-of-10 loop at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{SENSOR.resolve()}"',
        "* The pin errors hold the third-order term at some 10 uV, so the",
        "* solution is held tighter than the sign-off runs.",
        ".options reltol=1e-5",
        f"vsigp sigp gb dc 0 ac 1 pulse(-{STEP['level']} {STEP['level']} {STEP['edge']} "
        f"100n 100n {STEP['width']} {2 * STEP['width']})",
        "esign sign gb sigp gb -1",
        bias_line,
        f"xdut vdd 0 inn inp tap_pin ref out {' '.join(bias_nets)} {cell}",
        "vpin tap tap_pin dc 0",
        "xgain out tap ref 0 gain_network",
        ".control",
        LOOP_WORKING,
        *pin_runs(),
        "alter @vsigp[dc] = 0",
        "* Both halves start from the operating point, because a sweep that",
        "* begins at a rail does not converge.",
        "dc vsigp 0 0.2 0.001",
        "write loop_up.raw v(inp) v(inn) v(tap) v(ref) v(out)",
        "dc vsigp 0 -0.2 -0.001",
        "write loop_down.raw v(inp) v(inn) v(tap) v(ref) v(out)",
        f"tran 20n {STEP['stop']}",
        "write loop_step.raw v(out)",
        ".endc",
        ".end",
    ])


# ============================================================================
# Runs
# ============================================================================

def simulate(folder, name, text):
    try:
        return run(folder, name, text)
    except Voided as reason:
        raise Void(str(reason)) from None
    except SimulationError as problem:
        raise Refusal(str(problem)) from None


def signed_gain(response, where):
    gain = abs(response)
    if response.real < 0:
        gain = -gain
    # The window of 8 to 12 is far wider than the gain row's 2 %, so it voids
    # only a channel that is dead, latched, inverted or tapped wrongly.
    if not 8 <= gain <= 12:
        raise Void(f"{where}: gain of {gain:.4g} at 10 Hz, outside 8 to 12")
    return gain


def response_f3db(raw, where):
    frequency = raw.scale.real
    response = ((raw.vector("out") - raw.vector("ref"))
                / (raw.vector("inp") - raw.vector("inn")))
    signed_gain(np.interp(10, frequency, response.real)
                + 1j * np.interp(10, frequency, response.imag), where)
    band = frequency <= 1e6
    return f3db(frequency[band], response[band])


# ============================================================================
# Fit
# ============================================================================

def fit_transistors(folder, header, netlist):
    raw = read_raw(folder / "transistor_ac.raw")
    frequency = raw.scale.real
    omega = 2 * np.pi * 10e3
    at_band = int(np.argmin(np.abs(frequency - 10e3)))
    if abs(frequency[at_band] / 10e3 - 1) > 1e-6:
        raise Refusal("the transistor channel's sweep holds no point at 10 kHz")

    outputs = {"dda1": raw.vector("xc.vo1"), "dda2": raw.vector("out")}
    parameters = {}
    for _, cell, label, feedback in DDAS:
        pins = {pin: raw.vector(f"xc.{label}_{pin}") for pin in ("v1", "v2", "v3", "v4")}
        error = pins["v1"] - pins["v2"] - pins["v3"] + pins["v4"]
        a0, pole = open_loop(frequency, outputs[label] / error)

        # effective capacitance at each feedback pin, as connected
        admittance = [raw.vector(f"i(v.xc.vpin_{label}_{pin})")[at_band] / pins[pin][at_band]
                      for pin in feedback]
        cin = float(np.mean([value.imag for value in admittance]) / omega)
        if cin < 0:
            raise Refusal(f"{label}'s feedback pins read a negative capacitance")
        parameters[label] = {"a0": a0, "fp": pole, "cin": cin}

    transistor = response_f3db(raw, "transistor channel")

    for name, cell, label, _ in DDAS:
        loop = folder / f"loop_{label}"
        simulate(loop, "loop", loop_deck(header, netlist, name, cell))
        up, down = read_raw(loop / "loop_up.raw"), read_raw(loop / "loop_down.raw")
        sweep = {key: np.concatenate([down.vector(key).real[::-1], up.vector(key).real[1:]])
                 for key in ("inp", "inn", "tap", "ref", "out")}
        drive = sweep["inp"] - sweep["inn"]
        order = np.argsort(drive)
        sweep = {key: values[order] for key, values in sweep.items()}
        drive = drive[order]
        centre = sweep["ref"][int(np.argmin(np.abs(drive)))]
        output = sweep["out"] - centre

        # v1 is inn, so the loop inverts
        small = np.abs(drive) <= 0.01
        slope = np.polyfit(drive[small], output[small], 1)[0]
        signed_gain(-slope + 0j, f"{cell} in the loop")

        error = sweep["inn"] - sweep["inp"] - sweep["tap"] + sweep["ref"]
        terms = static(output, error)
        low, high = swing(drive, sweep["out"])

        pin_voltage, pin_capacitance = [], []
        for index in range(len(PIN_SHIFTS)):
            pin_voltage.append(read_raw(loop / f"loop_op_{index}.raw").vector("tap")[0])
            ac = read_raw(loop / f"loop_ac_{index}.raw")
            pin_capacitance.append((ac.vector("i(vpin)")[0] / ac.vector("tap")[0]).imag / omega)
        kcin = capacitance_slope(pin_voltage, pin_capacitance)

        step = read_raw(loop / "loop_step.raw")
        time, level = step.scale.real, step.vector("out").real
        edge, width = STEP["edge"], STEP["width"]
        falling = slew(time, level, edge, edge + width)
        rising = slew(time, level, edge + width, STEP["stop"])

        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd):
            raise Refusal("SIGNOFF_VDD is not set")
        parameters[label].update({
            # k3 is taken against the model's own gain, so that the cubic
            # part of the pin error is the block run's
            "k3":            terms["k3"] * parameters[label]["a0"] / terms["a0"],
            "vos":           terms["vos"],
            "vmid":          float(centre),
            "sr":            min(falling, rising),
            "headroom_high": vdd - high,
            "headroom_low":  low,
            "kcin":          kcin,
            "a0_static":     terms["a0"],
            "rising":        rising,
            "falling":       falling,
        })
    return parameters, transistor


MODEL_KEYS = ["a0", "fp", "sr", "vos", "k3", "vmid", "headroom_high", "headroom_low", "cin", "kcin"]


def cards(parameters, ideal=None):
    lines = []
    for _, _, label, _ in DDAS:
        values = dict(parameters[label])
        if label == ideal:
            values["a0"] *= 1000
        settings = " ".join(f"{key}={values[key]:.6g}" for key in MODEL_KEYS)
        lines.append(f".model model_{label} eladda_dda {settings}")
    return lines


# ============================================================================
# Run
# ============================================================================

def figures(parameters, transistor, model, ideal):
    lines = [
        f"f3db_transistor_khz = {transistor / 1e3:.6g}",
        f"f3db_model_khz = {model / 1e3:.6g}",
        f"f3db_error_pct = {100 * abs(model / transistor - 1):.6g}",
        f"f3db_shift_dda2_pct = {100 * abs(model / ideal - 1):.6g}",
    ]
    for _, _, label, _ in DDAS:
        values = parameters[label]
        lines += [
            f"{label}_a0 = {values['a0']:.6g}",
            f"{label}_a0_static = {values['a0_static']:.6g}",
            f"{label}_fp_hz = {values['fp']:.6g}",
            f"{label}_gbw_khz = {values['a0'] * values['fp'] / 1e3:.6g}",
            f"{label}_slew_rise_v_us = {values['rising'] / 1e6:.6g}",
            f"{label}_slew_fall_v_us = {values['falling'] / 1e6:.6g}",
            f"{label}_vos_mv = {1e3 * values['vos']:.6g}",
            f"{label}_k3_per_v2 = {values['k3']:.6g}",
            f"{label}_cin_pf = {1e12 * values['cin']:.6g}",
            f"{label}_kcin_per_v = {values['kcin']:.6g}",
            f"{label}_headroom_high_mv = {1e3 * values['headroom_high']:.6g}",
            f"{label}_headroom_low_mv = {1e3 * values['headroom_low']:.6g}",
        ]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        print(f"model: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2

    try:
        if not OSDI.is_file():
            raise Refusal(f"{OSDI} is missing; build it with make model")
        check_ports(netlist)
        simulate(folder, "transistor_ac", transistor_deck(header, netlist))
        parameters, transistor = fit_transistors(folder, header, netlist)

        fitted = cards(parameters)
        (folder / "model_cards.spice").write_text(
            "* DDA model cards fitted by benches/model.py at "
            f"{os.environ.get('SIGNOFF_CORNER', 'tt')}\n" + "\n".join(fitted) + "\n")
        simulate(folder, "model_ac", model_deck(header, netlist, fitted, "model_ac.raw"))
        model = response_f3db(read_raw(folder / "model_ac.raw"), "model channel")
        simulate(folder, "model_ideal_ac",
                 model_deck(header, netlist, cards(parameters, ideal="dda2"), "model_ideal_ac.raw"))
        ideal = response_f3db(read_raw(folder / "model_ideal_ac.raw"), "model channel, ideal DDA2")
    except Void as reason:
        print(f"void: {reason}")
        return 0
    except (Refusal, ChannelError, FitError, RawFileError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print("\n".join(figures(parameters, transistor, model, ideal)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
