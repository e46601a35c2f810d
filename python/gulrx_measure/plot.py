"""Eye diagram plot."""

import numpy as np

from .checks import as_trace, positive

POINTS_PER_TRACE = 257


def plot_eye(time, volts, bit_s, delay_s, window_start_s, window_stop_s, path, title, first_bit_s=0.0):
    """Write a PNG eye diagram of two unit intervals per trace.

    The sampling instants first_bit_s + k * bit_s + delay_s are placed at
    0.5 UI and 1.5 UI, with the 0 V threshold drawn across.
    """
    # Import matplotlib here so that the measurements load without it
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    time, volts = as_trace(time, volts, "time", "volts")
    bit_s = positive(bit_s, "bit_s")
    if window_start_s < time[0] or window_stop_s > time[-1]:
        raise ValueError("the plot window lies outside the record")

    # Cut the window into traces aligned to the sampling instants
    origin = first_bit_s + delay_s - 0.5 * bit_s
    first = int(np.ceil((window_start_s - origin) / (2 * bit_s) - 1e-9))
    last = int(np.floor((window_stop_s - origin) / (2 * bit_s) + 1e-9)) - 1
    if last < first:
        raise ValueError("the plot window is shorter than one trace of two unit intervals")
    phase = np.linspace(0.0, 2.0, POINTS_PER_TRACE)
    starts = origin + np.arange(first, last + 1) * 2 * bit_s
    traces = np.interp(starts[:, None] + phase[None, :] * bit_s, time, volts)

    # Draw and save
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(phase, traces.T * 1e3, color="tab:blue", linewidth=0.6, alpha=0.25)
    axes.axhline(0.0, color="black", linewidth=0.8, linestyle="--")
    for instant in (0.5, 1.5):
        axes.axvline(instant, color="tab:red", linewidth=0.8, linestyle=":")
    axes.set_xlim(0.0, 2.0)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("output (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, format="png")
