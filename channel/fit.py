from __future__ import annotations

import argparse
import sys
import warnings
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from channel import rlgc

PORTS = 6
Z0 = 50.0
F_LOG = 24                      # log-spaced points from the ladder's f_min to 1 GHz
F_BELOW = 8                     # points below f_min, down to f_min / 1000, on the ladder's network
F_MAX = 60e9                    # top of the fit band
F_POINTS = 150                  # linear points from 1 GHz to F_MAX
POLES_REAL = 2
POLES_COMPLEX = 20
MAX_ERROR = 0.01                # worst |S_fit - S_rlgc| over the band, any entry


class FitError(ValueError):
    """A channel description or a request that cannot give a fitted channel."""


def fit_frequencies(f_min: float) -> np.ndarray:
    below = np.geomspace(f_min / 1000, f_min, F_BELOW, endpoint=False)
    low = np.geomspace(f_min, 1e9, F_LOG, endpoint=False)
    return np.concatenate([[0.0], below, low, np.linspace(1e9, F_MAX, F_POINTS)])


def ladder_skin(line: rlgc.Line, ladder: dict, temp: float):
    """Series impedance per metre of the ladder's skin network at temp, as a function
    of frequency. Every resistor of the network scales with rho."""
    from channel.gen_ladder import fit_skin
    g0, g, w, _ = fit_skin(line.r_dc, line.k_skin, float(ladder["f_min_hz"]),
                           float(ladder["f_max_hz"]), int(ladder["skin_branches"]))
    a = line.rho_ratio(temp)

    def z(f):
        y = g0 / a + sum(gi / a / (1 + 1j * 2 * np.pi * f / (wi * a)) for gi, wi in zip(g, w))
        return 1.0 / y
    return z


def dc_s(line: rlgc.Line, temp: float) -> np.ndarray:
    """S at DC: each line a series R_dc between its near and far port."""
    g = 1.0 / (line.r_dc_at(temp) * line.length)
    y = np.zeros((PORTS, PORTS))
    for i in range(3):
        y[i, i] = y[i + 3, i + 3] = g
        y[i, i + 3] = y[i + 3, i] = -g
    unit = np.eye(PORTS)
    return np.linalg.solve(unit + Z0 * y, unit - Z0 * y)


def analytic_s(line: rlgc.Line, f: np.ndarray, temp: float, ladder: dict | None = None) -> np.ndarray:
    """The description's S-parameters. The skin law R_dc + (1+j) k sqrt(f) holds from the
    ladder's f_min up; below it, given the [ladder] table, the series impedance is the
    ladder's own network, which runs to R_dc. Without that the sqrt(f) law would leave a
    tail of a few mV over hundreds of UIs that neither the ladder nor the wires have."""
    out = np.empty((f.size, PORTS, PORTS), complex)
    ac = f > 0
    if ladder is not None:
        f_min = float(ladder["f_min_hz"])
        z = ladder_skin(line, ladder, temp)
        for i in np.nonzero(ac & (f < f_min))[0]:
            zi = z(f[i])
            root = np.sqrt(f[i] / 1e9)
            k = zi.imag / root
            local = replace(line, r_dc=zi.real - k * root, k_skin=k, tc_r=0.0, t_ref=temp)
            out[i] = rlgc.network([f[i]], n=3, temp=temp, z0=Z0, line=local).s[0]
        ac &= f >= f_min
    out[ac] = rlgc.network(f[ac], n=3, temp=temp, z0=Z0, line=line).s
    out[f == 0] = dc_s(line, temp)
    return out


def fastest_delay(line: rlgc.Line) -> float:
    """Flight time of the fastest lossless mode, the delay taken out before the fit."""
    lc = line.l_matrix(3) @ line.c_matrix(3)
    return float(np.sqrt(np.min(np.linalg.eigvals(lc).real)) * line.length)


def through_mask() -> np.ndarray:
    near, far = np.arange(PORTS) < 3, np.arange(PORTS) >= 3
    return np.outer(near, far) | np.outer(far, near)


@dataclass
class ChannelFit:
    temp: float
    delay: float               # s, restored on the near-to-far entries
    poles: np.ndarray          # complex poles, one of each conjugate pair
    residues: np.ndarray       # (36, poles)
    constant: np.ndarray       # (36,)
    max_error: float           # worst |S_fit - S_rlgc| over the fit band
    s21_error_db: float        # victim through at 800 MHz, fit against RLGC
    description: Path

    def s(self, f) -> np.ndarray:
        """The fitted 6-port S-parameters (F, 6, 6) at f (Hz, f >= 0), delay restored."""
        f = np.atleast_1d(np.asarray(f, float))
        if np.any(f < 0) or not np.all(np.isfinite(f)):
            raise FitError("frequencies must be finite and not negative")
        s = 2j * np.pi * f
        resp = np.tile(self.constant.astype(complex), (f.size, 1))
        for pole, res in zip(self.poles, self.residues.T):
            if pole.imag == 0.0:
                resp += res[None, :] / (s - pole)[:, None]
            else:
                resp += (res[None, :] / (s - pole)[:, None]
                         + np.conj(res)[None, :] / (s - np.conj(pole))[:, None])
        out = resp.reshape(f.size, PORTS, PORTS)
        out[:, through_mask()] *= np.exp(-s * self.delay)[:, None]
        return out

    def y(self, f) -> np.ndarray:
        """Admittance matrices (F, 6, 6) of the fitted channel."""
        s = self.s(f)
        unit = np.eye(PORTS)
        return np.linalg.solve(unit + s, unit - s) / Z0


def fit(temp: float = 27.0, description: Path | str = rlgc.DESCRIPTION) -> ChannelFit:
    """Vector fit of the bare three-line channel (no pads) at temp (C)."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    if not np.isfinite(temp) or not -60.0 <= temp <= 175.0:
        raise FitError(f"temperature {temp!r} C is outside -60..175")
    try:
        line, whole = rlgc.load(description)
        f_min = float(whole["ladder"]["f_min_hz"])
    except (rlgc.ChannelError, KeyError, TypeError, ValueError) as e:
        raise FitError(f"bad channel description {description}: {e!r}") from e
    if not 0 < f_min < 1e9:
        raise FitError(f"ladder f_min {f_min!r} Hz is not between 0 and 1 GHz")
    f = fit_frequencies(f_min)
    delay = fastest_delay(line)
    analytic = analytic_s(line, f, temp, whole["ladder"])
    target = analytic.copy()
    target[:, through_mask()] *= np.exp(2j * np.pi * f * delay)[:, None]

    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=target, z0=Z0)
    vf = VectorFitting(net)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        vf.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX,
                      init_pole_spacing="lin", parameter_type="s", fit_constant=True,
                      fit_proportional=False, enforce_dc=False)
    if np.any(np.real(vf.poles) >= 0):
        raise FitError("the vector fit returned an unstable pole")

    result = ChannelFit(temp=float(temp), delay=delay, poles=np.asarray(vf.poles),
                        residues=np.asarray(vf.residues), constant=np.asarray(vf.constant_coeff),
                        max_error=0.0, s21_error_db=0.0, description=Path(description))
    fitted = result.s(f)
    result.max_error = float(np.max(np.abs(fitted - analytic)))
    s21 = [analytic_s(line, np.array([800e6]), temp)[0, 4, 1], result.s([800e6])[0, 4, 1]]
    result.s21_error_db = float(20 * np.log10(abs(s21[1]) / abs(s21[0])))
    if not result.max_error < MAX_ERROR:
        raise FitError(f"fit error {result.max_error:.4f} is not under {MAX_ERROR}")
    return result


def save(result: ChannelFit, path: Path | str) -> None:
    """The fit as an .npz file, every number exact, for another process of the same run."""
    np.savez(path, temp=result.temp, delay=result.delay, poles=result.poles,
             residues=result.residues, constant=result.constant, max_error=result.max_error,
             s21_error_db=result.s21_error_db, description=str(result.description))


def load(path: Path | str) -> ChannelFit:
    """A fit that save() wrote, or FitError for a missing or garbled file."""
    try:
        with np.load(path, allow_pickle=False) as d:
            result = ChannelFit(temp=float(d["temp"]), delay=float(d["delay"]),
                                poles=np.array(d["poles"]), residues=np.array(d["residues"]),
                                constant=np.array(d["constant"]),
                                max_error=float(d["max_error"]),
                                s21_error_db=float(d["s21_error_db"]),
                                description=Path(str(d["description"])))
    except (OSError, KeyError, ValueError) as e:
        raise FitError(f"cannot read a channel fit from {path}: {e}") from e
    if result.residues.shape != (PORTS * PORTS, result.poles.size) or \
            result.constant.shape != (PORTS * PORTS,):
        raise FitError(f"{path}: residues {result.residues.shape} and constant "
                       f"{result.constant.shape} do not fit {result.poles.size} poles")
    if not result.max_error < MAX_ERROR:
        raise FitError(f"{path}: fit error {result.max_error:.4f} is not under {MAX_ERROR}")
    return result


# PULSE CHECK

PULSE_N, PULSE_DT = 16384, 1e-12


def source_pulse(edge: float = 60e-12, ui: float = 625e-12, t0: float = 0.3e-9) -> np.ndarray:
    t = np.arange(PULSE_N) * PULSE_DT
    up = np.clip((t - (t0 - edge / 2)) / edge, 0, 1)
    down = np.clip((t - (t0 + ui - edge / 2)) / edge, 0, 1)
    return up - down


def pulse(s_far_near, x: np.ndarray) -> np.ndarray:
    """Far-end waveform of a 50 ohm source x through one S entry (all ports 50 ohm):
    V_far = S * V_source / 2. s_far_near is sampled on the rfft grid of x."""
    return np.fft.irfft(np.fft.rfft(x) * s_far_near / 2, x.size)


def pulse_check(result: ChannelFit, description: Path | str = rlgc.DESCRIPTION) -> dict:
    """Fitted against analytic one-UI pulses, through (victim) and FEXT (from L), worst
    difference in % of each pulse's peak."""
    line, _ = rlgc.load(description)
    x = source_pulse()
    f = np.fft.rfftfreq(PULSE_N, PULSE_DT)
    band = f <= F_MAX
    analytic = analytic_s(line, f[band], result.temp)
    fitted = result.s(f[band])
    out = {}
    for name, (i, j) in (("through", (4, 1)), ("fext", (4, 0))):
        h_a = np.zeros(f.size, complex)
        h_f = np.zeros(f.size, complex)
        h_a[band], h_f[band] = analytic[:, i, j], fitted[:, i, j]
        y_a, y_f = pulse(h_a, x), pulse(h_f, x)
        out[name + "_pct"] = float(np.max(np.abs(y_f - y_a)) / np.max(np.abs(y_a)) * 100)
        out[name + "_peak"] = float(y_a[np.argmax(np.abs(y_a))])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Vector fit of the channel description")
    ap.add_argument("--temp", type=float, default=25.0)
    ap.add_argument("--channel", default=str(rlgc.DESCRIPTION))
    a = ap.parse_args(argv)
    try:
        result = fit(a.temp, a.channel)
        check = pulse_check(result, a.channel)
    except (FitError, rlgc.ChannelError) as e:
        print(f"fit failed: {e}", file=sys.stderr)
        return 1
    print(f"temp_c = {result.temp:g}")
    print(f"delay_ps = {result.delay * 1e12:.2f}")
    print(f"poles = {result.poles.size}")
    print(f"fit_max_error = {result.max_error:.5f}")
    print(f"s21_800mhz_error_db = {result.s21_error_db:.4f}")
    print(f"pulse_through_diff_pct = {check['through_pct']:.3f}")
    print(f"pulse_fext_diff_pct = {check['fext_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
