"""Draws the datasheet's curves from one sign-off run's folders.

Run with a Python that has matplotlib (make plots sets one up in build/):
    python doc/plots.py RUN_LABEL SIGNOFF_DIR OUT_DIR [MODEL_LABEL MODEL_DIR]
    python doc/plots.py gain-shift RUN_LABEL CSV OUT_DIR
SIGNOFF_DIR is build/signoff/haviq of a whole run; the plots name RUN_LABEL. The
model's spectrum comes from MODEL_DIR where given (a signoff sim folder of the model
bench), at the worst corner that holds a model run.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def figures(path):
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"plots: no figures in {path}")
    return values


def finish(title, size, legend, path):
    """Title, grid and legend, then the figure written to path and closed."""
    plt.title(title, fontsize=size)
    plt.grid(True, alpha=0.3)
    if legend:
        plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(path)
    plt.close()


def tuning(run, folder, out):
    plt.figure(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        values = figures(os.path.join(folder, "spec", "tuning", corner, "post.log"))
        points = sorted((float(name[2:6].replace("v", ".")), value)
                        for name, value in values.items() if re.match(r"^f_\dv\d\d_mhz$", name))
        if len(points) != 9:
            raise SystemExit(f"plots: {len(points)} tuning levels at {corner}, 9 expected")
        plt.plot([p[0] for p in points], [p[1] for p in points], marker="o",
                 label=f"{corner}: span {values['span_mhz']:.1f} MHz, linearity {values['linearity_pct']:.2f} %")
    plt.xlabel("vin (V)")
    plt.ylabel("ring frequency (MHz)")
    finish(f"Tuning curve, extracted core ({run})", 9, True, os.path.join(out, "tuning.png"))


def spectrum(run, folder, out):
    import numpy

    worst = None
    for corner in CORNERS:
        log = os.path.join(folder, "spec", "model", corner, "command.log")
        if not os.path.exists(log):
            print(f"plots: no model run at {corner} in {folder}")
            continue
        values = figures(log)
        if worst is None or values["sndr_db"] < worst[1]:
            worst = (corner, values["sndr_db"])
    if worst is None:
        raise SystemExit(f"plots: no model run in {folder}")
    corner, sndr = worst
    record = numpy.loadtxt(os.path.join(folder, "spec", "model", corner, "tone.txt"))
    count = len(record)
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    power /= power.max()
    frequency = numpy.arange(len(power)) * 400e6 / count
    shown = frequency <= 40e6
    plt.figure(figsize=(6, 4), dpi=100)
    plt.plot(frequency[shown] / 1e6, 10 * numpy.log10(power[shown] + 1e-20), linewidth=0.7)
    plt.axvline(5, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel("frequency (MHz)")
    plt.ylabel("power relative to the tone (dB)")
    plt.ylim(-120, 5)
    finish(f"Model count spectrum at {corner}, -6 dBFS tone, {count} samples, "
           f"SNDR {sndr:.1f} dB in 5 MHz ({run})", 7, False, os.path.join(out, "model_spectrum.png"))


def gain_shift(run, path, out):
    rows = {}
    with open(path) as table:
        for line in table:
            line = line.strip()
            if not line or line.startswith("#") or line.startswith("corner,"):
                continue
            fields = line.split(",")
            if len(fields) != 3:
                raise SystemExit(f"plots: line '{line}' of {path} is not corner,shift,gain")
            rows.setdefault(fields[0], []).append((float(fields[1]), float(fields[2])))
    if not rows:
        raise SystemExit(f"plots: no rows in {path}")
    plt.figure(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        if corner not in rows:
            raise SystemExit(f"plots: no {corner} rows in {path}")
        points = sorted(rows[corner])
        plt.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=corner)
    plt.axhline(4.5, color="grey", linestyle="--", linewidth=0.8, label="limit 4.5 dB")
    plt.axvline(0, color="black", linewidth=0.5)
    plt.xlabel("shift of the tuning curve (MHz)")
    plt.ylabel("SQNR gain, nine tones (dB)")
    finish(f"Model SQNR gain against a shift of each corner's curve ({run})", 8, True,
           os.path.join(out, "gain_shift.png"))


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "gain-shift":
        gain_shift(sys.argv[2], sys.argv[3], sys.argv[4])
        return
    if len(sys.argv) not in (4, 6):
        raise SystemExit("usage: plots.py RUN_LABEL SIGNOFF_DIR OUT_DIR [MODEL_LABEL MODEL_DIR]")
    run, folder, out = sys.argv[1:4]
    tuning(run, folder, out)
    if len(sys.argv) == 6:
        spectrum(sys.argv[4], sys.argv[5], out)
    else:
        spectrum(run, folder, out)


if __name__ == "__main__":
    main()
