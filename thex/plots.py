"""Expression panels, Smith charts and polar S-parameter plots as PNG files."""

import math
from pathlib import Path
from typing import NamedTuple

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PANEL_KEYS = ("label", "unit", "measured", "corrected", "value", "chosen", "widened")
DPI = 100
GRID_COLOUR = "0.8"
RESISTANCES = (0.2, 0.5, 1, 2, 5)
REACTANCES = (0.2, 0.5, 1, 2, 5)
MARKERS = 12


class Scale(NamedTuple):
    divide: bool
    factor: int

    def apply(self, values):
        return values / self.factor if self.divide else values * self.factor

    def label(self, name):
        if self.factor == 1:
            return name
        return f"{name}{'/' if self.divide else '*'}{self.factor}"


def scale_factor(values, target=0.8):
    """The integer that brings the largest magnitude nearest to target, dividing if it lies above."""
    peak = float(np.max(np.abs(np.asarray(values, dtype=complex)), initial=0.0))
    if not math.isfinite(peak) or peak == 0:
        raise ValueError(f"cannot scale a trace whose largest magnitude is {peak:g}")

    divide = peak >= target
    ratio = peak / target if divide else target / peak
    candidates = sorted({max(1, math.floor(ratio)), max(1, math.ceil(ratio))})
    if divide:
        factor = min(candidates, key=lambda k: abs(peak / k - target))
    else:
        factor = min(candidates, key=lambda k: abs(peak * k - target))
    return Scale(divide, factor)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    return path


def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError(f"frequency must be a non-empty 1-D array, not shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be finite and positive for a log axis")
    return frequency


# expression panels

def _series(panel, key, size):
    values = np.asarray(panel[key], dtype=float)
    if values.shape != (size,):
        raise ValueError(f"panel {panel['label']!r}: {key} has shape {values.shape}, "
                         f"expected ({size},) to match frequency")
    return values


def _shade(axes, edges, alpha, label):
    low, high = (float(edge) / 1e9 for edge in edges)
    if math.isfinite(low) and math.isfinite(high):
        axes.axvspan(low, high, color="tab:green", alpha=alpha, linewidth=0, label=label)


def _y_scale(axes, series, value):
    finite = np.concatenate([values[np.isfinite(values)] for values in series])
    if finite.size and finite.min() < 0 < finite.max():
        peak = np.abs(finite).max()
        threshold = 10.0 ** (math.floor(math.log10(peak)) - 3)
        # keep the value read out of the linear band, or a small P1 sits flat on zero
        if math.isfinite(value) and value != 0:
            threshold = min(threshold, 10.0 ** (math.floor(math.log10(abs(value))) - 1))
        axes.set_yscale("symlog", linthresh=threshold)


def _panel(axes, gigahertz, panel):
    size = gigahertz.size
    measured = _series(panel, "measured", size)
    series = [measured]

    # windows under the traces
    _shade(axes, panel["widened"], 0.12, "widened window")
    _shade(axes, panel["chosen"], 0.3, "chosen window")

    axes.plot(gigahertz, measured, color="tab:blue", linewidth=1.2, label="measured")
    if panel["corrected"] is not None:
        corrected = _series(panel, "corrected", size)
        series.append(corrected)
        axes.plot(gigahertz, corrected, color="tab:orange", linewidth=1.2, label="less defect")
    value = float(panel["value"])
    if math.isfinite(value):
        axes.axhline(value, color="black", linestyle="--", linewidth=1,
                     label=f"read {value:.4g} {panel['unit']}")

    axes.set_xscale("log")
    _y_scale(axes, series, value)
    axes.set_title(panel["label"], fontsize=10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(panel["unit"])
    axes.grid(True, which="both", color=GRID_COLOUR, linewidth=0.5)


def expressions(path, frequency, panels, title):
    frequency = _frequency(frequency)
    if not panels:
        raise ValueError("no panels to draw")
    for index, panel in enumerate(panels):
        missing = [key for key in PANEL_KEYS if key not in panel]
        if missing:
            raise ValueError(f"panel {index} has no {', '.join(missing)}")

    rows = math.ceil(len(panels) / 2)
    height = 3.4 * rows
    figure, grid = plt.subplots(rows, 2, figsize=(12, height), squeeze=False)
    try:
        cells = grid.ravel()
        for axes, panel in zip(cells, panels):
            _panel(axes, frequency / 1e9, panel)
        for axes in cells[len(panels):]:
            axes.set_visible(False)
        cells[0].legend(fontsize=8, loc="best")
        figure.suptitle(title)
        figure.subplots_adjust(left=0.08, right=0.98, bottom=0.7 / height, top=1 - 0.9 / height,
                               hspace=0.45, wspace=0.22)
        return _save(figure, path)
    finally:
        plt.close(figure)


# Smith chart and polar plot

def _two_ports(frequency, s_parameters, name):
    s_parameters = np.asarray(s_parameters, dtype=complex)
    if s_parameters.shape != (frequency.size, 2, 2):
        raise ValueError(f"{name} has shape {s_parameters.shape}, expected ({frequency.size}, 2, 2) "
                         f"for {frequency.size} frequencies")
    bad = np.flatnonzero(~np.all(np.isfinite(s_parameters), axis=(1, 2)))
    if bad.size:
        raise ValueError(f"{name} is not finite at {frequency[bad[0]]:g} Hz")
    return s_parameters


def _smith_grid(axes):
    style = dict(color=GRID_COLOUR, linewidth=0.6, zorder=0)
    angle = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(angle), np.sin(angle), **style)
    axes.plot([-1, 1], [0, 0], **style)
    for r in RESISTANCES:
        radius = 1 / (1 + r)
        axes.plot(r / (1 + r) + radius * np.cos(angle), radius * np.sin(angle), **style)

    # Arcs are traced through the mapping along r, so they end on the unit circle.
    resistance = np.concatenate([[0.0], np.geomspace(1e-3, 1e3, 400)])
    for x in REACTANCES:
        for sign in (1, -1):
            z = resistance + 1j * sign * x
            gamma = (z - 1) / (z + 1)
            axes.plot(gamma.real, gamma.imag, **style)

    axes.set_xlim(-1.05, 1.05)
    axes.set_ylim(-1.05, 1.05)
    axes.set_aspect("equal")
    axes.axis("off")


def _traces(axes, points, device, model, name, labels, colour, polar):
    def coordinates(values):
        return (np.angle(values), np.abs(values)) if polar else (values.real, values.imag)

    axes.plot(*coordinates(device), color=colour, linewidth=1.4, label=f"{name} {labels[0]}")
    axes.plot(*coordinates(model), color=colour, linestyle="none", marker="o", markersize=4,
              markerfacecolor="none", markevery=points, label=f"{name} {labels[1]}")
    axes.plot(*coordinates(device[:1]), color="black", marker="o", markersize=4, linestyle="none")


def smith(path, frequency, s_device, s_model, title, labels=("VBIC", "hybrid-pi")):
    frequency = _frequency(frequency)
    s_device = _two_ports(frequency, s_device, "s_device")
    s_model = _two_ports(frequency, s_model, "s_model")
    points = max(1, frequency.size // MARKERS)

    figure = plt.figure(figsize=(12, 7))
    try:
        # reflections
        chart = figure.add_subplot(1, 2, 1)
        _smith_grid(chart)
        for name, (i, j), colour in (("S11", (0, 0), "tab:blue"), ("S22", (1, 1), "tab:red")):
            _traces(chart, points, s_device[:, i, j], s_model[:, i, j], name, labels, colour, False)
        chart.set_title("S11, S22")
        chart.legend(fontsize=8, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.04))

        # transmissions, each scaled by its device trace
        polar = figure.add_subplot(1, 2, 2, projection="polar")
        reach = 1.0
        for name, (i, j), colour in (("S21", (1, 0), "tab:blue"), ("S12", (0, 1), "tab:red")):
            scale = scale_factor(s_device[:, i, j])
            device, model = scale.apply(s_device[:, i, j]), scale.apply(s_model[:, i, j])
            _traces(polar, points, device, model, scale.label(name), labels, colour, True)
            reach = max(reach, 1.05 * np.abs(model).max())
        # The model shares the device's factor and may land outside the unit circle, so the
        # radius grows to keep a runaway model trace in view.
        polar.set_rmax(reach)
        polar.set_title("S21, S12", pad=24)
        polar.legend(fontsize=8, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.08))

        figure.suptitle(f"{title}\n(dots at {frequency[0] / 1e9:.3g} GHz)")
        figure.subplots_adjust(left=0.04, right=0.96, bottom=0.16, top=0.84, wspace=0.25)
        return _save(figure, path)
    finally:
        plt.close(figure)
