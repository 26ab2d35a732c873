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


def _finish_twin(fig, ax, ax2, what, label, run, path):
    """One legend for both axes of a twin-axis figure, its title, and the PNG."""
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=8, loc="upper left")
    ax.set_title(_title(what, label, run), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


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
    _finish_twin(fig, ax, ax2, "pa_sweep at 4.8 GHz", label, run, path)


def model_png(fit_rows, curve, path, label, run):
    """AM-AM (Pout against Pin) and AM-PM (phase against Pin) of the transistors' steps (rows of
    the model bench's model_fit.csv) and of the fitted model (curve: rows of Pin, Pout, phase)."""
    r = np.asarray(fit_rows)
    c = np.asarray(curve)
    pin = r[:, 1]
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.plot(pin, r[:, 2], "o", ms=4, label="Pout, transistors / dBm")
    ax.plot(c[:, 0], c[:, 1], "-", label="Pout, model / dBm")
    ax.set_xlabel("Pin (available) / dBm")
    ax.set_ylabel("Pout / dBm")
    ax.grid(True, lw=0.3)
    ax2 = ax.twinx()
    ax2.plot(pin, r[:, 3], "s", color="tab:red", ms=4, label="phase, transistors / deg")
    ax2.plot(c[:, 0], c[:, 2], "--", color="tab:red", label="phase, model / deg")
    ax2.set_ylabel("phase against the lowest step / deg")
    _finish_twin(fig, ax, ax2, "AM-AM and AM-PM at 4.8 GHz", label, run, path)


def acpr_png(f_hz, psd_db, acpr_dbc, chan_hz, offset_hz, path, label, run):
    """The output spectrum of the QPSK signal through the model, channels marked."""
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    f = np.asarray(f_hz) / 1e6
    p = np.asarray(psd_db)
    ax.plot(f, p - np.max(p), lw=0.8)
    for c in (-offset_hz, 0.0, offset_hz):
        for e in (c - chan_hz / 2, c + chan_hz / 2):
            ax.axvline(e / 1e6, color="0.6", lw=0.6, ls=":")
    ax.set_xlim(-2.5 * offset_hz / 1e6, 2.5 * offset_hz / 1e6)
    ax.set_ylim(-90, 5)
    ax.set_xlabel("offset from the carrier / MHz")
    ax.set_ylabel("PSD against its peak / dB")
    ax.grid(True, lw=0.3)
    ax.set_title(_title(f"QPSK output spectrum, ACPR {acpr_dbc:.1f} dBc", label, run), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def backoff_png(rows, op1db_dbm, path, label, run):
    """ACPR against the mean output power's back-off from the model's OP1dB."""
    r = np.asarray(rows)
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.plot(r[:, 0], r[:, 2], "o-", ms=3, label="ACPR / dBc")
    ax.axhline(-30.0, color="r", lw=0.8, ls=":", label="-30 dBc (stretch limit)")
    ax.axvline(3.0, color="0.6", lw=0.8, ls=":")
    ax.set_xlabel(f"back-off of the mean output from OP1dB ({op1db_dbm:.2f} dBm) / dB")
    ax.set_ylabel("ACPR (worse adjacent channel) / dBc")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title(_title("QPSK ACPR against back-off", label, run), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def read_sweep_csv(path):
    """The steps in use (used = 1) of a sweep CSV (piaro.sweep --csv): Pout, gain, PAE."""
    rows = []
    with open(path, encoding="utf-8") as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    head = lines[0].strip().split(",")
    for ln in lines[1:]:
        f = dict(zip(head, ln.strip().split(",")))
        if f.get("used") == "1":
            rows.append((float(f["pout_dbm"]), float(f["gain_db"]), float(f["pae_pct"]),
                         1.0 if f.get("pass") == "fine" else 0.0))
    if not rows:
        raise ValueError(f"{path}: no step in use")
    return np.array(sorted(rows))


def corners_png(csvs, path, label, run):
    """Gain (left) and PAE (right) against output power, one curve a corner (corner -> CSV): the
    fine steps around compression joined, the small-signal step dotted to them."""
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=DPI)
    for corner, csv in csvs.items():
        r = read_sweep_csv(csv)
        fine, small = r[r[:, 3] > 0], r[r[:, 3] == 0]
        for a, col in ((ax, 1), (ax2, 2)):
            line, = a.plot(fine[:, 0], fine[:, col], "o-", ms=2.5, label=corner)
            # the small-signal step, with nothing simulated between it and the fine steps
            a.plot(small[:, 0], small[:, col], "o", ms=3, color=line.get_color())
            if len(small) and len(fine):
                a.plot([small[-1, 0], fine[0, 0]], [small[-1, col], fine[0, col]], ":",
                       lw=0.8, color=line.get_color())
    ax.set_xlabel("Pout / dBm")
    ax.set_ylabel("gain / dB")
    ax2.set_xlabel("Pout / dBm")
    ax2.set_ylabel("PAE / %")
    ax2.axhline(18.0, color="r", lw=0.8, ls=":")
    for a in (ax, ax2):
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    fig.suptitle(_title("Gain and PAE against output power at the corners", label, run),
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    """python3 -m piaro.plots corners OUT.png CORNER=CSV ... --run NAME: the corners' figure."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("what", choices=["corners"])
    ap.add_argument("png")
    ap.add_argument("csvs", nargs="+", metavar="CORNER=CSV")
    ap.add_argument("--label", default="extracted")
    ap.add_argument("--run", default="")
    args = ap.parse_args(argv)
    csvs = dict(a.split("=", 1) for a in args.csvs)
    corners_png(csvs, args.png, args.label, args.run)


if __name__ == "__main__":
    main()
