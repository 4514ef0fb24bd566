#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py           Channel datasheet and its plots
# ----------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from eladda.datasheet import (DatasheetError, corner_of, read_bench_run,
                              read_record, read_values, worst_case)
from eladda.rawfile import RawFileError

# conditions of use in the specification
GAIN            = 10.0
FULL_SCALE_VPP  = 0.6
LOAD_PF         = 5
BRIDGE_ARM_OHM  = 1000.0
FORWARD_LIMIT_V = 0.3
OFFSET_SIGMAS   = 3

THD_COLUMNS      = ("corner", "amplitude_vpp", "thd_dbc", "hd2_dbc", "hd3_dbc")
SPECTRUM_COLUMNS = ("corner", "frequency_hz", "density_v_rthz")

CELL_WORDS = {
    "bias":         "bias block (bias)",
    "dda":          "gain DDA (dda)",
    "dda_filter":   "filter DDA (dda_filter)",
    "gain_network": "gain network (gain_network)",
    "mfb_network":  "MFB network (mfb_network)",
}

PINS = {
    "vdd":   ("supply", "positive supply"),
    "vss":   ("supply", "ground"),
    "inp":   ("input",  "bridge output, positive side"),
    "inn":   ("input",  "bridge output, negative side"),
    "ref":   ("input",  "reference, which the output is centred on"),
    "ibias": ("input",  "bias current, sourced into the pin"),
    "out":   ("output", "channel output, OUT - REF = +10 (INP - INN)"),
}

PLOT_SIZE   = (8, 5)
PLOT_DPI    = 100
LINE_STYLES = ["-", "--", "-.", ":", (0, (6, 2, 1, 2, 1, 2))]


def warn(text):
    print(f"datasheet: warning: {text}", file=sys.stderr)


# ============================================================================
# Formatting
# ============================================================================

def number(value, digits=4):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def table(header, rows):
    cells = [[str(cell).replace("|", "\\|") for cell in row] for row in [header] + rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def listed(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def within(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


# ============================================================================
# Configuration
# ============================================================================

class Configuration:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path}: no such configuration")
        with open(path, "rb") as stream:
            own = tomllib.load(stream)
        if "include" not in own:
            raise DatasheetError(f"{path}: includes no limits file")
        limits_path = ROOT / own["include"]
        with open(limits_path, "rb") as stream:
            limits = tomllib.load(stream)

        self.corners = limits.get("corner", [])
        self.locked = limits.get("spec", [])
        self.own = own.get("spec", [])
        self.cells = list(own.get("library", {}).get("cells", []))
        # a drawn cell is simulated from its layout, merged where the
        # configuration names an extracted netlist and as Magic writes it otherwise
        self.extracted = {cell["name"]: cell.get("extracted", cell.get("layout"))
                          for cell in own.get("cell", []) if "extracted" in cell or "layout" in cell}
        self.merged = [cell["name"] for cell in own.get("cell", []) if "extracted" in cell]
        if not self.corners:
            raise DatasheetError(f"{limits_path}: no corners")

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def spec(self, name):
        for spec in self.locked + self.own:
            if spec["name"] == name:
                return spec
        raise DatasheetError(f"no row {name} in the configuration")


def netlist_words(cells, extracted, short=False):
    """How a run simulates its cells, as a clause or, short, as a caption's phrase."""
    drawn = [CELL_WORDS.get(cell, cell) for cell in cells if cell in extracted]
    plain = [CELL_WORDS.get(cell, cell) for cell in cells if cell not in extracted]
    if not drawn:
        return "every cell from its schematic" if short else \
            "every cell is simulated from its schematic"
    if not plain:
        return "every cell from its extracted layout" if short else \
            "every cell is simulated from its extracted layout"
    verb = "" if short else (" is simulated" if len(drawn) == 1 else " are simulated")
    drawn_words = f"the {listed(drawn)}{verb} from {'its' if len(drawn) == 1 else 'their'} " \
                  "extracted layout"
    if short:
        return f"{drawn_words}, the other cells from their schematics"
    return f"{drawn_words}, and the {listed(plain)} from their schematics"


# ============================================================================
# Single-bench runs
# ============================================================================

class Runs:
    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = config
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such folder of single-bench runs "
                                 "(make datasheet runs them)")

    def bench(self, bench):
        runs = [read_bench_run(self.folder, bench, corner) for corner in self.config.corner_names]
        extracted = {frozenset(run.extracted) for run in runs}
        if len(extracted) != 1:
            raise DatasheetError(f"{self.folder}: the {bench} runs differ in their "
                                 "extracted cells")
        return runs

    def source(self, runs, short=False):
        return netlist_words(self.config.cells, runs[0].extracted, short)


# ============================================================================
# Plots
# ============================================================================

def new_plot():
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)

    # corners that lie on top of each other stay apart by their dashes
    axes.set_prop_cycle(color=plt.rcParams["axes.prop_cycle"].by_key()["color"][:len(LINE_STYLES)],
                        linestyle=LINE_STYLES)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    return figure, axes


def save_plot(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def drop(path):
    if path.exists():
        path.unlink()


# ============================================================================
# Sections
# ============================================================================

class Datasheet:
    def __init__(self, args):
        self.args = args
        self.config = Configuration(ROOT / args.config)
        self.values = read_values(args.values)
        self.run = args.run
        self.sim_label = f"{args.run}-D"
        self.runs = Runs(args.sims, self.config)
        self.output = Path(args.output)
        self.folder = self.output.parent
        self.lines = []
        self.figure_count = 0

    # helpers
    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.add(text, "")

    def heading(self, text):
        self.add(f"## {text}", "")

    def subheading(self, text):
        self.add(f"### {text}", "")

    def figure(self, name, caption):
        self.figure_count += 1
        self.add(f"![Figure {self.figure_count}]({name})", "",
                 f"Figure {self.figure_count}. {caption}", "")

    def rows(self, name):
        return self.values.get(name, [])

    def pairs(self, name):
        return [(value.where, value.value) for value in self.rows(name)]

    def worst(self, name):
        spec = self.config.spec(name)
        pairs = self.pairs(name)
        if not pairs:
            raise DatasheetError(f"{self.args.values}: no values of row {name}")
        return worst_case(pairs, spec.get("min"), spec.get("max"))

    def signoff_source(self, short=False):
        return netlist_words(self.config.cells, self.config.extracted, short)

    def merged_words(self):
        merged = [CELL_WORDS.get(cell, cell) for cell in self.config.merged]
        if not merged:
            return "Every extracted netlist is Magic's own."
        rest = "" if len(merged) == len(self.config.extracted) else \
            " The other drawn cells are simulated as Magic writes them."
        return (f"The netlists of the {listed(merged)} are Magic's extractions with the parallel "
                f"fingers merged.{rest}")

    # document
    def write(self):
        self.title()
        self.description()
        self.characteristics()
        self.total_error()
        self.input_current()
        self.input_range()
        self.least_gain()
        self.response()
        self.linearity()
        self.noise()
        self.layout()
        self.output.write_text("\n".join(self.lines).rstrip() + "\n")
        print(f"datasheet: wrote {self.output} and {self.figure_count} figures")

    def title(self):
        records = Path(self.args.records)
        self.add("# eladda bridge-sensor input channel", "")
        self.paragraph(
            f"This datasheet is generated by scripts/datasheet.py from the values file of "
            f"sign-off run {self.run} ({self.args.values}), the single-bench runs of "
            f"`make datasheet` in {self.args.sims} (run {self.sim_label} below), the model "
            f"records in {records}/, the layout report {self.args.layout_report} and the "
            f"configuration {self.args.config}, and it must not be edited by hand.")

    # 1 description
    def description(self):
        corners = self.config.corners
        supplies = [corner["vdd"] for corner in corners]
        temperatures = [corner["temp"] for corner in corners]
        params = corners[0].get("params", {})
        vref, ibias = params.get("vref"), params.get("ibias")
        if vref is None or ibias is None:
            raise DatasheetError(f"{self.args.config}: corner {corners[0]['name']} sets "
                                 "no vref or ibias")

        self.heading("1 Description")
        self.paragraph(
            "eladda amplifies the output of a piezoresistive pressure bridge for an industrial "
            "transmitter on IHP SG13G2. A differential difference amplifier (DDA) whose two "
            "input pairs are bulk-driven PMOS transistors sets a gain of "
            f"{GAIN:g}, and an inverting multiple-feedback low-pass built on a second "
            "bulk-driven DDA gives a second-order Butterworth response at 10 kHz. Because the "
            "signal enters through the wells, the threshold is not in the signal path and "
            "inputs near mid-supply keep their headroom at the lowest supply.")
        self.paragraph(
            f"The output is single-ended and centred on REF, with a full scale of "
            f"{FULL_SCALE_VPP:g} Vpp into {LOAD_PF} pF. The channel runs from "
            f"{min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
            f"{max(temperatures):g} C, with {ibias * 1e6:g} uA of bias current and a "
            f"{vref:g} V reference. The offset is not trimmed, and the transmitter "
            "calibrates it.")

        ports = self.channel_ports()
        self.paragraph("The pins of the channel (subcircuit channel in ip/channel.spice) "
                       "are listed below.")
        rows = []
        for port in ports:
            direction, words = PINS[port]
            if port == "vdd":
                words += f", {min(supplies):g} to {max(supplies):g} V"
            elif port == "ref":
                words += f", {vref:g} V"
            elif port == "ibias":
                words += f", {ibias * 1e6:g} uA"
            elif port == "out":
                words += f", {FULL_SCALE_VPP:g} Vpp full scale into {LOAD_PF} pF"
            rows.append([port.upper(), direction, words])
        self.add(*table(["Pin", "Direction", "Description"], rows), "")

    def channel_ports(self):
        path = ROOT / "ip/channel.spice"
        found = re.findall(r"(?im)^\.subckt\s+channel\s+(.*)$", path.read_text())
        if len(found) != 1:
            raise DatasheetError(f"{path}: defines channel {len(found)} times")
        ports = [word.lower() for word in found[0].split() if "=" not in word]
        unknown = [port for port in ports if port not in PINS]
        if unknown or len(ports) != len(PINS):
            raise DatasheetError(f"{path}: channel ports {' '.join(ports)} are not the "
                                 f"datasheet's {' '.join(PINS)}")
        return ports

    # 2 electrical characteristics
    def characteristics(self):
        self.heading("2 Electrical characteristics")
        self.paragraph(
            f"Every figure in this section comes from sign-off run {self.run}, in which "
            f"{self.signoff_source()}. {self.merged_words()}")
        self.paragraph("The rows are judged at the corners below.")
        rows = []
        for corner in self.config.corners:
            passives = corner.get("res", "typical")
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                         f"{corner['temp']:g}", passives])
        self.add(*table(["Corner", "Process", "Supply, V", "Temperature, C", "Passives"], rows), "")

        self.subheading("2.1 Rows of the specification")
        self.paragraph(
            "The table below gives each of the specification's rows at tt and at its worst "
            "corner. A row with mismatch samples gives the worst sample, or its statistic, at "
            "each corner.")
        self.add(*self.row_table(self.config.locked), "")

        self.subheading("2.2 Rows of the project")
        self.paragraph(
            "The project adds the rows below for cases found in its design review.")
        self.add(*self.row_table(self.config.own), "")
        self.paragraph(
            "Supply rejection has no row, and it was not simulated on this design.")

    def row_table(self, specs):
        header = ["Parameter", "Limit", "At tt", "Worst", "Worst at", "Unit", "Note"]
        rows = []
        for spec in specs:
            pairs = self.pairs(spec["name"])
            unit = spec.get("unit", "")
            notes = []
            if spec.get("stretch"):
                notes.append("stretch")
            if spec.get("out_of_reach"):
                notes.append("out of reach")
            if not pairs:
                notes.append(f"not measured in run {self.run}")
                rows.append([spec["about"], limit_text(spec), "", "", "", unit, ", ".join(notes)])
                continue

            typical = [(where, value) for where, value in pairs if corner_of(where) == "tt"]
            if spec.get("min") is None and spec.get("max") is None:
                values = [value for _, value in pairs]
                at_tt = listed(number(value) for _, value in typical)
                least = min(pairs, key=lambda pair: pair[1])
                most = max(pairs, key=lambda pair: pair[1])
                worst = f"{number(least[1])} to {number(most[1])}"
                where = f"{least[0]}, {most[0]}"
                notes.append("reported")
            else:
                value, where = worst_case(pairs, spec.get("min"), spec.get("max"))
                worst = number(value)
                at_tt = ""
                if typical:
                    at_tt = number(worst_case(typical, spec.get("min"), spec.get("max"))[0])
                if not within(spec, value):
                    notes.append("outside the limit")
            rows.append([spec["about"], limit_text(spec), at_tt, worst, where, unit,
                         ", ".join(notes)])
        return table(header, rows)

    # 3 total error
    def total_error(self):
        peak = FULL_SCALE_VPP / 2
        gain_error, gain_where = self.worst("gain_error")
        mean, mean_where = self.worst("offset_mean")
        sigma, sigma_where = self.worst("offset_sigma")
        range_db, range_where = self.worst("dynamic_range")
        thd, thd_where = self.worst("thd")

        mean_v = abs(mean) * 1e-3 * GAIN
        spread_v = OFFSET_SIGMAS * sigma * 1e-3 * GAIN
        noise_v = FULL_SCALE_VPP / (2 * math.sqrt(2)) / 10 ** (range_db / 20)
        gain_v = gain_error / 100 * peak
        thd_v = 10 ** (thd / 20) * peak

        terms = [
            ("Gain error", "gain_error", gain_where, gain_v),
            ("Offset, mean", "offset_mean", mean_where, mean_v),
            (f"Offset, {OFFSET_SIGMAS} sigma", "offset_sigma", sigma_where, spread_v),
            ("Noise, rms from 1 Hz to 10 kHz", "dynamic_range", range_where, noise_v),
            ("Nonlinearity (THD)", "thd", thd_where, thd_v),
        ]
        share = {name: volts / peak * 100 for name, _, _, volts in terms}
        rss = math.sqrt(sum(value ** 2 for value in share.values()))
        total = sum(share.values())
        calibrated = [name for name in share if not name.startswith("Offset")]
        rss_calibrated = math.sqrt(sum(share[name] ** 2 for name in calibrated))

        # a part measured at fewer corners bounds only those
        fewer = []
        for _, row, _, _ in terms:
            corners = [name for name in self.config.corner_names
                       if any(value.corner == name for value in self.rows(row))]
            if len(corners) < len(self.config.corner_names):
                fewer.append(f"The {row} row is measured at {listed(corners)} only.")

        self.heading("3 Total error at full scale")
        self.paragraph(
            f"The error at full scale ({number(peak, 3)} V peak at the output, "
            f"{number(peak / GAIN * 1e3, 3)} mV peak at the input) is split below into its "
            f"parts, each at its own worst corner of sign-off run {self.run}, so the sum bounds "
            f"every corner at which the parts were run. {' '.join(fewer)} The offset is untrimmed and output-referred, its mean from the "
            f"offset_mean row and its spread as {OFFSET_SIGMAS} times the offset_sigma row, "
            f"both multiplied by the gain of {GAIN:g}. The noise is the rms output noise that "
            "the dynamic_range row implies, 0.6 / (2 sqrt 2) / 10^(DR/20) V, an estimate from "
            ".noise with flicker included. The other parts are peak errors. "
            f"In run {self.run}, {self.signoff_source()}. The parts are listed below, in % "
            f"of the {number(peak, 3)} V peak.")
        rows = [[name, row, where, f"{number(volts * 1e3)} mV", f"{number(share[name])} %"]
                for name, row, where, volts in terms]
        rows.append(["Root-sum-square", "", "", "", f"{number(rss)} %"])
        rows.append(["Plain sum", "", "", "", f"{number(total)} %"])
        self.add(*table(["Part", "Row", "Worst at", "At the output", "Of full scale"], rows), "")
        self.paragraph(
            "The transmitter calibrates the offset, which leaves a root-sum-square of "
            f"{number(rss_calibrated)} % of full scale from the gain error, the noise and the "
            "nonlinearity.")

    # 4 input current
    def input_current(self):
        rows = self.rows("input_current_105c")
        self.heading("4 Input current at 105 C")
        if not rows:
            self.paragraph(f"The input current at 105 C was not measured in run {self.run}.")
            return
        source = BRIDGE_ARM_OHM / 2
        largest = max(rows, key=lambda value: value.value)
        self.paragraph(
            "The input devices take their signal through their wells, so each input pin "
            "carries the leakage of the source-to-well and well-to-substrate junctions. The "
            "table gives the larger of the two pins' currents at each corner, with the "
            f"temperature set to 105 C, from sign-off run {self.run}, in which "
            f"{self.signoff_source()}.")
        self.add(*table(["Corner", "Input current at 105 C, nA"],
                        [[value.corner, number(value.value)] for value in rows]), "")
        self.paragraph(
            f"Through the bridge's source resistance of {source:g} Ohm (two "
            f"{BRIDGE_ARM_OHM:g} Ohm arms in parallel), the largest current "
            f"({largest.corner}) drops {number(largest.value * 1e-9 * source * 1e6, 3)} uV, "
            "most of which is common to both inputs.")

    # 5 input range
    def input_range(self):
        runs = self.runs.bench("overrange")
        names = ["range_lower_mv", "range_upper_mv", "fwd_at_300_mv", "open_fwd_mv",
                 "open_iin_ua", "open_recovery_us", "open_final_mv"]
        table_rows = figure_rows(runs, names)
        forward, forward_where = self.worst("forward_bias")

        self.heading("5 Input range and an open bridge arm")
        self.paragraph(
            "Each input device's gate bias holds its source-to-well junction within "
            f"{FORWARD_LIMIT_V * 1e3:g} mV of forward bias over the input range, and the "
            f"largest forward bias there is {number(forward)} mV ({forward_where}, sign-off "
            f"run {self.run}). A larger bridge imbalance, from overpressure or a shorted arm, "
            "forward-biases the junctions further and draws current from the bridge.")
        self.paragraph(
            "The overrange bench sweeps the bridge imbalance from -300 to +300 mV and gives "
            f"the widest range of INP - INN either side of zero over which the "
            f"{FORWARD_LIMIT_V * 1e3:g} mV limit holds, together with the largest forward bias "
            "over the whole sweep. Where that stays below the limit, the bounds are the ends "
            "of the sweep, a little inside 300 mV because of the input current in the arms. "
            "It then opens the lower arm on INP for 2 ms with the bridge balanced and gives the "
            "largest forward bias while the arm is open, and the largest input current, which "
            "flows while the arm opens in 1 us and charges the input wells, the time from the "
            "arm closing to OUT staying within 6 mV of its level before, and OUT - REF at the "
            f"end. The table gives these figures at each corner, from run {self.sim_label}, "
            f"in which {self.runs.source(runs)}.")
        self.add(*table(["Corner", "Lower bound, mV", "Upper bound, mV",
                         "Largest forward bias, mV", "Open arm forward bias, mV",
                         "Open arm input current, uA", "Recovery, us", "Final OUT - REF, mV"],
                        table_rows), "")
        current = max(runs, key=lambda run: run.figure("open_iin_ua"))
        recovery = max(runs, key=lambda run: run.figure("open_recovery_us"))
        self.paragraph(
            "While an arm is open the output is not valid. The input current peaks at "
            f"{number(current.figure('open_iin_ua'))} uA at worst ({current.corner}) while the "
            "arm opens and the input wells charge. It does not flow while the arm stays open. "
            f"OUT is back within 6 mV at most {number(recovery.figure('open_recovery_us'))} us "
            f"after the arm closes ({recovery.corner}).")

    # 6 least gain
    def least_gain(self):
        self.heading("6 Least closed-loop gain and largest load")
        runs = Runs(self.args.dda_sims, self.config).bench("dda_gain")
        gains = [10, 5, 3, 2, 1]
        rows = [[run.corner] + [number(run.figure(f"pm_gain_{gain}")) for gain in gains]
                + [number(run.figure("least_gain"))] for run in runs]
        least = max(run.figure("least_gain") for run in runs)
        self.paragraph(
            "The gain DDA is compensated for its own closed-loop gain of 10. The dda_gain bench "
            "of signoff/dda.toml closes it with an ideal divider at gains of 10, 5, 3, 2 and 1, "
            "with the filter's input network on its output, and gives the phase margin of each "
            "loop and the least gain, going down from 10, that keeps 55 deg. The figures are from "
            f"run {self.sim_label}, in which the gain DDA is simulated from its extracted layout "
            "as Magic writes it.")
        self.add(*table(["Corner"] + [f"Gain {gain}, deg" for gain in gains] + ["Least gain, V/V"],
                        rows), "")
        self.paragraph(f"The gain DDA must not be used below a closed-loop gain of "
                       f"{number(least, 3)} V/V.")
        self.paragraph(
            "The load on OUT is the filter DDA's. In the design review's run L5, on the "
            "schematic and not rerun for this datasheet, the filter DDA kept 59.5 deg of phase "
            "margin with 20 pF on OUT at fast_hot_low and 49.0 deg with 50 pF, so OUT must drive "
            "at most 20 pF.")

    # 7 response
    def response(self):
        runs = self.runs.bench("response")
        path = self.folder / "datasheet_response.png"
        figure, axes = new_plot()
        for run in runs:
            plot = run.raw("response.raw")
            axes.semilogx(plot.scale, plot.vector("gain_db"), label=run.corner, linewidth=1.2)
        axes.set_xlabel("Frequency, Hz")
        axes.set_ylabel("Gain, dB")
        axes.set_ylim(-40, 25)
        axes.legend(title="Corner")
        axes.set_title(f"Channel response, run {self.sim_label}")
        save_plot(figure, path)

        names = ["f3db_khz", "peaking_db", "atten_2f3_db"]
        rows = figure_rows(runs, names)
        source = self.runs.source(runs, short=True)
        self.heading("7 Response over corners")
        self.paragraph(
            "The figure gives the gain from INP - INN to OUT - REF at each corner. The corner "
            "frequency follows the spread of the rhigh resistors and the MIM capacitors, which "
            "are not trimmed, while the Butterworth shape holds.")
        self.figure(path.name, f"Gain against frequency at {listed(self.config.corner_names)}, "
                               f"run {self.sim_label}, {source}.")
        self.paragraph(f"The table gives the figures of the same runs ({self.sim_label}).")
        self.add(*table(["Corner", "-3 dB frequency, kHz", "Peaking, dB",
                         "Attenuation at twice the -3 dB frequency, dB"], rows), "")

    def record_present(self, record, path, section, subject):
        if record.is_file():
            return True
        drop(path)
        warn(f"{record} is missing, so section {section} has no figure")
        self.paragraph(f"{subject} on the behavioural model, and the record ({record}) was not "
                       "built, so this figure is not available.")
        return False

    # 8 linearity
    def linearity(self):
        path = self.folder / "datasheet_thd.png"
        record = Path(self.args.records) / "thd_amplitude.csv"
        self.heading("8 THD against amplitude")
        if not self.record_present(record, path, "8", "THD against amplitude is a long record"):
            return

        rows, comments = read_record(record, THD_COLUMNS)
        series = curves(rows, "amplitude_vpp")
        figure, axes = new_plot()
        for corner, points in series:
            axes.plot([row["amplitude_vpp"] for row in points],
                      [row["thd_dbc"] for row in points], marker="o", markersize=3,
                      linewidth=1.2, label=corner)
        axes.set_xlabel("Output amplitude, Vpp")
        axes.set_ylabel("THD, dBc")
        axes.legend(title="Corner")
        run = record_run(comments)
        axes.set_title(f"THD against amplitude, model{', run ' + run if run else ''}")
        save_plot(figure, path)

        self.paragraph(
            "The figure gives THD against the output amplitude from a long record on the "
            f"behavioural model, not on transistors, read from {record}. "
            + (f"It names run {run}." if run else "The record names no run."))
        self.figure(path.name, f"THD against output amplitude at "
                               f"{listed(corners_in(rows))}, behavioural model"
                               f"{', run ' + run if run else ', run not named in the record'}.")

        # first amplitude at which THD reaches -40 dBc, between the points around it
        levels = []
        for corner, points in series:
            level = "not reached"
            for below, above in zip(points, points[1:]):
                if below["thd_dbc"] < -40 <= above["thd_dbc"]:
                    share = (-40 - below["thd_dbc"]) / (above["thd_dbc"] - below["thd_dbc"])
                    level = number(below["amplitude_vpp"]
                                   + share * (above["amplitude_vpp"] - below["amplitude_vpp"]), 3)
                    break
            levels.append([corner, level])
        self.paragraph(
            "The table gives the output amplitude at which the model's THD reaches -40 dBc, "
            "where the channel clips. Below clipping the model reads less THD than the "
            "transistors, because it carries no second harmonic that grows with frequency, so "
            "the curve is optimistic there. The transistors' THD at 0.6 Vpp is in section 2, "
            "and the gap at each corner is in the record's own report (doc/records/records.md).")
        self.add(*table(["Corner", "THD of -40 dBc at, Vpp"], levels), "")

    # 9 noise
    def noise(self):
        runs = self.runs.bench("noise")
        path = self.folder / "datasheet_noise.png"
        figure, axes = new_plot()
        for run in runs:
            plot = run.raw("noise.raw")
            axes.loglog(plot.scale, plot.vector("onoise_spectrum") * 1e9, label=run.corner,
                        linewidth=1.2)
        axes.set_xlabel("Frequency, Hz")
        axes.set_ylabel("Output noise density, nV/rtHz")
        axes.legend(title="Corner")
        axes.set_title(f"Output noise density from .noise, run {self.sim_label}")
        save_plot(figure, path)

        names = ["vout_noise_uv", "dr_db", "vn_in_1k_nv"]
        rows = figure_rows(runs, names)
        source = self.runs.source(runs, short=True)
        self.heading("9 Noise")
        self.subheading("9.1 Noise density")
        self.paragraph(
            "The output noise density of OUT - REF is an estimate from ngspice's .noise "
            "analysis, flicker noise included, with the bench bridge's arms at the inputs.")
        self.figure(path.name, f"Output noise density at {listed(self.config.corner_names)}, "
                               f"run {self.sim_label}, {source}.")
        self.paragraph(
            f"The table gives the integrated output noise from 1 Hz to 10 kHz, the dynamic "
            f"range it leaves below the {FULL_SCALE_VPP:g} Vpp full scale, and the input-referred "
            f"density at 1 kHz, from the same runs ({self.sim_label}).")
        self.add(*table(["Corner", "Output noise, uV rms", "Dynamic range, dB",
                         "Input noise at 1 kHz, nV/rtHz"], rows), "")

        spectrum_path = self.folder / "datasheet_spectrum.png"
        record = Path(self.args.records) / "spectrum.csv"
        self.subheading("9.2 Long spectrum")
        if not self.record_present(record, spectrum_path, "9.2",
                                   "The long output spectrum is a record"):
            return

        rows, comments = read_record(record, SPECTRUM_COLUMNS)
        run = record_run(comments)
        figure, axes = new_plot()
        for corner, points in curves(rows, "frequency_hz"):
            axes.loglog([row["frequency_hz"] for row in points],
                        [row["density_v_rthz"] * 1e9 for row in points],
                        linewidth=1.0, label=corner)
        axes.set_xlabel("Frequency, Hz")
        axes.set_ylabel("Output density, nV/rtHz")
        axes.legend(title="Corner")
        axes.set_title(f"Long spectrum, model{', run ' + run if run else ''}")
        save_plot(figure, spectrum_path)
        self.paragraph(
            "The figure gives the output spectrum from a long record on the behavioural "
            f"model, not on transistors, read from {record}. "
            + (f"It names run {run}." if run else "The record names no run."))
        self.figure(spectrum_path.name,
                    f"Output spectrum at {listed(corners_in(rows))}, behavioural model"
                    f"{', run ' + run if run else ', run not named in the record'}.")

    # 10 layout
    def layout(self):
        self.heading("10 Layout and area")
        picture = self.folder / "dda_layout.png"
        if picture.is_file():
            self.paragraph(
                "The gain DDA is the one drawn block, with common-centroid input wells and "
                "dummies. The picture is drawn from build/gds/dda.gds by scripts/layout_png.py.")
            self.figure(picture.name, "Layout of the gain DDA (dda), from its GDS.")
        else:
            warn(f"{picture} is missing")
            self.paragraph(f"The layout picture ({picture}) is not available, because "
                           "scripts/layout_png.py has not drawn it.")

        report = Path(self.args.layout_report)
        if not report.is_file():
            self.paragraph(f"The area of the gain DDA is not available, because the report of "
                           f"the dda sign-off run ({report}) is missing.")
            return
        try:
            content = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: not JSON ({error})") from None
        area = content.get("figures", {}).get("dda.area_um2")
        if area is None:
            self.paragraph(f"The area of the gain DDA is not available, because the report "
                           f"{report} gives no dda.area_um2.")
            return
        named = f"run {self.args.layout_run}" if self.args.layout_run else "a run not named here"
        self.paragraph(
            f"The drawn gain DDA covers {area:,.0f} um2, the dda.area_um2 figure of the dda "
            f"sign-off configuration ({named}, verdict {content.get('verdict', 'not given')}).")
        gds = ROOT / "build/gds/dda.gds"
        recorded = content.get("inputs", {}).get("build/gds/dda.gds")
        if gds.is_file() and recorded:
            digest = hashlib.sha256(gds.read_bytes()).hexdigest()
            if digest != recorded:
                warn(f"{report} is of another build/gds/dda.gds")
                self.paragraph("Note that this report was made from another GDS than the one "
                               "now in build/gds, so the area may be out of date.")


def figure_rows(runs, names):
    """One table row per run: its corner, then the named figures."""
    return [[run.corner] + [number(run.figure(name)) for name in names] for run in runs]


def curves(rows, key):
    """Each corner of a record, in the record's order, with its points sorted by key."""
    return [(corner, sorted((row for row in rows if row["corner"] == corner),
                            key=lambda row: row[key]))
            for corner in corners_in(rows)]


def corners_in(rows):
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    return corners


def record_run(comments):
    for comment in comments:
        found = re.match(r"run[:\s]+(\S+)", comment, re.IGNORECASE)
        if found:
            return found.group(1)
    return None


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--run", required=True, help="label of the sign-off run, e.g. S3")
    parser.add_argument("--values", default="build/signoff/eladda/spec/values.csv")
    parser.add_argument("--sims", default="build/datasheet/sim",
                        help="folder of the single-bench runs")
    parser.add_argument("--dda-sims", default="build/datasheet/dda_sim",
                        help="folder of the gain DDA's dda_gain runs")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--layout-report", default="build/signoff/dda/report.json")
    parser.add_argument("--layout-run", help="label of the dda sign-off run")
    parser.add_argument("--config", default="signoff/eladda.toml")
    parser.add_argument("-o", "--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        Datasheet(args).write()
    except (DatasheetError, RawFileError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
