#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py             Long records on the fitted DDA model
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eladda.channel import model_channel                                   # noqa: E402
from eladda.ngspice import SimulationError, Voided, run                    # noqa: E402
from eladda.rawfile import read_raw                                        # noqa: E402
from eladda.spectrum import harmonic_levels, hd_dbc, thd_dbc, fundamental_pp  # noqa: E402

CONFIG = "signoff/eladda.toml"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_hot_low"]
SENSOR = Path("benches/sensor.spice").resolve()
CHANNEL = Path("ip/channel.spice").resolve()
OSDI = Path("build/model/dda.osdi").resolve()
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")

# THD against amplitude
TONE_HZ = 1e3
FIRST_VPP = 0.1
STEP_VPP = 0.1
CLIPPED_DBC = -20.0          # the sweep ends at the first point this bad
LAST_VPP = 2.4

# long spectrum
SAMPLE_S = 10e-6
POINTS = 2 ** 17             # 1.31 s, 0.76 Hz bins
SETTLE_S = 20e-3
SEED = 1
SPECTRUM_VPP = 0.6
TONE_BIN = 1311              # 1000.2 Hz, whole cycles in the record
BAND_HZ = (1.0, 10e3)


class RecordError(Exception):
    pass


# ============================================================================
# Runs
# ============================================================================

def ngspice(folder, name, text):
    # the start-up file that the sign-off command wrote for the fit, with the kit's models
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "fit" / "spice"), PDK="ihp-sg13g2")
    try:
        return run(folder, name, text, environment)
    except (SimulationError, Voided) as problem:
        raise RecordError(f"{folder}: {problem}") from None


def printed(path):
    figures = {}
    for line in path.read_text().split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def fit(corner, folder):
    """The model bench and the transistors' THD bench at one corner, run by the sign-off command."""
    out = folder / "fit"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "thd", "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True)
    # 1 is a missed row, whose figures still stand and are recorded
    if done.returncode not in (0, 1):
        raise RecordError(f"model bench at {corner} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    run = out / "spec" / "model" / corner
    figures = printed(run / "command.log")
    if "f3db_error_pct" not in figures:
        raise RecordError(f"model bench at {corner} printed no fit; see {run / 'command.log'}")
    transistor = printed(out / "spec" / "thd" / corner / "post.log")
    if "thd_dbc" not in transistor:
        raise RecordError(f"THD bench at {corner} printed no THD; see {out / 'spec' / 'thd' / corner}")
    figures.update({f"transistor_{name}": value for name, value in transistor.items()})
    cards = (run / "model_cards.spice").read_text()
    return run, figures, cards


def model_deck(run, cards, title, sources, control):
    return "\n".join([
        f"{title}, on the fitted DDA model",
        ".control", f"pre_osdi {OSDI}", ".endc",
        f'.include "{run / "header.spice"}"',
        f'.include "{run / "cells.spice"}"',
        cards,
        model_channel("channel_model"),
        f'.include "{SENSOR}"',
        *sources,
        "xc vdd 0 inp inn ref ib out channel_model",
        ".options method=gear reltol=1e-4",
        ".control", *control, ".endc", ".end",
    ])


# ============================================================================
# THD against amplitude
# ============================================================================

def thd_point(run, cards, folder, vpp):
    peak = vpp / 20
    name = f"thd_{vpp:.2f}"
    ngspice(folder, name, model_deck(run, cards, f"THD at {vpp:.2f} Vpp", [
        f"vsigp sigp gb dc 0 sin(0 {peak:.6g} {TONE_HZ:g})",
        f"vsign sign gb dc 0 sin(0 {-peak:.6g} {TONE_HZ:g})",
    ], ["tran 0.5u 6m 0 1u", f"write {name}.raw v(out) v(ref)"]))
    plot = read_raw(folder / f"{name}.raw")
    phasors = harmonic_levels(plot.scale, plot.vector("out") - plot.vector("ref"), TONE_HZ)
    return {"amplitude_vpp": round(vpp, 3), "output_vpp": fundamental_pp(phasors),
            "thd_dbc": thd_dbc(phasors), "hd2_dbc": hd_dbc(phasors, 2), "hd3_dbc": hd_dbc(phasors, 3)}


def thd_sweep(run, cards, folder):
    points = []
    vpp = FIRST_VPP
    while vpp <= LAST_VPP + 1e-9:
        point = thd_point(run, cards, folder, vpp)
        points.append(point)
        if point["thd_dbc"] >= CLIPPED_DBC:
            break
        vpp += STEP_VPP
    return points


# ============================================================================
# Long spectrum
# ============================================================================

def input_noise(run, folder):
    """Input-referred noise density of the transistor channel, from .noise."""
    ngspice(folder, "noise", "\n".join([
        "transistor channel noise for the long spectrum",
        f'.include "{run / "header.spice"}"',
        f'.include "{run / "cells.spice"}"',
        f'.include "{CHANNEL}"',
        f'.include "{SENSOR}"',
        "vsigp sigp gb dc 0 ac 1",
        "vsign sign gb dc 0 ac -1",
        "xc vdd 0 inp inn ref ib out channel",
        ".control",
        "optran 1 1 1 0 0 0",
        "op",
        "ac dec 20 0.5 100k",
        "let gain = mag((v(out) - v(ref)) / (v(inp) - v(inn)))",
        "wrdata noise_gain.txt gain",
        "noise v(out, ref) vsigp dec 20 0.5 100k",
        "setplot noise1",
        "wrdata noise_out.txt onoise_spectrum",
        ".endc", ".end",
    ]))
    gain = np.loadtxt(folder / "noise_gain.txt")
    output = np.loadtxt(folder / "noise_out.txt")
    if gain.ndim != 2 or output.ndim != 2 or len(gain) < 10 or len(output) < 10:
        raise RecordError(f"{folder}: the noise or gain sweep is empty")

    # .noise steps its own frequencies, which drift from the AC sweep's by 0.3 %
    frequency = output[:, 0]
    channel_gain = np.exp(np.interp(np.log(frequency), np.log(gain[:, 0]), np.log(gain[:, 1])))
    return frequency, output[:, 1] / channel_gain, output[:, 1]


def seeded_noise(frequency, density):
    """A waveform of POINTS samples whose spectrum follows density (V/rtHz)."""
    rng = np.random.default_rng(SEED)
    white = rng.standard_normal(POINTS)
    bins = np.fft.rfftfreq(POINTS, SAMPLE_S)
    shape = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])),
                             np.log(frequency), np.log(density)))
    shape[0] = 0
    # unit white noise has a one-sided density of 2 SAMPLE_S V^2/Hz
    spectrum = np.fft.rfft(white) * shape / np.sqrt(2 * SAMPLE_S)
    return np.fft.irfft(spectrum, POINTS)


def long_spectrum(run, cards, folder):
    frequency, density, output_density = input_noise(run, folder)
    noise = seeded_noise(frequency, density)

    # the noise enters on both bridge sides, so that it appears once between the inputs
    start = SETTLE_S
    time = start + SAMPLE_S * np.arange(POINTS)
    table = np.column_stack([np.concatenate([[0.0], time]), np.concatenate([[0.0], noise])])
    np.savetxt(folder / "noise_source.txt", table, fmt="%.9e")
    peak = SPECTRUM_VPP / 20
    tone = TONE_BIN / (POINTS * SAMPLE_S)
    stop = time[-1]
    ngspice(folder, "spectrum", model_deck(run, cards, "long spectrum", [
        f"vsigp sigp np dc 0 sin(0 {peak:.6g} {tone:.9g})",
        f"vsign sign nn dc 0 sin(0 {-peak:.6g} {tone:.9g})",
        "anoise %vd([np gb]) noise_file",
        f'.model noise_file filesource (file="{folder / "noise_source.txt"}" '
        "amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "enoise nn gb np gb -1",
    ], [f"tran {SAMPLE_S:g} {stop:.9g} 0 {SAMPLE_S:g}", "write spectrum.raw v(out) v(ref)"]))

    plot = read_raw(folder / "spectrum.raw")
    wave = np.interp(time, plot.scale.real, (plot.vector("out") - plot.vector("ref")).real)

    # The tone fills whole cycles of the record, so no window is needed and
    # the tone and its harmonics each stay in one bin.
    bins = np.fft.rfftfreq(POINTS, SAMPLE_S)
    power = 2 * np.abs(np.fft.rfft(wave - wave.mean())) ** 2 * SAMPLE_S / POINTS
    power[0] = 0

    # noise in the band, tone and harmonics cut out
    band = (bins >= BAND_HZ[0]) & (bins <= BAND_HZ[1])
    index = np.arange(bins.size)
    for order in range(1, 11):
        band &= np.abs(index - order * TONE_BIN) > 1
    noise_rms = np.sqrt(np.mean(power[band]) * (BAND_HZ[1] - BAND_HZ[0]))
    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    noise_rms_noise = np.sqrt(trapezoid(output_density[inside] ** 2, frequency[inside]))
    full_scale_rms = SPECTRUM_VPP / (2 * np.sqrt(2))
    summary = {
        "noise_rms_uv":           1e6 * noise_rms,
        "noise_rms_noise_uv":     1e6 * noise_rms_noise,
        "dynamic_range_db":       20 * np.log10(full_scale_rms / noise_rms),
        "dynamic_range_noise_db": 20 * np.log10(full_scale_rms / noise_rms_noise),
        "tone_hz":                bins[TONE_BIN],
    }
    return bins, np.sqrt(power), summary


def binned(bins, density, count=240):
    edges = np.logspace(0, np.log10(bins[-1]), count + 1)
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (bins >= low) & (bins < high)
        if np.any(inside):
            rows.append((np.sqrt(low * high), float(np.sqrt(np.mean(density[inside] ** 2)))))
    return rows


# ============================================================================
# Records
# ============================================================================

def record_corner(corner, build):
    folder = (build / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run, figures, cards = fit(corner, folder)
    points = thd_sweep(run, cards, folder)
    bins, density, summary = long_spectrum(run, cards, folder)
    return corner, figures, cards, points, binned(bins, density), summary


def write_csv(path, header, rows, generator, label):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {generator} on the fitted Verilog-A DDA model\n")
        stream.write(f"# run: {label}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def clipping(points, level=-40.0):
    """Output amplitude at which THD first reaches level, by interpolation."""
    for previous, point in zip(points, points[1:]):
        if previous["thd_dbc"] < level <= point["thd_dbc"]:
            share = (level - previous["thd_dbc"]) / (point["thd_dbc"] - previous["thd_dbc"])
            return previous["amplitude_vpp"] + share * (point["amplitude_vpp"] - previous["amplitude_vpp"])
    return None


def report(results, label, target):
    lines = [
        "# Long records on the DDA model",
        "",
        f"Every figure here comes from the Verilog-A DDA model (model/dda.va) in the channel, with the kit's "
        f"networks and bias block as transistors, and not from the transistor DDAs. The model was fitted at each "
        f"corner by the model bench of signoff/eladda.toml in the same run, record run {label} "
        f"(`make records RUN={label}`), and this file and the CSV files beside it were written by scripts/records.py.",
        "",
        "## 1 Fitted model",
        "",
        "The table below gives the fit at each corner and the model channel's -3 dB frequency against the "
        "transistor channel's, which the model_agreement row holds within 3 %.",
        "",
        "| Corner | DDA1 A0 | DDA1 fp (Hz) | DDA1 SR (V/us) | DDA1 k3 (1/V2) | DDA2 A0 | DDA2 fp (Hz) "
        "| DDA2 SR (V/us) | DDA2 k3 (1/V2) | f3db transistor (kHz) | f3db model (kHz) | Error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures, *_ in results:
        slew1 = min(figures["dda1_slew_rise_v_us"], figures["dda1_slew_fall_v_us"])
        slew2 = min(figures["dda2_slew_rise_v_us"], figures["dda2_slew_fall_v_us"])
        lines.append(
            f"| {corner} | {figures['dda1_a0']:.0f} | {figures['dda1_fp_hz']:.1f} | {slew1:.3f} "
            f"| {figures['dda1_k3_per_v2']:.3f} | {figures['dda2_a0']:.0f} | {figures['dda2_fp_hz']:.1f} "
            f"| {slew2:.3f} | {figures['dda2_k3_per_v2']:.3f} | {figures['f3db_transistor_khz']:.3f} "
            f"| {figures['f3db_model_khz']:.3f} | {figures['f3db_error_pct']:.3f} |")

    lines += [
        "",
        "## 2 THD against amplitude",
        "",
        f"A {TONE_HZ / 1e3:g} kHz tone was applied between the inputs, from {FIRST_VPP:g} Vpp of output up in "
        f"steps of {STEP_VPP:g} Vpp, until THD reached {CLIPPED_DBC:g} dBc. THD takes ten harmonics over the "
        "last four cycles of a 6 ms run. The amplitude is ten times the input's, the output of a channel "
        "that does not clip. The model carries a third-order term and no second-order one, so its HD2 comes "
        "from the input capacitance's voltage term, the swing limits and the kit's networks. The table gives "
        "THD at each corner, and the clipping level, where THD reaches -40 dBc, is in the last row.",
        "",
        "| Output (Vpp) | " + " | ".join(corner for corner, *_ in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    amplitudes = sorted({point["amplitude_vpp"] for _, _, _, points, _, _ in results for point in points})
    for amplitude in amplitudes:
        cells = []
        for _, _, _, points, _, _ in results:
            found = [point for point in points if point["amplitude_vpp"] == amplitude]
            cells.append(f"{found[0]['thd_dbc']:.1f}" if found else "")
        lines.append(f"| {amplitude:.1f} | " + " | ".join(cells) + " |")
    clip = [clipping(points) for _, _, _, points, _, _ in results]
    lines.append("| -40 dBc at (Vpp) | " + " | ".join(
        f"{value:.2f}" if value is not None else "not reached" for value in clip) + " |")

    lines += [
        "",
        "The table below sets the model's figures at 0.6 Vpp beside those of the transistor channel's "
        "THD bench, run at the same corner in the same record run.",
        "",
        "| Corner | THD, model (dBc) | THD, transistors (dBc) | HD2, model | HD2, transistors "
        "| HD3, model | HD3, transistors |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures, _, points, _, _ in results:
        full = [point for point in points if abs(point["amplitude_vpp"] - 0.6) < 1e-6]
        if not full:
            lines.append(f"| {corner} | not reached | {figures['transistor_thd_dbc']:.1f} | | | | |")
            continue
        point = full[0]
        lines.append(
            f"| {corner} | {point['thd_dbc']:.1f} | {figures['transistor_thd_dbc']:.1f} "
            f"| {point['hd2_dbc']:.1f} | {figures['transistor_hd2_dbc']:.1f} "
            f"| {point['hd3_dbc']:.1f} | {figures['transistor_hd3_dbc']:.1f} |")
    gaps = [figures["transistor_thd_dbc"] - point["thd_dbc"]
            for _, figures, _, points, _, _ in results
            for point in points if abs(point["amplitude_vpp"] - 0.6) < 1e-6]
    if gaps:
        lines += [
            "",
            f"At 0.6 Vpp the model's THD reads {min(gaps):.1f} to {max(gaps):.1f} dB lower than the "
            "transistors' at these corners. The model's terms come from a DC "
            "sweep and its swing limits, so it carries no second harmonic that grows with frequency, which the "
            "transistor gain DDA makes at 1 kHz (doc/notes/model_distortion.md). Below clipping the THD in the "
            "table above is optimistic by about that gap, and the clipping level comes from the fitted swing.",
        ]

    lines += [
        "",
        "## 3 Long spectrum",
        "",
        f"The model channel was run for {POINTS * SAMPLE_S:.2f} s after {SETTLE_S * 1e3:g} ms of settling, "
        f"with a {SPECTRUM_VPP:g} Vpp output tone at {results[0][5]['tone_hz']:.1f} Hz (whole cycles in the record) "
        "and a noise source between the inputs. "
        f"The source is a seeded waveform (seed {SEED}, one sample each {SAMPLE_S * 1e6:g} us, played by "
        "ngspice's filesource) whose density follows the transistor channel's input-referred noise from .noise "
        "at the same corner. The model itself is noiseless. The output spectrum (no window, "
        f"{1 / (POINTS * SAMPLE_S):.2f} Hz bins) is in spectrum.csv, averaged into logarithmic bins. The table "
        f"compares the noise from {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz in the spectrum, with the tone "
        "and its harmonics cut out, with the same integral of .noise.",
        "",
        "| Corner | Noise, spectrum (uV rms) | Noise, .noise (uV rms) | Dynamic range, spectrum (dB) "
        "| Dynamic range, .noise (dB) |",
        "|---|---|---|---|---|",
    ]
    for corner, _, _, _, _, summary in results:
        lines.append(f"| {corner} | {summary['noise_rms_uv']:.1f} | {summary['noise_rms_noise_uv']:.1f} "
                     f"| {summary['dynamic_range_db']:.2f} | {summary['dynamic_range_noise_db']:.2f} |")
    lines.append("")
    (target / "records.md").write_text("\n".join(lines))


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="long records on the fitted DDA model")
    parser.add_argument("--run", required=True, help="label of this record run")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--build", default="build/records", type=Path)
    parser.add_argument("--out", default="doc/records", type=Path)
    parser.add_argument("--workers", default=2, type=int)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"records: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"records: {OSDI} is missing; build it with make model", file=sys.stderr)
        return 2

    try:
        with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(lambda corner: record_corner(corner, arguments.build), corners))
    except RecordError as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    generator = "scripts/records.py"
    write_csv(arguments.out / "thd_amplitude.csv", ["corner", "amplitude_vpp", "thd_dbc", "hd2_dbc", "hd3_dbc"],
              [[corner, point["amplitude_vpp"], f"{point['thd_dbc']:.3f}", f"{point['hd2_dbc']:.3f}",
                f"{point['hd3_dbc']:.3f}"] for corner, _, _, points, _, _ in results for point in points],
              generator, arguments.run)
    write_csv(arguments.out / "spectrum.csv", ["corner", "frequency_hz", "density_v_rthz"],
              [[corner, f"{frequency:.5g}", f"{density:.5g}"]
               for corner, _, _, _, rows, _ in results for frequency, density in rows], generator, arguments.run)
    report(results, arguments.run, arguments.out)
    print(f"records: written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
