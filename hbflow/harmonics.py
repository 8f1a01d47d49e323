"""Second and third harmonic of a short transistor sine record, beside the model's on the same record.

Called as the post of the design bench `sine` (`python3 -m hbflow.harmonics`), with the run
folder in $SIGNOFF_DIR. The transistor's samples are Vod EDGE_GUARD before each P2 fall, from the
first amplify phase that sampled the sine; the model runs the same count, cycles and amplitude
with the parameters of model/params_tt.txt.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, raw

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
SAMPLES, CYCLES, AMPLITUDE, START = 64, 5, 0.19, 16e-6  # as set in the sine deck


def transistor_samples(folder):
    plot = measure._plot(folder, "sine")
    t = plot.scale
    vod = plot["v(outp)"] - plot["v(outn)"]
    p2 = plot["v(p2)"]
    high = float(np.median(p2[p2 > 0.5 * np.max(p2)]))
    falls = measure.crossings(t, p2, 0.95 * high, False)
    # The phase that ends as the sine starts sampled the source's level before it: the record starts
    # with the next one.
    falls = falls[falls > START + 25e-9]
    if len(falls) < SAMPLES:
        raise measure.MeasureError(f"{len(falls)} amplify phases after the sine starts, expected {SAMPLES}")
    return measure.value_at(t, vod, falls[:SAMPLES] - measure.EDGE_GUARD)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: $SIGNOFF_DIR is not set: the run folder is unknown")
    try:
        values = transistor_samples(folder)
        found = {
            "hd2_dbc": model.harmonic_dbc(values, CYCLES, 2),
            "hd3_dbc": model.harmonic_dbc(values, CYCLES, 3),
        }
        modelled = model.sine(PARAMS, folder, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE)
        found["model_hd2_dbc"] = model.harmonic_dbc(modelled["values"], CYCLES, 2)
        found["model_hd3_dbc"] = modelled["hd3_dbc"]
    except (raw.RawError, measure.MeasureError, model.ModelError) as error:
        sys.exit(f"error: sine: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
