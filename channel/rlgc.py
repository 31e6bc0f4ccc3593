from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

DESCRIPTION = Path(__file__).with_name("channel.toml")
LADDER = {"f_min_hz": float, "f_max_hz": float, "skin_branches": int, "dielectric_branches": int}


class ChannelError(ValueError):
    """A description or a request that cannot give a channel."""


@dataclass(frozen=True)
class Line:
    length: float      # m
    sections: int
    r_dc: float        # ohm/m at t_ref
    k_skin: float      # ohm/m at 1 GHz, at t_ref
    l: float           # H/m
    c: float           # F/m, the line's total (Maxwell diagonal)
    tan_delta: float
    kc: float
    kl: float
    kl_outer: float
    tc_r: float        # 1/K, of rho
    t_ref: float       # C

    def rho_ratio(self, temp: float) -> float:
        return 1.0 + self.tc_r * (temp - self.t_ref)

    def r_dc_at(self, temp: float) -> float:
        return self.r_dc * self.rho_ratio(temp)

    def k_skin_at(self, temp: float) -> float:
        return self.k_skin * np.sqrt(self.rho_ratio(temp))

    def l_matrix(self, n: int) -> np.ndarray:
        if n == 1:
            return np.array([[self.l]])
        k = np.array([[1, self.kl, self.kl_outer], [self.kl, 1, self.kl],
                      [self.kl_outer, self.kl, 1]])
        return self.l * k

    def c_matrix(self, n: int) -> np.ndarray:
        if n == 1:
            return np.array([[self.c]])
        k = np.array([[1, -self.kc, 0], [-self.kc, 1, -self.kc], [0, -self.kc, 1]])
        return self.c * k


def kl_outer_law(kl: float) -> float:
    """Inductive coupling two pitches away from the plane-return law k(s) = 1/(1+(s/h)^2)."""
    if not 0.0 < kl < 1.0:
        raise ChannelError(f"kl = {kl} is not between 0 and 1")
    return 1.0 / (1.0 + 4.0 * (1.0 / kl - 1.0))


def load(path: Path | str = DESCRIPTION) -> tuple[Line, dict]:
    """The line and the whole parsed file (for the [ladder] and [bench] tables)."""
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
        ln, cp = d["line"], d["coupling"]
        kl = float(cp["kl"])
        klo = kl_outer_law(kl) if cp["kl_outer"] == "law" else float(cp["kl_outer"])
        line = Line(length=float(ln["length_mm"]) * 1e-3, sections=int(ln["sections"]),
                    r_dc=float(ln["r_dc_ohm_per_mm"]) * 1e3,
                    k_skin=float(ln["skin_ohm_per_mm_at_1ghz"]) * 1e3,
                    l=float(ln["l_nh_per_mm"]) * 1e-6, c=float(ln["c_pf_per_mm"]) * 1e-9,
                    tan_delta=float(ln["tan_delta"]), kc=float(cp["kc"]), kl=kl,
                    kl_outer=klo, tc_r=float(ln["tc_r_per_k"]), t_ref=float(ln["t_ref_c"]))
    except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as e:
        raise ChannelError(f"bad channel description {path}: {e!r}") from e
    if line.length <= 0 or line.sections < 1 or line.l <= 0 or line.c <= 0:
        raise ChannelError(f"{path}: length, sections, L and C must be positive")
    ladder = d.get("ladder")
    if not isinstance(ladder, dict):
        raise ChannelError(f"{path}: no [ladder] table")
    for key, kind in LADDER.items():
        if key not in ladder:
            raise ChannelError(f"{path}: [ladder] has no key {key}")
        v = ladder[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or (kind is int and v != int(v)):
            raise ChannelError(f"{path}: [ladder] {key} = {v!r} is not a {kind.__name__}")
    if not 0 < ladder["f_min_hz"] < ladder["f_max_hz"]:
        raise ChannelError(f"{path}: [ladder] needs 0 < f_min_hz < f_max_hz")
    if min(ladder["skin_branches"], ladder["dielectric_branches"]) < 1:
        raise ChannelError(f"{path}: [ladder] needs at least one branch of each kind")
    if min(np.linalg.eigvalsh(line.l_matrix(3))) <= 0:
        raise ChannelError(f"{path}: the inductance matrix is not positive definite")
    return line, d


def skin_z(line: Line, f: np.ndarray, temp: float) -> np.ndarray:
    """Series resistance and internal reactance per metre: R_dc + (1+j) k sqrt(f/1GHz)."""
    f = np.asarray(f, float)
    return line.r_dc_at(temp) + (1 + 1j) * line.k_skin_at(temp) * np.sqrt(f / 1e9)


def y_params(line: Line, f: np.ndarray, n: int = 3, temp: float = 27.0,
             pad: float = 0.0) -> np.ndarray:
    """The 2n-port admittance matrix (F, 2n, 2n) of the line, pads included."""
    f = np.atleast_1d(np.asarray(f, float))
    if n not in (1, 3):
        raise ChannelError("n is 1 (the through line) or 3 (the coupled lines)")
    if np.any(f <= 0):
        raise ChannelError("frequencies must be positive")
    lm, cm = line.l_matrix(n), line.c_matrix(n)
    out = np.zeros((f.size, 2 * n, 2 * n), complex)
    eye = np.eye(n)
    for i, fi in enumerate(f):
        w = 2 * np.pi * fi
        z = skin_z(line, fi, temp) * eye + 1j * w * lm
        y = (w * line.tan_delta + 1j * w) * cm
        lam, t = np.linalg.eig(z @ y)
        g = np.sqrt(lam)
        g = np.where(g.real < 0, -g, g)
        ti = np.linalg.inv(t)
        y0 = np.linalg.solve(z, t @ np.diag(g) @ ti)
        gl = g * line.length
        coth = t @ np.diag(1 / np.tanh(gl)) @ ti
        csch = t @ np.diag(1 / np.sinh(gl)) @ ti
        out[i, :n, :n] = y0 @ coth
        out[i, n:, n:] = y0 @ coth
        out[i, :n, n:] = -y0 @ csch
        out[i, n:, :n] = -y0 @ csch
        out[i] += 1j * w * pad * np.eye(2 * n)
    return out


def network(f, n: int = 3, pad: float = 0.0, temp: float = 27.0, z0: float = 50.0,
            line: Line | None = None):
    """scikit-rf Network of the channel at frequencies f (Hz), ports as y_params()."""
    line = line or load()[0]
    f = np.atleast_1d(np.asarray(f, float))
    s = skrf.network.y2s(y_params(line, f, n, temp, pad), z0)
    names = ["NL", "NV", "NR", "FL", "FV", "FR"] if n == 3 else ["N", "F"]
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=z0,
                       name=f"chan{n}")
    ntw.port_names = names
    return ntw
