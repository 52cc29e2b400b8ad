"""The datasheet's plots, drawn from the data files that the benches write into their run folders.

Usage: python doc/plots.py RUNS LABEL OUTDIR [response noise wake model]
  RUNS   a spec folder of a signoff run, e.g. build/signoff/cascodeladder/spec, holding
         ac/<corner>/response.dat and trim_response_code<k>.dat (benches/response.inc, trim.inc),
         noise/<corner>/noise_density.dat (benches/noise.sp), tran/<corner>/wake.dat
         (benches/tran_measure.inc) and model/tt/model_vs_tran.dat (benches/model.tcl: frequency,
         the model's gain, the transistors' gain, the difference of the two re DC)
  LABEL  the run that made them (commit and command), written into each PNG's text chunk and title
  OUTDIR where the PNGs go (doc/)
`make plots` runs it on the whole run's folder. A missing data file is an error, never a blank panel.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:orange", "ff_hot": "tab:red"}


def read_columns(path):
    """wrdata's columns as lists of floats; a missing or empty file stops the script."""
    if not os.path.isfile(path):
        sys.exit(f"plots: no data file {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(x) for x in fields])
    if not rows:
        sys.exit(f"plots: {path} holds no data")
    return [list(col) for col in zip(*rows)]


def save(fig, out, label, what):
    fig.text(0.01, 0.005, f"{what}; {label}", fontsize=6, color="grey")
    fig.savefig(out, dpi=110, metadata={"Description": f"{what}; drawn by doc/plots.py from {label}"})
    plt.close(fig)
    print(f"plots: wrote {out}")


def response(runs, label, outdir):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.5))
    for corner in CORNERS:
        freq, db = read_columns(os.path.join(runs, "ac", corner, "response.dat"))[:2]
        g0 = db[0]
        rel = [d - g0 for d in db]
        mhz = [f / 1e6 for f in freq]
        top.semilogx(mhz, rel, color=COLOURS[corner], label=f"{corner}, selected code")
        bottom.plot(mhz, rel, color=COLOURS[corner])
    for code, style in ((0, ":"), (15, "--")):
        freq, db = read_columns(os.path.join(runs, "ac", "tt", f"trim_response_code{code}.dat"))[:2]
        rel = [d - db[0] for d in db]
        bottom.plot([f / 1e6 for f in freq], rel, color="grey", linestyle=style, label=f"tt, code {code}")
    top.set_xlim(0.01, 40)
    top.set_ylim(-80, 5)
    top.set_ylabel("gain re DC (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7, loc="lower left")
    top.set_title("Response after trim, five corners (transistors, drawn OTA extracted)", fontsize=9)
    bottom.set_xlim(0, 14)
    bottom.set_ylim(-3, 2)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.axvline(10, color="grey", linewidth=0.5)
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_ylabel("gain re DC (dB)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, loc="lower left")
    bottom.set_title("Passband: selected code at each corner; codes 0 and 15 at tt", fontsize=9)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, os.path.join(outdir, "response.png"), label, "response after trim")


def noise(runs, label, outdir):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for corner in ("tt", "ss_hot"):
        freq, density = read_columns(os.path.join(runs, "noise", corner, "noise_density.dat"))[:2]
        ax.loglog([f / 1e6 for f in freq], [d * 1e9 for d in density], color=COLOURS[corner], label=corner)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output noise (nV/rtHz, differential)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Output noise density at the selected code (.noise)", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, os.path.join(outdir, "noise.png"), label, "output noise density")


def wake(runs, label, outdir):
    cols = read_columns(os.path.join(runs, "tran", "tt", "wake.dat"))
    if len(cols) < 12:
        sys.exit("plots: wake.dat lacks columns (vd, ready, pd, short5, short0, vlead)")
    t = [x * 1e6 for x in cols[0]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, cols[1], color="black", linewidth=0.8, label="outp - outn")
    top.set_ylabel("output (V, differential)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="upper right")
    top.set_title("Wake-up at tt: pd falls, precharge, I6..I1 released, ready (transistors, wake_seq in d_cosim)",
                  fontsize=9)
    for col, name, colour in ((5, "pd", "tab:red"), (7, "short5 (I6)", "tab:blue"),
                              (9, "short0 (I1)", "tab:cyan"), (3, "ready", "tab:green"),
                              (11, "vlead", "tab:orange")):
        bottom.plot(t, cols[col], color=colour, linewidth=0.8, label=name)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=6, loc="center right", ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, os.path.join(outdir, "wake.png"), label, "wake-up waveform")


def model(runs, label, outdir):
    path = os.path.join(runs, "model", "tt", "model_vs_tran.dat")
    cols = read_columns(path)
    if len(cols) < 4 or cols[0][0] != 0:
        sys.exit(f"plots: {path} lacks columns (f, model, transistors, difference) or its DC row")
    freq, model_db, tran_db, difference = cols[:4]
    mhz = [f / 1e6 for f in freq]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(mhz, [d - tran_db[0] for d in tran_db], color="black", label="transistors (ngspice AC)")
    top.plot(mhz, [d - model_db[0] for d in model_db], color="tab:red", linestyle="--",
             label="model (Icarus, stepped sine)")
    top.set_xlim(0, 14)
    top.set_ylim(-20, 2)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axvline(10, color="grey", linewidth=0.5)
    top.set_ylabel("gain re DC (dB)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="lower left")
    top.set_title(f"Model against transistors at tt, selected code; DC gain {model_db[0]:.3f} dB (model), "
                  f"{tran_db[0]:.3f} dB (transistors)", fontsize=8)
    bottom.plot(mhz, difference, color="tab:red", marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.axvline(10, color="grey", linewidth=0.5)
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_ylabel("model - transistors (dB)")
    bottom.grid(True, alpha=0.3)
    bottom.set_title("Difference of the gains re DC, at the model's frequencies", fontsize=8)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, os.path.join(outdir, "model.png"), label, "model against transistors")


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plots.py RUNS LABEL OUTDIR [response noise wake model]")
    runs, label, outdir = sys.argv[1:4]
    which = sys.argv[4:] or ["response", "noise", "wake", "model"]
    for name in which:
        {"response": response, "noise": noise, "wake": wake, "model": model}[name](runs, label, outdir)


if __name__ == "__main__":
    main()
