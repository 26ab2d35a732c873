"""Small PNG figures (about 600 x 400 pixels) for the datasheet. Each title says
what the figure is of (schematic, extracted or model) and names its run."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE_IN = (6.0, 4.0)
DPI = 100


def _title(what, label, run):
    return f"{what} ({label}; run {run})"


def sp_png(freq, s, mu_f, path, label, run):
    """|S21|, |S11|, |S22| in dB (left axis) and Mu (right axis) against GHz."""
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    f = np.asarray(freq) / 1e9
    with np.errstate(divide="ignore"):
        for (i, j), name in (((1, 0), "|S21|"), ((0, 0), "|S11|"), ((1, 1), "|S22|")):
            ax.plot(f, 20 * np.log10(np.abs(s[:, i, j])), label=name)
    ax.set_xlabel("frequency / GHz")
    ax.set_ylabel("dB")
    ax.axvline(4.8, color="0.6", lw=0.8, ls=":")
    ax.grid(True, lw=0.3)
    ax2 = ax.twinx()
    ax2.plot(f, mu_f, color="k", ls="--", label="Mu")
    ax2.axhline(1.0, color="r", lw=0.8, ls=":")
    ax2.set_ylabel("Mu")
    finite = np.asarray(mu_f)[np.isfinite(mu_f)]
    if finite.size:
        ax2.set_ylim(0, max(2.0, min(float(np.max(finite)) * 1.05, 10.0)))
    lines = ax.get_lines()[:3] + ax2.get_lines()[:1]
    ax.legend(lines, [ln.get_label() for ln in lines], fontsize=8, loc="lower right")
    ax.set_title(_title("pa_sp S-parameters and Mu", label, run), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def sweep_png(steps, comp, path, label, run):
    """Pout and gain (left axis) and PAE (right axis) against Pin, OP1dB marked."""
    pin = np.array([s.pin_dbm for s in steps])
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.plot(pin, [s.pout_dbm for s in steps], "o-", ms=3, label="Pout / dBm")
    ax.plot(pin, [s.gain_db for s in steps], "s-", ms=3, label="gain / dB")
    ax.plot([comp.pin_dbm], [comp.pout_dbm], "kx", ms=8,
            label=f"OP1dB {comp.pout_dbm:.2f} dBm")
    ax.set_xlabel("Pin (available) / dBm")
    ax.set_ylabel("dBm, dB")
    ax.grid(True, lw=0.3)
    ax2 = ax.twinx()
    ax2.plot(pin, [s.pae_pct for s in steps], "^-", color="tab:green", ms=3, label="PAE / %")
    ax2.set_ylabel("PAE / %")
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=8, loc="upper left")
    ax.set_title(_title("pa_sweep at 4.8 GHz", label, run), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
