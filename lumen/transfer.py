# ----------------------------------------------------------------------
# transfer.py  Model transfer curve and linearity figures
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model as behaviour
from .measure import FULL_SCALE, MeasureError

SEED = 20250602
CONVERSIONS = 512


def figures(model, rng):
    dnl, inl, gain, offset = behaviour.linearity(model)
    noise, iph, codes = behaviour.code_noise(model, rng, CONVERSIONS)
    values = {
        "dnl_lsb": np.max(np.abs(dnl)),
        "inl_lsb": np.max(np.abs(inl)),
        "gain_error_pct": gain,
        "offset_lsb": offset,
        "code_noise_lsb": noise,
        "input_noise_lsb": behaviour.input_noise_lsb(model),
    }
    return values, dnl, inl, iph, codes


def plot(model, fields, dnl, inl, iph, codes, path):
    sweep, steps = behaviour.transfer(model, 50)
    figure, (curve, errors) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=90,
                                           gridspec_kw={"height_ratios": [2, 1]})
    corner = fields.get("corner", "")
    figure.suptitle(f"Behavioural model at {corner}, {model.temp:g} C, "
                    "parameters from one model bench run", fontsize=10)

    curve.plot(sweep * 1e12, steps, color="0.3", linewidth=0.8, label="model, noise-free")
    curve.plot(iph * 1e12, codes, ".", markersize=2.5, color="tab:blue",
               label=f"model, {len(codes)} conversions with noise")
    curve.plot(np.array(fields["currents"]) * 1e12, fields["transistor_codes"], "s",
               markersize=6, markerfacecolor="none", color="tab:red",
               label="transistors, same run (extracted core)")
    curve.set_xlabel("Photocurrent (pA)")
    curve.set_ylabel("Code")
    curve.set_xlim(0, 520)
    curve.set_ylim(-1, FULL_SCALE + 2)
    curve.grid(linewidth=0.3)
    curve.legend(fontsize=8, loc="upper left")

    codes_inner = np.arange(1, FULL_SCALE)
    errors.step(codes_inner, dnl, where="mid", color="tab:blue", label="DNL")
    errors.plot(np.arange(1, FULL_SCALE + 1), inl, color="tab:orange", label="INL")
    errors.set_xlabel("Code")
    errors.set_ylabel("LSB (model)")
    errors.set_xlim(0, FULL_SCALE + 1)
    errors.grid(linewidth=0.3)
    errors.legend(fontsize=8, loc="upper right")

    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lumen.transfer")
    parser.add_argument("parameters", type=pathlib.Path, help="model.json of a model bench run")
    parser.add_argument("--png", type=pathlib.Path)
    arguments = parser.parse_args()

    model, fields = behaviour.Model.load(arguments.parameters)
    for key in ("currents", "transistor_codes"):
        if len(fields.get(key, [])) != 8:
            raise MeasureError(f"{arguments.parameters}: no eight {key}")
    values, dnl, inl, iph, codes = figures(model, np.random.default_rng(SEED))
    if arguments.png:
        plot(model, fields, dnl, inl, iph, codes, arguments.png)

    print(f"Behavioural model at {fields.get('corner', '')}, parameters from {arguments.parameters}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
