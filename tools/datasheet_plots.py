#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# datasheet_plots.py    Datasheet curves from one sign-off run
# ------------------------------------------------------------------------------------------

"""Draw the datasheet's linearity and transfer curves from the run folders of one check.
Run: python3 tools/datasheet_plots.py CONVERTER_RUN ARRAY_RUN OUT_FOLDER "RUN NAME"
where CONVERTER_RUN is build/signoff/hutsar and ARRAY_RUN build/signoff/hutsar_array."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red"}
SAMPLES = 16


def ramp(folder):
    inputs, codes = measure.read_ramp(measure.transcript(folder / "ramp.txt"))
    return inputs, codes, measure.ramp_linearity(inputs, codes)


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---- Extracted array ------------------------------------------------------------------------

def array_linearity(array_run, out, run_name):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.2), sharex=True)
    found = 0
    for corner in CORNERS:
        log = array_run / "spec" / "levels" / corner / "run.log"
        if not log.is_file():
            continue
        result = measure.linearity(measure.read_levels(measure.transcript(log)))
        transitions = np.arange(1, measure.TRANSITIONS + 1)
        top.step(transitions[1:], result.dnl, where="mid", color=COLOURS[corner], lw=1,
                 label=corner)
        bottom.plot(transitions, result.inl, color=COLOURS[corner], lw=1, label=corner)
        found += 1
    if found == 0:
        raise measure.MeasureError(f"no levels run under {array_run}")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code transition")
    for axis, limit in ((top, 0.5), (bottom, 0.75)):
        axis.axhline(limit, color="gray", ls=":", lw=0.8)
        axis.axhline(-limit, color="gray", ls=":", lw=0.8)
        axis.grid(alpha=0.3)
    top.legend(ncol=4, fontsize=8, loc="upper right")
    top.set_title("Trial levels of the extracted array, forced decisions (levels bench)",
                  fontsize=10)
    save(figure, out / "datasheet_array_linearity.png",
         f"run \"{run_name}\", transistors with the extracted array; "
         "dotted: the model's DNL and INL limits")


# ---- Model under mismatch ---------------------------------------------------------------------

def model_linearity(converter_run, out, run_name):
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(10, 5), sharex=True, sharey="row")
    transitions = np.arange(1, measure.TRANSITIONS + 1)
    for column, corner in enumerate(CORNERS):
        worst_dnl = worst_inl = 0.0
        for sample in range(1, SAMPLES + 1):
            folder = converter_run / "spec" / "model" / f"{corner}_sample_{sample}"
            _, _, result = ramp(folder)
            axes[0, column].step(transitions[1:], result.dnl, where="mid", lw=0.5,
                                 color=COLOURS[corner], alpha=0.5)
            axes[1, column].plot(transitions, result.inl, lw=0.5, color=COLOURS[corner],
                                 alpha=0.5)
            worst_dnl = max(worst_dnl, float(np.abs(result.dnl).max()))
            worst_inl = max(worst_inl, float(np.abs(result.inl).max()))
        axes[0, column].set_title(f"{corner}: |DNL| {worst_dnl:.3f}, |INL| {worst_inl:.3f}",
                                  fontsize=9)
        axes[1, column].set_xlabel("code transition")
        for row, limit in ((0, 0.5), (1, 0.75)):
            axes[row, column].axhline(limit, color="gray", ls=":", lw=0.8)
            axes[row, column].axhline(-limit, color="gray", ls=":", lw=0.8)
            axes[row, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[1, 0].set_ylabel("INL (LSB)")
    save(figure, out / "datasheet_model_linearity.png",
         f"run \"{run_name}\", model with parameters from block runs of the extracted array, "
         f"{SAMPLES} mismatch samples a corner; dotted: the limits")


# ---- Transfer -----------------------------------------------------------------------------------

def transfer(converter_run, out, run_name):
    figure, (whole, error) = plt.subplots(2, 1, figsize=(8, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    inputs, codes, _ = ramp(converter_run / "spec" / "model" / "tt_sample_1")
    lsb = measure.VREF / measure.CODES
    ideal = np.clip(np.floor(inputs / lsb), 0, measure.CODES - 1)
    whole.step(inputs * 1000, codes, where="post", color="black", lw=0.8,
               label="model, tt, sample 1")
    error.step(inputs * 1000, codes - ideal, where="post", color="black", lw=0.6)
    for corner in CORNERS:
        log = converter_run / "spec" / "convert" / corner / "command.log"
        conversion_inputs, conversion_codes = measure.read_conversions(measure.transcript(log))
        conversion_inputs = np.asarray(conversion_inputs)
        whole.plot(conversion_inputs * 1000, conversion_codes, "o", ms=5, mfc="none",
                   color=COLOURS[corner], label=f"transistors, {corner}")
        expected = np.array([measure.expected_code(value) for value in conversion_inputs])
        error.plot(conversion_inputs * 1000, np.asarray(conversion_codes) - expected, "o",
                   ms=5, mfc="none", color=COLOURS[corner])
    whole.plot(inputs * 1000, ideal, color="gray", lw=0.5, ls="--", label="ideal")
    whole.set_ylabel("code")
    whole.legend(fontsize=8, loc="upper left")
    whole.grid(alpha=0.3)
    error.set_ylabel("code error (LSB)")
    error.set_xlabel("input (mV)")
    error.grid(alpha=0.3)
    whole.set_title("Transfer: model ramp and the five acceptance inputs on transistors",
                    fontsize=10)
    save(figure, out / "datasheet_transfer.png",
         f"run \"{run_name}\"; lower plot: each code less the code whose range holds the "
         "input; transistors with the extracted array")


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    converter_run, array_run, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    array_linearity(array_run, out, argv[4])
    model_linearity(converter_run, out, argv[4])
    transfer(converter_run, out, argv[4])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
