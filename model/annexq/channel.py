"""Channel data from ngspice: wrdata files, S-parameters, loss and pulse responses."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from annexq import spice

LOSS_DECK = spice.ROOT / "benches" / "channels" / "loss.sp"
# every channel of the loss deck, shortest first, with its length in mm
LENGTHS = {"short": 12, "route15": 15, "route20": 20, "route30": 30, "route35": 35, "long": 40}


class ChannelDataError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, scale first. ngspice writes a
    complex vector as two columns under the same name, and those come back
    as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ChannelDataError(f"{path}: empty data file")

    names = [name.lower() for name in lines[0]]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ChannelDataError(f"{path}: no header line (set wr_vecnames before wrdata)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ChannelDataError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise ChannelDataError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: data contains nan or inf")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def two_port(freq, s11, s21, s12, s22, name=None):
    """A 50 ohm skrf.Network from arrays over freq in Hz."""
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=50, name=name)


def loss_db(network, freq):
    """Insertion loss -20 log10 |S21| in dB at freq, interpolated in frequency."""
    magnitude = np.abs(network.s[:, 1, 0])
    return float(-20 * np.log10(np.interp(freq, network.f, magnitude)))


def pulse_response(network, width, edge, start=0.0, step=0.5e-12):
    """Load voltage for a 1 V trapezoid from a matched source, from S21.

    The pulse is width wide at half height, with linear edges of edge
    seconds, and its rising edge begins at start. network must be on a
    uniform grid from df to fmax (as from `ac lin`); it is taken to DC here.
    Returns (time, voltage) over one period 1/df.
    """
    freq = network.f
    spacing = np.diff(freq)
    if len(freq) < 8 or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ChannelDataError("pulse_response needs a uniform frequency grid")
    if not math.isclose(freq[0], spacing[0], rel_tol=1e-6):
        raise ChannelDataError("pulse_response needs the grid to start at one step above DC")
    df = spacing[0]
    full = network.extrapolate_to_dc(kind="linear")
    freq = full.f
    transfer = full.s[:, 1, 0] / 2

    # trapezoid as a width-long box convolved with an edge-long unit box
    centre = start + edge / 2 + width / 2
    pulse = width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)

    # zero-fill above fmax for a fine time grid
    count = int(round(1 / (df * step)))
    count += count % 2
    voltage = np.fft.irfft(transfer * pulse, n=count) * count * df
    time = np.arange(count) / (count * df)
    return time, voltage


def peak(time, voltage):
    """(time, value) of the largest sample, refined by a parabola through its neighbours."""
    index = int(np.argmax(voltage))
    if 0 < index < len(voltage) - 1:
        left, middle, right = voltage[index - 1:index + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
            dt = (time[index + 1] - time[index - 1]) / 2
            return time[index] + shift * dt, middle - 0.25 * (left - right) * shift
    return time[index], voltage[index]


def plot_loss(data_path, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = read_wrdata(data_path)
    for name in ["frequency"] + [f"s21_{channel}_db" for channel in LENGTHS]:
        if name not in vectors:
            raise ChannelDataError(f"{data_path}: no column {name}")
    freq = vectors["frequency"] / 1e9

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for channel, length in LENGTHS.items():
        # the design channels solid, the routes between them dashed
        style = "-" if channel in ("short", "long") else "--"
        axes.semilogx(freq, vectors[f"s21_{channel}_db"], style, label=f"{channel}, {length} mm")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential |S21| (dB)")
    axes.set_title("Channel loss, ngspice models (benches/channels/loss.sp)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel loss deck and plot |S21|.")
    parser.add_argument("--plot", required=True, metavar="PNG")
    args = parser.parse_args(argv)
    outdir = spice.ROOT / "build" / "dev" / LOSS_DECK.stem / "tt"
    try:
        found, _ = spice.run_file(LOSS_DECK, "tt", outdir=outdir)
        plot_loss(outdir / "channel_loss.txt", args.plot)
    except (spice.SpiceError, ChannelDataError) as error:
        print(error, file=sys.stderr)
        return 1
    for key in [f"loss_{channel}_db" for channel in LENGTHS]:
        if key not in found:
            print(f"{LOSS_DECK} printed no {key}", file=sys.stderr)
            return 1
        print(f"{key} = {found[key]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
