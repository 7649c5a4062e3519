# ==============================================================================
# plot_datasheet.py  -  plots of the datasheet from a sign-off run
# ==============================================================================

# Generated plots: doc/*.png, from the run folder of `signoff run
# signoff/tsense.toml` (build/signoff/tsense), the model's mismatch sweep
# (make model-mismatch) and build/gds/ts_sense.gds (make layout). Run with
# `make plots`.

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 110


# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------

def trim_folder(run, corner, sample=None):
    name = f"{corner}_temp_35" + (f"_sample_{sample}" if sample else "")
    folder = run / "spec" / "trim" / name
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing; run signoff run signoff/tsense.toml first")
    return folder


def printed(path):
    """The 'name = value' lines of a bench's post log."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def error_curve(run, corner):
    folder = trim_folder(run, corner)
    best = int(printed(folder / "post.log")["best_code"])
    blocks = measure.read_blocks(folder / "trim_temps.txt", ["temp-sweep", "v(out)", "code"], 15)
    table = blocks[best]
    errors = [measure.reading_c(out) - temp for temp, out in zip(table["temp-sweep"], table["v(out)"])]
    return table["temp-sweep"], errors, best


def code_curve(run, corner):
    table = measure.read_table(trim_folder(run, corner) / "trim_codes.txt", ["v-sweep", "v(out)"], measure.CODES)
    return table["v-sweep"], table["v(out)"]


def sample_errors(run):
    errors = []
    sample = 1
    while (run / "spec" / "trim" / f"tt_temp_35_sample_{sample}").is_dir():
        errors.append(printed(trim_folder(run, "tt", sample) / "post.log")["error_cmp_c"])
        sample += 1
    if not errors:
        raise FileNotFoundError(f"no mismatch samples under {run}")
    return errors


def model_errors(path):
    """|error_cmp_c| of every sample in the table of make model-mismatch."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == ["sample"]]
    if len(starts) != 1:
        raise ValueError(f"{path}: no single sample table")
    header = [word for word in lines[starts[0]].split() if not word.startswith("(")]
    column = header.index("error_cmp_c")
    values = [abs(float(line.split()[column])) for line in lines[starts[0] + 1:] if line.strip()]
    if not values:
        raise ValueError(f"{path}: no samples")
    return values


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def plot_error(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temps, errors, best = error_curve(run, corner)
        axes.plot(temps, errors, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, code {best}")
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Error after trim at 35 °C (°C)")
    axes.set_ylim(-2.5, 2.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "error_vs_temperature.png")


def plot_rejection(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "spec" / "rejection" / corner / "rejection.txt"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run signoff run signoff/tsense.toml first")
        table = measure.read_table(path, ["frequency", "out_gain", "ptat_gain", "n1_gain", "vbp_gain", "vsg_gain"])
        gains_db = [20 * math.log10(gain) for gain in table["out_gain"]]
        axes.semilogx(table["frequency"], gains_db, color=COLOURS[corner], label=corner)
    axes.axhline(-20.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from vdd to out (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, "supply_rejection.png")


def plot_codes(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, outs = code_curve(run, corner)
        axes.plot(codes, [out * 1e3 for out in outs], color=COLOURS[corner], label=corner)
    axes.axhline(measure.VREF_35C * 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("V(out) at 35 °C (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "output_vs_code.png")


def plot_mismatch(run, model_file):
    figure, axes = plt.subplots(figsize=SIZE)
    bins = [0.1 * step for step in range(31)]
    if model_file:
        model = model_errors(model_file)
        axes.hist(model, bins=bins, density=True, color="tab:grey", alpha=0.6,
                  label=f"model, {len(model)} samples")
    samples = sample_errors(run)
    axes.hist(samples, bins=bins, density=True, histtype="step", color="tab:blue", linewidth=1.5,
              label=f"transistors, {len(samples)} samples")
    axes.axvline(3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Worst error over 0 to 70 °C after trim (°C)")
    axes.set_ylabel("Density (1/°C)")
    axes.legend(fontsize=8)
    save(figure, "error_mismatch.png")


def plot_layout(gds):
    import klayout.lay as lay

    layers = [
        (64, 18, 0x9090ff, 1),   # deep n-well
        (64, 20, 0x40a040, 5),   # n-well
        (65, 20, 0x30c030, 0),   # diffusion
        (65, 44, 0x208020, 0),   # tap
        (66, 20, 0xd03030, 0),   # poly
        (67, 20, 0x8040c0, 2),   # li
        (68, 20, 0x3070f0, 3),   # metal1
        (69, 20, 0xe0a000, 3),   # metal2
        (70, 20, 0x00b0b0, 3),   # metal3
        (71, 20, 0xb000b0, 3),   # metal4
        (89, 44, 0x606060, 9),   # MIM
    ]
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    for layer, datatype, colour, dither in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1600
    view.save_image(str(DOC / "ts_sense_layout.png"), width, max(200, round(width * box.height() / box.width()) + 40))
    print("wrote doc/ts_sense_layout.png")


# ------------------------------------------------------------------------------
# Figures read off the same run
# ------------------------------------------------------------------------------

def slope_mv_per_k(temps, outs):
    """Least-squares slope of out against temperature."""
    count = len(temps)
    mean_temp = sum(temps) / count
    mean_out = sum(outs) / count
    spread = sum((temp - mean_temp) ** 2 for temp in temps)
    return sum((temp - mean_temp) * (out - mean_out) for temp, out in zip(temps, outs)) / spread * 1e3


def print_figures(run):
    print(f"{'corner':8} {'best':>4} {'slope (mV/K)':>13} {'range low (C)':>14} {'range high (C)':>15}")
    for corner in CORNERS:
        folder = trim_folder(run, corner)
        best = int(printed(folder / "post.log")["best_code"])
        table = measure.read_blocks(folder / "trim_temps.txt", ["temp-sweep", "v(out)", "code"], 15)[best]
        _, outs = code_curve(run, corner)
        low = measure.reading_c(outs[0]) - measure.reading_c(outs[best])
        high = measure.reading_c(outs[-1]) - measure.reading_c(outs[best])
        slope = slope_mv_per_k(table["temp-sweep"], table["v(out)"])
        print(f"{corner:8} {best:4d} {slope:13.4f} {low:14.2f} {high:15.2f}")


def device_area_um2(netlist):
    """Gate, MIM and resistor body area of an xschem leaf netlist."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        if not line.upper().startswith("X") or "sky130_fd_pr__" not in line:
            continue
        values = {}
        for word in line.split():
            name, _, value = word.partition("=")
            values[name.lower()] = value
        if "w" not in values or "l" not in values:
            raise ValueError(f"{netlist}: no W or L in {line.split()[0]}")
        total += float(values["w"]) * float(values["l"]) * float(values.get("mult", 1))
    return total


def print_area(sense_run):
    """Drawn ts_sense, and the undrawn blocks at the drawn cell's own ratio
    of cell to device area, which holds its deep n-well pockets and so
    overstates plain arrays."""
    import json

    drawn = json.loads((sense_run / "report.json").read_text())["figures"]["ts_sense.area_um2"]
    inside = sum(device_area_um2(ROOT / "build/xschem" / f"{block}.spice") for block in ["ts_bias", "ts_core"])
    ratio = drawn / inside
    print(f"\n{'block':8} {'devices (um2)':>14} {'cell (um2)':>11}")
    print(f"{'ts_sense':8} {inside:14.0f} {drawn:11.0f}  drawn, ratio {ratio:.2f}")
    for block in ["ts_dac", "ts_buf", "ts_cmp"]:
        devices = device_area_um2(ROOT / "build/xschem" / f"{block}.spice")
        print(f"{block:8} {devices:14.0f} {devices * ratio:11.0f}  estimated")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/tsense")
    parser.add_argument("--model", type=Path, default=ROOT / "build/model/mismatch.txt")
    parser.add_argument("--sense-run", type=Path, default=ROOT / "build/signoff/ts_sense")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/ts_sense.gds")
    parser.add_argument("--layout-only", action="store_true", help="redraw only the layout picture")
    arguments = parser.parse_args()

    if arguments.layout_only:
        plot_layout(arguments.gds)
        return 0
    print_figures(arguments.run)
    print_area(arguments.sense_run)
    plot_error(arguments.run)
    plot_codes(arguments.run)
    plot_rejection(arguments.run)
    plot_mismatch(arguments.run, arguments.model)
    plot_layout(arguments.gds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
