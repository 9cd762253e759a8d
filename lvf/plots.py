"""PNG plots for the datasheet, drawn with matplotlib's Agg canvas (no display, no pyplot state).

* :func:`decisions_waveform`: clk, inp - inn, outp and outn of a decisions bench's raw file.
* :func:`offset_histogram`: the offsets of a Monte Carlo run with their Gaussian fit; the fit's mean
  and sigma (sample sigma, ddof=1) are in the title and in the PNG's "Title" text field.
* :func:`layout`: the layout view of lvf.layout.render.

Each returns the path of the PNG it wrote; bad input is an LvfError.
"""
import math
from pathlib import Path

import numpy as np

from .errors import LvfError

DPI = 100
WAVE_VECTORS = ("time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)")


def _figure(width_in, height_in):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    fig = Figure(figsize=(width_in, height_in), dpi=DPI)
    FigureCanvasAgg(fig)
    return fig


def _save(fig, png, title):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, format="png", dpi=DPI, metadata={"Title": title, "Software": "lvf"})
    if not png.is_file() or png.stat().st_size == 0:
        raise LvfError(f"plot: no image written to {png}")
    return str(png)


def decisions_waveform(raw_file, png, title) -> str:
    """clk, inp - inn (mV), outp and outn against time (ns) from a decisions bench's raw file."""
    from .sim import read_raw

    w = read_raw(raw_file)
    missing = [v for v in WAVE_VECTORS if v not in w]
    if missing:
        raise LvfError(f"plot: {raw_file} lacks {', '.join(missing)}")
    t = w["time"] * 1e9
    fig = _figure(10, 7)
    ax = fig.subplots(3, 1, sharex=True)
    ax[0].plot(t, w["v(clk)"], color="black", lw=0.8)
    ax[0].set_ylabel("clk (V)")
    ax[1].plot(t, (w["v(inp)"] - w["v(inn)"]) * 1e3, color="tab:green", lw=0.8)
    ax[1].axhline(0, color="grey", lw=0.5)
    ax[1].set_ylabel("inp - inn (mV)")
    ax[2].plot(t, w["v(outp)"], color="tab:blue", lw=0.8, label="outp")
    ax[2].plot(t, w["v(outn)"], color="tab:red", lw=0.8, label="outn")
    ax[2].set_ylabel("outputs (V)")
    ax[2].set_xlabel("time (ns)")
    ax[2].legend(loc="upper right", fontsize=8)
    for a in ax:
        a.grid(True, lw=0.3)
    ax[0].set_title(title)
    fig.tight_layout()
    return _save(fig, png, title)


def gaussian_fit(offsets_mV):
    """(mean, sample sigma with ddof=1, n) of the finite offsets; LvfError for fewer than two."""
    x = np.asarray(offsets_mV, dtype=float).ravel()
    x = x[np.isfinite(x)]
    if len(x) < 2:
        raise LvfError(f"plot: a Gaussian fit needs at least 2 finite offsets, got {len(x)}")
    return float(np.mean(x)), float(np.std(x, ddof=1)), len(x)


def offset_histogram(offsets_mV, png, title) -> str:
    """Histogram of the offsets (mV) with the Gaussian of their mean and sample sigma drawn over it,
    scaled to the counts. The title ends with 'mean M mV, sigma S mV, N draws' (4 digits)."""
    x = np.asarray(offsets_mV, dtype=float).ravel()
    mean, sigma, n = gaussian_fit(x)
    x = x[np.isfinite(x)]
    full = f"{title}\nmean {mean:+.4g} mV, sigma {sigma:.4g} mV, {n} draws"
    fig = _figure(8, 5)
    ax = fig.subplots()
    bins = max(5, min(40, int(math.ceil(math.sqrt(n))) + 2))
    counts, edges, _ = ax.hist(x, bins=bins, color="tab:blue", alpha=0.6, label="draws")
    width = edges[1] - edges[0]
    lo, hi = min(edges[0], mean - 4 * sigma), max(edges[-1], mean + 4 * sigma)
    u = np.linspace(lo, hi, 400)
    if sigma > 0:
        pdf = np.exp(-0.5 * ((u - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
        ax.plot(u, n * width * pdf, color="tab:red", lw=1.5, label="Gaussian fit")
    ax.axvline(mean, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("offset (mV)")
    ax.set_ylabel("draws per bin")
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.set_title(full, fontsize=10)
    fig.tight_layout()
    return _save(fig, png, full)


def layout(gds, cell, png, width=800) -> str:
    """The layout view of `cell` (lvf.layout.render.png, KLayout's LayoutView)."""
    from .layout import render

    return render.png(gds, cell, png, width=width)
