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
from .measure import FULL_SCALE, MeasureError, worst

SEED = 20250602
CONVERSIONS = 512
SAMPLES = 30


def source(corner, count):
    return (f"Behavioural model at {corner}, array mismatch from {count} transistor "
            "samples of the extracted core")


def figures(models, rng):
    """Worst and median linearity over the arrays, and noise over them all."""
    results = [behaviour.linearity(model) for model in models]
    per_array = {
        "dnl_lsb": [np.max(np.abs(dnl)) for dnl, _, _, _ in results],
        "inl_lsb": [np.max(np.abs(inl)) for _, inl, _, _ in results],
        "gain_error_pct": [gain for _, _, gain, _ in results],
        "offset_lsb": [offset for _, _, _, offset in results],
    }
    values = {}
    for name, figures_of_arrays in per_array.items():
        values[f"{name}_worst"] = worst(figures_of_arrays)
        values[f"{name}_median"] = float(np.median(figures_of_arrays))
    noise, iph, codes = behaviour.spread_noise(models, rng, CONVERSIONS)
    values["code_noise_lsb"] = noise
    values["input_noise_lsb"] = behaviour.input_noise_lsb(models[0])
    sample = int(np.argmax(per_array["dnl_lsb"]))
    values["worst_dnl_sample"] = sample + 1
    return values, results, sample, iph, codes


def plot(models, fields, results, sample, iph, codes, path):
    sweep, steps = behaviour.transfer(models[sample], 50)
    figure, (curve, errors) = plt.subplots(2, 1, figsize=(6.4, 6.4), dpi=90,
                                           gridspec_kw={"height_ratios": [2, 1]})
    count = len(models)
    figure.suptitle(f"Behavioural model at {fields.get('corner', '')}, {models[0].temp:g} C, "
                    f"array mismatch from {count} transistor samples\nof the extracted "
                    "core, other parameters from one model bench run", fontsize=10)

    curve.plot(sweep * 1e12, steps, color="0.3", linewidth=0.8,
               label=f"model, noise-free, sample {sample + 1} (worst DNL)")
    curve.plot(iph * 1e12, codes, ".", markersize=2.5, color="tab:blue",
               label=f"model, {len(codes)} conversions with noise over {count} arrays")
    curve.plot(np.array(fields["currents"]) * 1e12, fields["transistor_codes"], "s",
               markersize=6, markerfacecolor="none", color="tab:red",
               label="transistors, model bench (extracted core, no mismatch)")
    curve.set_xlabel("Photocurrent (pA)")
    curve.set_ylabel("Code")
    curve.set_xlim(0, 520)
    curve.set_ylim(-1, FULL_SCALE + 2)
    curve.grid(linewidth=0.3)
    curve.legend(fontsize=8, loc="upper left")

    # spread of every array behind the worst one
    inner = np.arange(1, FULL_SCALE)
    every = np.array([dnl for dnl, _, _, _ in results])
    errors.fill_between(inner, every.min(axis=0), every.max(axis=0), step="mid",
                        color="tab:blue", alpha=0.2, linewidth=0,
                        label=f"DNL range, {count} arrays")
    dnl, inl, _, _ = results[sample]
    errors.step(inner, dnl, where="mid", color="tab:blue",
                label=f"DNL, sample {sample + 1}")
    errors.plot(np.arange(1, FULL_SCALE + 1), inl, color="tab:orange",
                label=f"INL, sample {sample + 1}")
    errors.set_xlabel("Code")
    errors.set_ylabel("LSB (model)")
    errors.set_xlim(0, FULL_SCALE + 1)
    low, high = errors.get_ylim()
    errors.set_ylim(low, high + 0.4 * (high - low))
    errors.grid(linewidth=0.3)
    errors.legend(fontsize=7, loc="upper right", ncol=3)

    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lumen.transfer")
    parser.add_argument("parameters", type=pathlib.Path, help="model.json of a model bench run")
    parser.add_argument("samples", type=pathlib.Path, help="dnl bench folder of a run with mismatch")
    parser.add_argument("--count", type=int, default=SAMPLES)
    parser.add_argument("--png", type=pathlib.Path)
    arguments = parser.parse_args()

    model, fields = behaviour.Model.load(arguments.parameters)
    for key in ("currents", "transistor_codes"):
        if len(fields.get(key, [])) != 8:
            raise MeasureError(f"{arguments.parameters}: no eight {key}")
    corner = fields.get("corner", "")
    arrays = behaviour.sample_arrays(arguments.samples, corner, arguments.count)
    models = behaviour.on_arrays(model, arrays)
    values, results, sample, iph, codes = figures(models, np.random.default_rng(SEED))
    if arguments.png:
        plot(models, fields, results, sample, iph, codes, arguments.png)

    print(f"{source(corner, len(models))}, arrays from {arguments.samples}, "
          f"other parameters from {arguments.parameters}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
