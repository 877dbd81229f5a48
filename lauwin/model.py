"""First-order model of the CG-CS noise-cancelling balun.

The equations are those of "Design-Window Methodology for Inductorless Noise-Cancelling
CMOS LNAs", Section II, numbered as there. Beside them are the exact first-order forms
that keep R_B. Resistances are in ohm, transconductances in siemens, and noise is in
units of 4kT, so every temperature drops out of the noise factor.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from lauwin import tomlfile

SCENARIOS = Path(__file__).with_name("scenarios.toml")
SCENARIO_KEYS = ("r_cg", "r_cs", "r_b", "r_s", "gamma")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Scenario:
    name: str
    r_cg: float
    r_cs: float
    r_b: float
    r_s: float = 50.0
    gamma: float = 1.0

    def open_rb(self) -> "Scenario":
        return Scenario(self.name + " (R_B open)", self.r_cg, self.r_cs, math.inf, self.r_s, self.gamma)


def load_scenarios(path: str | Path = SCENARIOS) -> dict[str, Scenario]:
    path = Path(path)
    data = tomlfile.load(path, ModelError)
    scenarios = {}
    for name, table in data.items():
        if not isinstance(table, dict):
            raise ModelError(f"{path}: {name} is not a [scenario] table")
        if unknown := sorted(set(table) - set(SCENARIO_KEYS)):
            raise ModelError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
        if missing := [key for key in SCENARIO_KEYS if key not in table]:
            raise ModelError(f"{path}: [{name}] misses {', '.join(missing)}")
        for key in SCENARIO_KEYS:
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
                raise ModelError(f"{path}: [{name}] {key} = {value!r} is not a positive number")
        scenarios[name] = Scenario(name, **{key: float(table[key]) for key in SCENARIO_KEYS})
    if not scenarios:
        raise ModelError(f"{path}: no scenario")
    return scenarios


def scenario(name: str, path: str | Path = SCENARIOS) -> Scenario:
    scenarios = load_scenarios(path)
    if name not in scenarios:
        raise ModelError(f"{path}: no scenario {name!r} (have {', '.join(scenarios)})")
    return scenarios[name]


def parallel(*resistances: float) -> float:
    return 1.0 / sum(1.0 / r for r in resistances)


# Input match, eqs. (1) and (2)

def z_in(g_cg: float, r_b: float = math.inf) -> float:
    return parallel(1.0 / g_cg, r_b)


def g_cg_match(r_s: float, r_b: float = math.inf) -> float:
    """g_mCG for Z_in = R_S; with R_B = inf this is eq. (2)."""
    g = 1.0 / r_s - 1.0 / r_b
    if g <= 0:
        raise ModelError(f"R_B = {r_b} ohm alone is below R_S = {r_s} ohm, so no g_mCG matches")
    return g


# Gain, eqs. (3) to (5) and (8), referred to the input node

def out_cg(g_cg: float, r_cg: float) -> float:
    return g_cg * r_cg


def out_cs(g_cs: float, r_cs: float) -> float:
    return -g_cs * r_cs


def gain(g_cg: float, g_cs: float, r_cg: float, r_cs: float) -> float:
    return out_cg(g_cg, r_cg) - out_cs(g_cs, r_cs)


def gain_cancelled(r_cg: float, r_s: float) -> float:
    return 2.0 * r_cg / r_s


# Cancellation, eq. (7) and the exact condition

def g_cs_eq7(g_cg: float, r_cg: float, r_cs: float) -> float:
    """Equal stage gains, which cancels the CG noise only at an exact match with R_B open."""
    return g_cg * r_cg / r_cs


def g_cs_cancel(r_cg: float, r_cs: float, r_s: float, r_b: float = math.inf) -> float:
    """g_mCS R_CS = R_CG (1/R_S + 1/R_B), which does not depend on g_mCG."""
    return r_cg * (1.0 / r_s + 1.0 / r_b) / r_cs


# Noise factor

def noise_terms(s: Scenario, g_cg: float, g_cs: float) -> dict[str, float]:
    """Each source's share of F - 1, the exact first-order form with R_B.

    Node x sees Y = 1/R_S + 1/R_B + g_mCG. The CG channel noise flows into x and out of
    outp, and reaches the differential output as (g_mCS R_CS - R_CG (1/R_S + 1/R_B)) / Y.
    """
    y = 1.0 / s.r_s + 1.0 / s.r_b + g_cg
    transfer = gain(g_cg, g_cs, s.r_cg, s.r_cs) / y
    source = transfer ** 2 / s.r_s
    cg_out = g_cs * s.r_cs - s.r_cg * (1.0 / s.r_s + 1.0 / s.r_b)
    terms = {
        "r_b": transfer ** 2 / s.r_b,
        "r_cg": s.r_cg,
        "r_cs": s.r_cs,
        "m_cg": s.gamma * g_cg * (cg_out / y) ** 2,
        "m_cs": s.gamma * g_cs * s.r_cs ** 2,
    }
    return {name: value / source for name, value in terms.items()}


def noise_factor(s: Scenario, g_cg: float, g_cs: float) -> float:
    return 1.0 + sum(noise_terms(s, g_cg, g_cs).values())


def noise_factor_eq6(s: Scenario, g_cg: float, g_cs: float) -> float:
    """Eq. (6) with R_B neglected and its CG-transistor term derived afresh.

    As printed, that term subtracts R_CG (ohm) from R_CS g_mCG (a pure number).
    """
    g = gain(g_cg, g_cs, s.r_cg, s.r_cs)
    match = (1.0 + g_cg * s.r_s) ** 2
    resistors = (s.r_cg + s.r_cs) * match / (g ** 2 * s.r_s)
    m_cg = s.gamma * g_cg * (s.r_cg - g_cs * s.r_cs * s.r_s) ** 2 / (g ** 2 * s.r_s)
    m_cs = s.gamma * g_cs * s.r_cs ** 2 * match / (g ** 2 * s.r_s)
    return 1.0 + resistors + m_cg + m_cs


def noise_factor_eq9(s: Scenario) -> float:
    """Eq. (9): exact match and cancellation, R_B open."""
    ratio = s.r_cs / s.r_cg
    return 1.0 + s.gamma * ratio + s.r_s / s.r_cg * (1.0 + ratio)


def f_c(r_cg: float, c_load: float) -> float:
    """Eq. (10), the CG output pole."""
    return 1.0 / (2.0 * math.pi * r_cg * c_load)


def db10(factor: float) -> float:
    return 10.0 * math.log10(factor)


def db20(ratio: float) -> float:
    return 20.0 * math.log10(abs(ratio))


@dataclass(frozen=True)
class Point:
    """The model's figures at one pair of transconductances."""

    scenario: Scenario
    g_cg: float
    g_cs: float

    @classmethod
    def designed(cls, s: Scenario) -> "Point":
        """Exact match and exact cancellation, R_B included."""
        return cls(s, g_cg_match(s.r_s, s.r_b), g_cs_cancel(s.r_cg, s.r_cs, s.r_s, s.r_b))

    @property
    def z_in_ohm(self) -> float:
        return z_in(self.g_cg, self.scenario.r_b)

    @property
    def gain_db(self) -> float:
        s = self.scenario
        return db20(gain(self.g_cg, self.g_cs, s.r_cg, s.r_cs))

    @property
    def nf_db(self) -> float:
        return db10(noise_factor(self.scenario, self.g_cg, self.g_cs))

    @property
    def cg_noise_share(self) -> float:
        return noise_terms(self.scenario, self.g_cg, self.g_cs)["m_cg"]
