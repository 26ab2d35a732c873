"""The modulated test signal of the envelope-model bench and its adjacent channel power ratio.

The signal is 12 Msym/s QPSK shaped by a root-raised-cosine filter of roll-off 0.25, as complex
baseband on a uniform grid of SPS samples a symbol. The bench drives the model's I and Q inputs
with two PWL voltage sources (write_pwl), reads the output I and Q back from an ngspice wrdata
file (read_iq) and takes acpr_dbc of it. In ngspice-45 (checked on piaro_env, 16384 samples):

    .include vi.inc                       the sources of write_pwl, named vi and vq
    .include vq.inc
    .control
    option interp reltol=1e-6             output on the input's grid; the default reltol 1e-3
    tran <dt> <t_last>                    leaves up to 1e-3 of |b| at a sample (0.005 dB ACPR)
    set wr_singlescale                    time, I, Q (read_iq also takes time, I, time, Q)
    set wr_vecnames
    set numdgt=12                         wrdata's default 9 digits round the time too
    wrdata out.dat v(io) v(qo)

Spectrum: Welch's averaged periodogram of the complex baseband (two-sided), Hann window, segments
of the power of two samples that gives a bin of at most RBW_MAX_HZ (1024 samples, 93.75 kHz, at
the default 96 MHz grid), half overlap, no detrending, at least MIN_SEGMENTS segments. A channel's
power is the PSD integrated over the channel, a bin that straddles an edge counted by the fraction
inside. Powers are mean squares of the signal (V^2 for a signal in volts); frequencies in Hz.
"""

import math
import os
from collections import namedtuple

import numpy as np
from scipy import signal

from . import PiaroError
from . import tones
from .tones import GRID_TOL

#: Symbol rate, roll-off and samples per symbol of the specification's signal.
SYM_RATE = 12e6
ROLLOFF = 0.25
SPS = 8
#: RRC truncation in symbols (span*sps + 1 taps). With the Welch settings here the filter's own
#: ACPR, the floor of the measurement, is about -53.5 dBc at 32 symbols and at most -50 dBc for
#: any seed of N_SYMBOLS (16 symbols: -46.5 dBc; 64: -56.5 dBc, where the 100 kHz bins' smearing
#: of the band edge takes over from the truncation).
SPAN = 32
#: Symbols for a stable figure: 2048 after the span's cut, 16384 samples, 170.7 us at 96 MHz.
#: Over 24 seeds the ACPR of a compressing amplifier near -31 and -35 dBc spreads by 0.14 dB
#: (standard deviation), 0.56 dB from least to most (1056 symbols: 0.19 and 0.77 dB).
N_SYMBOLS = 2080
#: The filter's own ACPR with SPAN and the Welch settings is below this for every seed.
OWN_ACPR_MAX_DBC = -50.0
#: Main channel width and adjacent channel offset of the specification.
CHAN_HZ = 15e6
OFFSET_HZ = 15e6
#: Welch: the widest bin allowed, and the fewest averaged segments.
RBW_MAX_HZ = 100e3
MIN_SEGMENTS = 8
#: A PSD below this (relative to its peak) is shown at this level by spectrum_db.
PSD_FLOOR_DB = -200.0
#: Digits of the PWL values (times get 15 significant digits).
PWL_DIGITS = 10

ChannelPowers = namedtuple("ChannelPowers", "main lower upper")
ChannelPowers.__doc__ = "Mean-square power in the main, lower and upper adjacent channel."


# --------------------------------------------------------------------------
# signal


def rrc_taps(rolloff=ROLLOFF, sps=SPS, span=SPAN):
    """Root-raised-cosine FIR of span*sps + 1 taps, centred, unit energy.

    h(t) = [sin(pi u (1-b)) + 4 b u cos(pi u (1+b))] / [pi u (1 - (4 b u)^2)], u = t/T, with
    the limits h(0) = 1 - b + 4b/pi and h(+-T/(4b)) = b/sqrt2 [(1+2/pi) sin(pi/(4b)) +
    (1-2/pi) cos(pi/(4b))]."""
    if not 0 < rolloff <= 1:
        raise PiaroError(f"RRC roll-off {rolloff} is not in (0, 1]")
    if sps < 2 or span < 2 or span % 2:
        raise PiaroError(f"RRC needs sps >= 2 and an even span >= 2 (sps {sps}, span {span})")
    b = rolloff
    u = (np.arange(span * sps + 1) - span * sps / 2) / sps
    h = np.empty_like(u)
    zero = np.abs(u) < 1e-9
    edge = np.abs(np.abs(u) - 1 / (4 * b)) < 1e-9
    reg = ~(zero | edge)
    ur = u[reg]
    h[reg] = ((np.sin(np.pi * ur * (1 - b)) + 4 * b * ur * np.cos(np.pi * ur * (1 + b)))
              / (np.pi * ur * (1 - (4 * b * ur) ** 2)))
    h[zero] = 1 - b + 4 * b / np.pi
    h[edge] = b / math.sqrt(2) * ((1 + 2 / np.pi) * math.sin(np.pi / (4 * b))
                                  + (1 - 2 / np.pi) * math.cos(np.pi / (4 * b)))
    return h / math.sqrt(float(np.sum(h ** 2)))


def qpsk_symbols(n_symbols, seed):
    """Gray-mapped QPSK symbols (+-1 +-j)/sqrt2 from two bits a symbol of default_rng(seed):
    bit 0 sets the sign of I, bit 1 that of Q."""
    if n_symbols < 1:
        raise PiaroError(f"{n_symbols} symbols")
    bits = np.random.default_rng(seed).integers(0, 2, size=(int(n_symbols), 2))
    return ((1 - 2 * bits[:, 0]) + 1j * (1 - 2 * bits[:, 1])) / math.sqrt(2)


def qpsk_rrc(n_symbols, seed, sym_rate=SYM_RATE, rolloff=ROLLOFF, sps=SPS, span=SPAN):
    """QPSK through the RRC filter: (t, x), t in s from 0 in steps of 1/(sps*sym_rate), x complex
    with mean |x|^2 = 1 over the returned samples.

    The filter's start and end transients are cut: (n_symbols - span)*sps samples remain, and
    x at t = k/sym_rate is centred on symbol k + span/2 of qpsk_symbols(n_symbols, seed). With
    the default span of 32 symbols the filter's own ACPR is about -53.5 dBc, below
    OWN_ACPR_MAX_DBC = -50 dBc; N_SYMBOLS = 2080 gives a figure repeatable across seeds."""
    if not sym_rate > 0:
        raise PiaroError(f"symbol rate {sym_rate} is not positive")
    h = rrc_taps(rolloff, sps, span)
    if n_symbols <= span:
        raise PiaroError(f"{n_symbols} symbols is not more than the RRC span of {span}")
    up = np.zeros(int(n_symbols) * sps, dtype=complex)
    up[::sps] = qpsk_symbols(n_symbols, seed)
    x = np.convolve(up, h, mode="valid")[:(int(n_symbols) - span) * sps]
    x = x / math.sqrt(float(np.mean(np.abs(x) ** 2)))
    t = np.arange(len(x)) / (sps * sym_rate)
    return t, x


# --------------------------------------------------------------------------
# ngspice files


def write_pwl(path, t, v, name="vi", nodes=("i", "0")):
    """Write one PWL voltage source element `name nodes[0] nodes[1] PWL(t v ...)`, a pair a
    continuation line, for the bench to `.include`. ngspice-45 has no `PWL file=`; an inline PWL
    sets a breakpoint at every point, so with `option interp` on the same grid the source holds
    the samples. v is real (volts); returns the element's text."""
    t = np.asarray(t, dtype=float)
    if np.iscomplexobj(v):
        raise PiaroError(f"{path}: PWL values are complex (write I and Q as two sources)")
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise PiaroError(f"{path}: PWL time and values differ in shape ({t.shape}, {v.shape})")
    if len(t) < 2:
        raise PiaroError(f"{path}: a PWL needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PiaroError(f"{path}: NaN or infinite PWL point")
    if not np.all(np.diff(t) > 0) or t[0] < 0:
        raise PiaroError(f"{path}: PWL times do not rise from t >= 0")
    lines = [f"* PWL source written by piaro.acpr.write_pwl: {len(t)} points, "
             f"{t[0]:.15g} s to {t[-1]:.15g} s",
             f"{name} {nodes[0]} {nodes[1]} PWL("]
    lines += [f"+ {a:.15g} {b:.{PWL_DIGITS}g}" for a, b in zip(t, v)]
    lines.append("+ )")
    text = "\n".join(lines) + "\n"
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)
    return text


def _float_row(fields):
    """The fields as floats, or None if one does not parse."""
    try:
        return [float(f) for f in fields]
    except ValueError:
        return None


def _is_number(field):
    return _float_row([field]) is not None


def read_iq(path):
    """Read the model's output I and Q from an ngspice wrdata file: (t, x), x = I + jQ complex.

    Columns are time, I, time, Q (wrdata's default) or time, I, Q (`set wr_singlescale`); a
    header of names (`set wr_vecnames`) and leading # comment lines are skipped. Errors: file
    missing or empty, a row that does not parse or has another column count, a NaN or infinite
    value, two time columns that differ, a non-uniform grid."""
    if not os.path.isfile(path):
        raise PiaroError(f"{path}: wrdata file not found")
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = [(i + 1, ln) for i, ln in enumerate(fh.read().splitlines()) if ln.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if lines and not any(_is_number(f) for f in lines[0][1].split()):
        lines.pop(0)                                  # a header of vector names, no number in it
    if not lines:
        raise PiaroError(f"{path}: empty wrdata file")
    ncol = len(lines[0][1].split())
    if ncol not in (3, 4):
        raise PiaroError(f"{path}:{lines[0][0]}: {ncol} columns, want time I Q "
                         f"or time I time Q")
    data = np.empty((len(lines), ncol))
    for r, (lineno, ln) in enumerate(lines):
        fields = ln.split()
        if len(fields) != ncol:
            raise PiaroError(f"{path}:{lineno}: {len(fields)} fields, the first row has {ncol}")
        row = _float_row(fields)
        if row is None:
            raise PiaroError(f"{path}:{lineno}: unparsed line: {ln.strip()!r}")
        data[r] = row
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise PiaroError(f"{path}:{lines[r][0]}: NaN or infinite value in column {c + 1}")
    t = data[:, 0]
    dt = check_grid(t, path)
    if ncol == 4:
        dev = float(np.max(np.abs(data[:, 2] - t)))
        if dev >= GRID_TOL * dt:
            r = int(np.argmax(np.abs(data[:, 2] - t)))
            raise PiaroError(f"{path}:{lines[r][0]}: the two time columns differ by "
                             f"{dev / dt:.3g} of a step")
        return t, data[:, 1] + 1j * data[:, 3]
    return t, data[:, 1] + 1j * data[:, 2]


def check_grid(t, what="signal"):
    """Uniform time grid (tones.check_time_grid), after the checks that an array from a caller
    needs: one dimension, finite times. Returns dt in s."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise PiaroError(f"{what}: fewer than two samples")
    if not np.all(np.isfinite(t)):
        raise PiaroError(f"{what}: NaN or infinite time")
    return tones.check_time_grid(t, what)


# --------------------------------------------------------------------------
# spectrum and channels


def segment_length(fs):
    """Welch segment: the fewest samples, a power of two, for a bin of at most RBW_MAX_HZ."""
    return 1 << max(4, math.ceil(math.log2(fs / RBW_MAX_HZ)))


def psd(t, x, span_hz=None, what="signal"):
    """Two-sided Welch PSD of complex baseband x on grid t: (f in Hz ascending, PSD in
    unit^2/Hz). span_hz, if given, is the highest |f| the caller needs inside Nyquist."""
    dt = check_grid(t, what)
    x = np.asarray(x)
    if x.shape != np.shape(t):
        raise PiaroError(f"{what}: {x.shape} values for {np.shape(t)} times")
    if not np.all(np.isfinite(x)):
        raise PiaroError(f"{what}: NaN or infinite value at sample "
                         f"{int(np.argmin(np.isfinite(x)))}")
    fs = 1.0 / dt
    if span_hz is not None and not span_hz < fs / 2:
        raise PiaroError(f"{what}: sample rate {fs:.6g} Hz is too low to hold the adjacent "
                         f"channel (edge {span_hz:.6g} Hz, Nyquist {fs / 2:.6g} Hz)")
    n = segment_length(fs)
    need = n * (MIN_SEGMENTS + 1) // 2
    if len(x) < need:
        raise PiaroError(
            f"{what}: {len(x)} samples are too few for {MIN_SEGMENTS} Welch segments of "
            f"{n} samples ({fs / n:.6g} Hz bins at {fs:.6g} Hz); need {need} "
            f"({need * dt:.6g} s)")
    f, p = signal.welch(x.astype(complex), fs=fs, window="hann", nperseg=n, noverlap=n // 2,
                        detrend=False, return_onesided=False, scaling="density")
    f = np.fft.fftshift(f)
    p = np.fft.fftshift(p)
    return f, p


def band_power(f, p, lo, hi):
    """Integral of PSD p over [lo, hi] Hz: each bin of width df counted by its fraction inside."""
    df = float(f[1] - f[0])
    w = np.clip((np.minimum(f + df / 2, hi) - np.maximum(f - df / 2, lo)) / df, 0.0, 1.0)
    return float(np.sum(p * w) * df)


def channel_powers(t, x, chan_hz=CHAN_HZ, offset_hz=OFFSET_HZ, what="signal"):
    """Mean-square powers of the main channel (+-chan/2) and the lower and upper adjacent
    channels (-+offset +- chan/2) of complex baseband x on the uniform grid t (s)."""
    if not (chan_hz > 0 and offset_hz >= chan_hz):
        raise PiaroError(f"channel {chan_hz} Hz at offset {offset_hz} Hz: want 0 < chan <= offset")
    f, p = psd(t, x, span_hz=offset_hz + chan_hz / 2, what=what)
    h = chan_hz / 2
    cp = ChannelPowers(band_power(f, p, -h, h),
                       band_power(f, p, -offset_hz - h, -offset_hz + h),
                       band_power(f, p, offset_hz - h, offset_hz + h))
    if not cp.main > 0:
        raise PiaroError(f"{what}: no power in the main channel (zero signal)")
    return cp


def acpr_dbc(t, x, chan_hz=CHAN_HZ, offset_hz=OFFSET_HZ, what="signal"):
    """ACPR in dBc: the larger adjacent channel's power over the main channel's."""
    cp = channel_powers(t, x, chan_hz, offset_hz, what)
    worse = max(cp.lower, cp.upper)
    if not worse > 0:
        raise PiaroError(f"{what}: no power at all in the adjacent channels")
    return 10.0 * math.log10(worse / cp.main)


def spectrum_db(t, x, what="signal"):
    """(f in Hz ascending, PSD in dB re 1 unit^2/Hz) for a plot; zeros shown at PSD_FLOOR_DB
    below the peak."""
    f, p = psd(t, x, what=what)
    peak = float(np.max(p))
    if not peak > 0:
        raise PiaroError(f"{what}: zero signal")
    return f, 10.0 * np.log10(np.maximum(p, peak * 10 ** (PSD_FLOOR_DB / 10)))
