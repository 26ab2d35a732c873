"""The model bench: fits the envelope model to the transistors at one corner and judges it.

Run by signoff as a command bench (signoff/piaro.toml, bench model) from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set. Steps: the stepped-amplitude transient of
the whole amplifier (benches/model_steps.sp) through the corner's header and leaf cells; gain,
AM-AM and AM-PM of each step; the fit (piaro.envelope); model/piaro_env.va compiled by OpenVAF and
swept in ngspice for its own OP1dB; QPSK through the compiled model for the ACPR (piaro.acpr).
Prints op1db_model_dbm, op1db_tr_dbm, op1db_err_db (|model - transistors|), acpr_dbc and the fit's
figures; writes model_fit.csv and acpr_spectrum.csv for make model's plots.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import PiaroError, cli_main, print_figures
from . import acpr
from . import envelope
from . import tones

R0 = 50.0
#: The kit's compiled device models, loaded by every ngspice run of the bench.
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
#: QPSK for the ACPR: symbols (2080: the figure repeats within about 0.5 dB over seeds, piaro.acpr),
#: and a fixed seed, so that every corner sees the same signal.
ACPR_SYMBOLS = acpr.N_SYMBOLS
ACPR_SEED = 1
#: The ACPR's mean output power, below the model's OP1dB (the specification's 3 dB back-off).
BACKOFF_DB = 3.0
#: The model's DC sweep for its own OP1dB: up to SWEEP_SPAN times the largest step's input, in
#: SWEEP_POINTS points (0.5 % of the largest input a point).
SWEEP_SPAN = 10.0
SWEEP_POINTS = 2000


def env(name):
    value = os.environ.get(name)
    if not value:
        raise PiaroError(f"${name} is not set (the model bench runs under signoff)")
    return value


def top_without_cells(root):
    """spice/piaro.spice with its cell includes left out (signoff supplies the cells) and its
    other includes made absolute."""
    path = os.path.join(root, "spice", "piaro.spice")
    out = []
    for line in open(path):
        m = re.match(r"^\.include\s+(\S+)", line)
        if m:
            inc = m.group(1)
            if inc.startswith("cells/"):
                continue
            line = f".include {os.path.join(root, 'spice', inc)}\n"
        out.append(line)
    return "".join(out)


def write_spiceinit(run, osdi_extra):
    kit = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for name in KIT_OSDI:
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise PiaroError(f"missing kit model {path}")
        lines.append(f"osdi '{path}'")
    lines += [f"osdi '{p}'" for p in osdi_extra]
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def ngspice(run, deck, log):
    """Runs ngspice in batch in the run folder; any error in its output fails the bench."""
    with open(os.path.join(run, log), "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    text = open(os.path.join(run, log), errors="replace").read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|Error:|aborted|timestep too small|doAnalyses", ln)]
    if r.returncode != 0 or bad:
        raise PiaroError(f"ngspice {deck} failed (exit {r.returncode}): "
                         + ("; ".join(bad[:3]) or f"see {log}"))


def read_plan(path):
    plan = {}
    for n, line in enumerate(open(path), 1):
        if line.startswith("*") or not line.strip():
            continue
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        try:
            plan[m.group(1)] = float(m.group(2))
        except (AttributeError, ValueError):
            raise PiaroError(f"{path}:{n}: unparsed line {line.strip()!r}") from None
    for key in ("f0_hz", "pss_dbm", "p0_dbm", "dp_db", "nst", "tss_s", "tstep_s", "cycles"):
        if key not in plan:
            raise PiaroError(f"{path}: no {key}")
    return plan


def read_columns(path, names):
    """An ngspice wrdata file with one scale and named columns (wr_vecnames)."""
    if not os.path.isfile(path):
        raise PiaroError(f"missing {path}")
    with open(path) as f:
        head = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise PiaroError(f"{path}: unparsed data ({err})") from None
    cols = {}
    for name in names:
        if name not in head:
            raise PiaroError(f"{path}: no column {name} (has {' '.join(head)})")
        cols[name] = data[:, head.index(name)]
    if not np.all(np.isfinite(data)):
        raise PiaroError(f"{path}: a value is not a finite number")
    return data[:, 0], cols


def step_responses(t, vout, vsrc, plan):
    """Input amplitude (incident wave, V peak) and complex output amplitude (phase against the
    input) of the small-signal part and of each step, from the last `cycles` cycles of each."""
    f0, cyc = plan["f0_hz"], int(plan["cycles"])
    # the output grid's step (ngspice's last point, at the run's end, may fall off that grid)
    dt = float(np.median(np.diff(t)))
    n = int(round(cyc / f0 / dt))
    ends = [plan["tss_s"]] + [plan["tss_s"] + (k + 1) * plan["tstep_s"]
                              for k in range(int(plan["nst"]))]
    a_in, b_out = [], []
    for tend in ends:
        i2 = int(round((tend - t[0]) / dt))
        i1 = i2 - n
        if i1 < 0 or i2 > len(t):
            raise PiaroError(f"steps.dat: the window ending at {tend:.4g} s is outside the run")
        tones.check_time_grid(t[i1:i2], f"steps.dat, the window ending at {tend:.4g} s")
        if abs(n * dt * f0 - cyc) > tones.LENGTH_TOL * cyc:
            raise PiaroError(f"steps.dat: a window of {n} samples is not {cyc} cycles")
        src = tones.harmonics(vsrc[i1:i2], cyc, 1)[1]
        out = tones.harmonics(vout[i1:i2], cyc, 1)[1]
        if abs(src) == 0:
            raise PiaroError("steps.dat: no input tone in a window")
        a_in.append(abs(src) / 2.0)
        b_out.append(out / (src / abs(src)))
    return np.array(a_in), np.array(b_out)


def model_sweep(run, card, a_max):
    """The compiled model's AM-AM and AM-PM over a DC sweep of I (Q = 0)."""
    deck = f"""piaro_env: the compiled envelope model's AM-AM and AM-PM (DC sweep of I, Q = 0)
VI ii 0 0
VQ qi 0 0
N1 ii qi io qo piaro_env_model
{card}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc VI {a_max / SWEEP_POINTS:.6g} {a_max:.6g} {a_max / SWEEP_POINTS:.6g}
wrdata model_sweep.dat v(io) v(qo)
.endc
.end
"""
    open(os.path.join(run, "model_sweep.sp"), "w").write(deck)
    ngspice(run, "model_sweep.sp", "model_sweep.log")
    vi, cols = read_columns(os.path.join(run, "model_sweep.dat"), ["v(io)", "v(qo)"])
    return vi, cols["v(io)"] + 1j * cols["v(qo)"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--root", default=None, help="project root (default cwd)")
    ap.add_argument("--plot", default=None, metavar="PREFIX",
                    help="draw PREFIX_amam.png and PREFIX_acpr.png from a finished run's folder "
                         "(--dir), with --run naming it; simulates nothing")
    ap.add_argument("--backoff", default=None, metavar="PREFIX",
                    help="ACPR against output back-off (0 to 10 dB) from a finished run's fitted "
                         "model: a table, backoff/backoff.csv in the run folder, PREFIX_backoff.png")
    ap.add_argument("--run", default="", help="the run's name for the plots' titles")
    args = ap.parse_args(argv)
    if args.plot:
        return plot(args.dir or env("SIGNOFF_DIR"), args.plot, args.run)
    if args.backoff:
        return backoff(args.dir or env("SIGNOFF_DIR"), args.backoff, args.run,
                       [float(x) for x in range(0, 11)])
    root = os.path.abspath(args.root or os.getcwd())
    run = os.path.abspath(args.dir or env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")

    # the model, compiled first: one start-up file serves the transistors' run and the model's
    osdi = envelope.compile_va(os.path.join(root, "model", "piaro_env.va"), run)
    write_spiceinit(run, [osdi])

    # the transistors' stepped transient
    open(os.path.join(run, "top.spice"), "w").write(top_without_cells(root))
    deck = open(os.path.join(root, "benches", "model_steps.sp")).read()
    inc = ".include ../spice/piaro.spice\n"
    if deck.count(inc) != 1:
        raise PiaroError("benches/model_steps.sp: no single include of ../spice/piaro.spice")
    deck = deck.replace(inc, f".include {header}\n.include {netlist}\n.include top.spice\n")
    deck = re.sub(r"^\.include \.\./spice/(\S+)$",
                  lambda m: f".include {os.path.join(root, 'spice', m.group(1))}", deck, flags=re.M)
    open(os.path.join(run, "run_steps.sp"), "w").write(deck)
    ngspice(run, "run_steps.sp", "run_steps.log")
    plan = read_plan(os.path.join(run, "steps_plan.txt"))
    t, cols = read_columns(os.path.join(run, "steps.dat"), ["v(out)", "v(src)"])
    a_in, b_out = step_responses(t, cols["v(out)"], cols["v(src)"], plan)

    # fit, and the transistors' own compression point
    params, resid = envelope.fit(a_in, b_out)
    p1_tr = envelope.p1db_from_data(a_in, b_out, R0)
    card = envelope.model_card(params)
    open(os.path.join(run, "model_card.spice"), "w").write(card + "\n")

    # the compiled model, swept in ngspice: its own compression point
    vi, vo = model_sweep(run, card, SWEEP_SPAN * float(np.max(a_in)))
    p1_model = envelope.p1db_from_data(vi, vo, R0)

    # QPSK through the compiled model at 3 dB under its OP1dB
    aclr, pout_mean = run_acpr(run, card, (vi, vo), p1_model)

    # records for the plots
    pin = envelope.power_dbm(a_in, R0)
    # phases against the lowest step's (the transistors' insertion phase is not the model's)
    bm = envelope.model_out(a_in.astype(complex), params)
    ph_tr = np.unwrap(np.angle(b_out))
    ph_m = np.unwrap(np.angle(bm))
    rows = np.column_stack([a_in, pin, envelope.power_dbm(b_out, R0),
                            np.degrees(ph_tr - ph_tr[0]),
                            envelope.power_dbm(bm, R0), np.degrees(ph_m - ph_m[0])])
    np.savetxt(os.path.join(run, "model_fit.csv"), rows, delimiter=",", fmt="%.6g",
               header="a_in_v,pin_dbm,pout_tr_dbm,phase_tr_deg,pout_model_dbm,phase_model_deg",
               comments="")

    g_lin = 20 * math.log10(abs(b_out[0]) / a_in[0])
    figures = [("op1db_model_dbm", p1_model), ("op1db_tr_dbm", p1_tr),
               ("op1db_err_db", abs(p1_model - p1_tr)), ("gain_lin_db", g_lin),
               ("amam_rms_db", resid["amam_rms_db"]), ("ampm_rms_deg", resid["ampm_rms_deg"]),
               ("acpr_dbc", aclr), ("pout_acpr_dbm", pout_mean)]
    figures += [(f"fit_{k}", float(v)) for k, v in params.items()]
    with open(os.path.join(run, "model_figures.txt"), "w") as f:
        print_figures(figures, out=f)
    print_figures(figures)


def input_scale(x, vi, vo, pout_dbm):
    """The input's scale s (a = s x, V peak) that puts the compiled model's mean output power at
    pout_dbm, by bisection (power rises with s) on the model's swept AM-AM (vi, |vo|) from
    ngspice, so that the level follows the compiled model, not the fit's closed form."""
    mag = np.abs(vo)
    peak = float(np.max(np.abs(x)))

    def pout(s):
        if s * peak > vi[-1] * (1 + 1e-9):
            raise PiaroError(f"the QPSK's peak ({s * peak:.4g} V) lies beyond the model's sweep "
                             f"({vi[-1]:.4g} V) at {pout_dbm:.2f} dBm of mean output")
        b = np.interp(s * np.abs(x), vi, mag)
        return float(envelope.power_dbm(math.sqrt(np.mean(b**2)), R0))
    lo, hi = 1e-6 / peak, vi[-1] / peak
    if pout(hi) < pout_dbm:
        raise PiaroError(f"the model's sweep does not reach {pout_dbm:.2f} dBm of mean output")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if pout(mid) < pout_dbm:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def run_acpr(run, card, sweep, p1_model, backoff_db=BACKOFF_DB):
    """QPSK (acpr.qpsk_rrc, fixed seed) through the compiled model at a mean output power
    backoff_db under the model's OP1dB (sweep: the model's swept (vi, vo)); ACPR of the output
    ngspice gives, and that power."""
    t, x = acpr.qpsk_rrc(ACPR_SYMBOLS, ACPR_SEED)
    s = input_scale(x, sweep[0], sweep[1], p1_model - backoff_db)
    acpr.write_pwl(os.path.join(run, "qpsk_i.inc"), t, s * x.real, name="vi", nodes=("ii", "0"))
    acpr.write_pwl(os.path.join(run, "qpsk_q.inc"), t, s * x.imag, name="vq", nodes=("qi", "0"))
    dt = float(t[1] - t[0])
    deck = f"""piaro_env: QPSK, 12 Msym/s, RRC 0.25, through the compiled envelope model
* The PWL sources hold every sample (a breakpoint at each); reltol 1e-6 keeps Newton's error on
* the output under 1e-5 V (the default 1e-3 moved the ACPR by 0.005 dB).
.include qpsk_i.inc
.include qpsk_q.inc
N1 ii qi io qo piaro_env_model
{card}
.control
option interp reltol=1e-6
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {dt:.15g} {t[-1]:.15g}
wrdata qpsk_out.dat v(io) v(qo)
.endc
.end
"""
    open(os.path.join(run, "qpsk.sp"), "w").write(deck)
    ngspice(run, "qpsk.sp", "qpsk.log")
    to, xo = acpr.read_iq(os.path.join(run, "qpsk_out.dat"))
    aclr = acpr.acpr_dbc(to, xo, what="qpsk_out.dat")
    pout = float(envelope.power_dbm(math.sqrt(np.mean(np.abs(xo)**2)), R0))
    f, psd = acpr.spectrum_db(to, xo, what="qpsk_out.dat")
    np.savetxt(os.path.join(run, "acpr_spectrum.csv"), np.column_stack([f, psd]), delimiter=",",
               fmt="%.6g", header="f_hz,psd_db", comments="")
    return aclr, pout


def read_figures(run):
    """The figures a finished model run wrote (model_figures.txt), as a dict."""
    path = os.path.join(run, "model_figures.txt")
    if not os.path.isfile(path):
        raise PiaroError(f"missing {path} (run the model bench first)")
    out = {}
    for n, line in enumerate(open(path), 1):
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        try:
            out[m.group(1)] = float(m.group(2))
        except (AttributeError, ValueError):
            raise PiaroError(f"{path}:{n}: unparsed line {line.strip()!r}") from None
    need = ["op1db_model_dbm", "acpr_dbc"] + ["fit_" + k for k in envelope.PARAMS]
    missing = [k for k in need if k not in out]
    if missing:
        raise PiaroError(f"{path}: no {' '.join(missing)}")
    return out


def backoff(run, prefix, run_name, steps_db):
    """ACPR against output back-off from a finished model run's fitted model: QPSK through the
    compiled model at each back-off (in a folder of its own beside the run's files)."""
    from . import plots
    run = os.path.abspath(run)
    fig = read_figures(run)
    params = {k: fig["fit_" + k] for k in envelope.PARAMS}
    card = envelope.model_card(params)
    work = os.path.join(run, "backoff")
    os.makedirs(work, exist_ok=True)
    osdi = envelope.compile_va(os.path.join(os.getcwd(), "model", "piaro_env.va"), work)
    write_spiceinit(work, [osdi])
    a_max = float(np.loadtxt(os.path.join(run, "model_fit.csv"), delimiter=",", skiprows=1,
                             ndmin=2)[-1, 0])
    sweep = model_sweep(work, card, SWEEP_SPAN * a_max)
    rows = []
    for bo in steps_db:
        aclr, pout = run_acpr(work, card, sweep, fig["op1db_model_dbm"], bo)
        rows.append((bo, pout, aclr))
    rows = np.array(rows)
    np.savetxt(os.path.join(work, "backoff.csv"), rows, delimiter=",", fmt="%.6g",
               header="backoff_db,pout_mean_dbm,acpr_dbc", comments="")
    for bo, pout, aclr in rows:
        print(f"backoff {bo:4.1f} dB: mean output {pout:7.3f} dBm, ACPR {aclr:7.2f} dBc")
    plots.backoff_png(rows, fig["op1db_model_dbm"], prefix + "_backoff.png", "model", run_name)


def plot(run, prefix, run_name):
    """The model's AM-AM/AM-PM against the transistors' and its QPSK spectrum, from the CSV files
    that a finished model run left (labelled model; the transistors' points are extracted)."""
    from . import plots
    fit_csv = os.path.join(run, "model_fit.csv")
    spec_csv = os.path.join(run, "acpr_spectrum.csv")
    for path in (fit_csv, spec_csv):
        if not os.path.isfile(path):
            raise PiaroError(f"missing {path} (run the model bench first)")
    rows = np.loadtxt(fit_csv, delimiter=",", skiprows=1, ndmin=2)
    spec = np.loadtxt(spec_csv, delimiter=",", skiprows=1, ndmin=2)
    fig = read_figures(run)
    params = {k: fig["fit_" + k] for k in envelope.PARAMS}
    aclr = fig["acpr_dbc"]
    # the model's curve on a fine grid, its phase against its own at the lowest step
    a = np.geomspace(rows[0, 0], 1.3 * rows[-1, 0], 200)
    b = envelope.model_out(a.astype(complex), params)
    ph = np.degrees(np.unwrap(np.angle(b)))
    curve = np.column_stack([envelope.power_dbm(a, R0), envelope.power_dbm(b, R0), ph - ph[0]])
    plots.model_png(rows, curve, prefix + "_amam.png", "model and extracted", run_name)
    plots.acpr_png(spec[:, 0], spec[:, 1], aclr, acpr.CHAN_HZ, acpr.OFFSET_HZ,
                   prefix + "_acpr.png", "model", run_name)


if __name__ == "__main__":
    sys.exit(cli_main(main))
