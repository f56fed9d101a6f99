# ----------------------------------------------------------------------
# model.py  Behavioural model of the converter
# ----------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib
import re

import numpy as np

from .dnl import leg_currents
from .measure import BITS, FULL_SCALE, MeasureError

CHARGE = 1.602176634e-19
IREF = 508e-12
PERIOD = 0.5e-3
TEMPERATURES = (0, 27, 50, 70)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


# ---- Parameters --------------------------------------------------------

@dataclasses.dataclass
class Model:
    """Decision of trial M is the sign of the node's excursion less the offset:

    v = ((M - 1/2)·Iu·(1 + eps_M) + I_node(theta) - Iph)·(T - tau)/C - V_os + v_n

    and the bit is cleared when v > 0, because the legs won (cmp high).
    """

    legs: list                 # A, leg0 first
    pedestal: float            # A
    node_cap: float            # F
    leak_temps: list           # C
    leak: list                 # A, signed, into the node
    offset: float              # V, rise of the node that flips out
    delay: float               # s
    reset_noise: float         # V rms
    comparator_noise: float    # V rms, an estimate from .noise
    temp: float = 27.0
    iref: float = IREF
    period: float = PERIOD

    @property
    def unit(self):
        return self.iref / 2 ** BITS

    @property
    def trials(self):
        """Current that the pedestal and the legs of M - 1 source, M = 0..63."""
        codes = np.arange(2 ** BITS)
        selected = ((codes[:, None] - 1) >> np.arange(BITS)) & 1
        current = self.pedestal + selected @ np.asarray(self.legs, dtype=float)
        current[0] = np.nan
        return current

    @property
    def epsilon(self):
        """Leg mismatch of each trial against (M - 1/2)·Iu."""
        with np.errstate(invalid="ignore", divide="ignore"):
            return self.trials / ((np.arange(2 ** BITS) - 0.5) * self.unit) - 1

    def node_current(self):
        return float(np.interp(self.temp, self.leak_temps, self.leak))

    def noise(self, trial, iph):
        """rms of v_n: reset, comparator, and shot noise of Iph and the legs."""
        legs = np.abs((trial - 0.5) * self.unit * (1 + self.epsilon[trial]))
        shot = CHARGE * (iph + legs) * self.period / self.node_cap ** 2
        return np.sqrt(self.reset_noise ** 2 + self.comparator_noise ** 2 + shot)

    # ---- Conversion ----------------------------------------------------

    def excursion(self, trial, iph, rng=None):
        window = self.period - self.delay
        balance = (trial - 0.5) * self.unit * (1 + self.epsilon[trial]) + self.node_current() - iph
        v = balance * window / self.node_cap - self.offset
        if rng is not None:
            v = v + rng.normal(size=np.shape(v)) * self.noise(trial, iph)
        return v

    def convert(self, iph, rng=None):
        """Codes for the photocurrents iph (A), MSB first, noise-free without rng."""
        iph = np.asarray(iph, dtype=float)
        code = np.zeros(iph.shape, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = code | 1 << bit
            won = self.excursion(trial, iph, rng) > 0
            code = np.where(won, code, trial)
        return code

    # ---- Files ---------------------------------------------------------

    def save(self, path, **extra):
        fields = dataclasses.asdict(self) | extra
        pathlib.Path(path).write_text(json.dumps(fields, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        fields = json.loads(pathlib.Path(path).read_text())
        names = {field.name for field in dataclasses.fields(cls)}
        return cls(**{name: fields[name] for name in names if name in fields}), fields


# ---- Block runs --------------------------------------------------------

def figures(log):
    """Every 'name = number' of a run's log, the first number of each line."""
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = math.nan
    return found


def figure(folder, run, name):
    path = pathlib.Path(folder) / run / "run.log"
    if not path.exists():
        raise MeasureError(f"{path}: missing run")
    value = figures(path.read_text()).get(name)
    if value is None:
        raise MeasureError(f"{path}: no {name}")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not a number")
    return value


def read_legs(log):
    """Legs and pedestal in A from a dnl run's log."""
    if not log.exists():
        raise MeasureError(f"{log}: missing run")
    try:
        legs, pedestal = leg_currents(log.read_text())
    except ValueError as error:
        raise MeasureError(f"{log}: {error}") from None
    if not np.all(np.isfinite(legs)) or not math.isfinite(pedestal):
        raise MeasureError(f"{log}: a leg current is not a number")
    return legs, pedestal


def from_runs(folder, temp):
    """Model parameters from the block runs in folder, one subfolder a run."""
    legs, pedestal = read_legs(pathlib.Path(folder) / "dnl" / "run.log")
    leak = [figure(folder, f"leakage_{degrees}", "net_into_node_pa") * 1e-12
            for degrees in TEMPERATURES]
    model = Model(
        legs=[float(current) for current in legs],
        pedestal=float(pedestal),
        node_cap=figure(folder, "node_cap", "node_cap_pf") * 1e-12,
        leak_temps=list(TEMPERATURES),
        leak=leak,
        offset=figure(folder, "offset", "offset_mv") * 1e-3,
        delay=figure(folder, "offset", "delay_us") * 1e-6,
        reset_noise=figure(folder, "noise", "reset_noise_uv") * 1e-6,
        comparator_noise=figure(folder, "noise", "comparator_noise_uv") * 1e-6,
        temp=float(temp),
    )
    if not 0 < model.node_cap < 1e-10 or not 0 <= model.delay < model.period:
        raise MeasureError("node capacitance or comparator delay out of range")
    return model


# ---- Mismatch samples --------------------------------------------------

def sample_arrays(folder, corner, count):
    """Legs and pedestal of samples 1..count of a dnl run with mismatch."""
    folder = pathlib.Path(folder)
    found = len(list(folder.glob(f"{corner}_sample_*")))
    if found != count:
        raise MeasureError(f"{folder}: {found} samples at {corner}, expected {count}")
    return [read_legs(folder / f"{corner}_sample_{sample}" / "run.log")
            for sample in range(1, count + 1)]


def on_arrays(model, arrays):
    return [dataclasses.replace(model, legs=[float(leg) for leg in legs], pedestal=float(pedestal))
            for legs, pedestal in arrays]


# ---- Figures -----------------------------------------------------------

def transfer(model, points_per_lsb=2000):
    """Noise-free sweep from 0 to 64 LSB: inputs (A) and codes."""
    iph = np.arange(0, 2 ** BITS * points_per_lsb + 1) * model.unit / points_per_lsb
    return iph, model.convert(iph)


def linearity(model, points_per_lsb=2000):
    """DNL and INL of codes 1..62 and 1..63, gain error in % and offset in LSB.

    Code widths come from the noise-free sweep (code density), so a missing
    code reads -1 and a transfer that folds back still gives figures.
    """
    iph, codes = transfer(model, points_per_lsb)
    step = model.unit / points_per_lsb
    widths = np.bincount(codes, minlength=2 ** BITS) * step
    if codes[-1] != FULL_SCALE:
        raise MeasureError("the sweep never reaches full scale")
    inner = widths[1:FULL_SCALE]
    lsb = inner.mean()
    dnl = inner / lsb - 1
    edges = widths[0] + np.concatenate(([0], np.cumsum(inner)))
    inl = (edges - edges[0]) / lsb - np.arange(FULL_SCALE)
    gain = (edges[-1] - edges[0]) / ((FULL_SCALE - 1) * model.unit) - 1
    offset = edges[0] / model.unit - 0.5
    return dnl, inl, gain * 100, offset


def code_noise(model, rng, count=400):
    """rms of noisy against noise-free codes over an even sweep to 63.5 LSB."""
    iph = (np.arange(count) + 0.5) / count * (FULL_SCALE + 0.5) * model.unit
    noisy = model.convert(iph, rng)
    return float(np.sqrt(np.mean((noisy - model.convert(iph)) ** 2))), iph, noisy


def input_noise_lsb(model, code=32):
    """rms of v_n at the trial of one code, referred to the input in LSB."""
    iph = code * model.unit
    volts = float(model.noise(np.array(code), iph))
    return volts * model.node_cap / ((model.period - model.delay) * model.unit)


def spread_noise(models, rng, count=512):
    """code_noise over several arrays, conversion i on array i modulo their number."""
    iph = (np.arange(count) + 0.5) / count * (FULL_SCALE + 0.5) * models[0].unit
    noisy = np.zeros(count, dtype=int)
    clean = np.zeros(count, dtype=int)
    for index, model in enumerate(models):
        pick = slice(index, None, len(models))
        noisy[pick] = model.convert(iph[pick], rng)
        clean[pick] = model.convert(iph[pick])
    return float(np.sqrt(np.mean((noisy - clean) ** 2))), iph, noisy
