"""Datasheet curves from bench runs: python3 -m balqua.plots --pixel RAW --holdoff CORNER=RAW ... OUTDIR."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from balqua import measure  # noqa: E402
from balqua.post import CODE_STEP, HOLDOFF_FIXED, PHOTON_LEVEL, holdoff  # noqa: E402
from balqua.raw import read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DRAWN = "every block extracted"


def _save(figure, path):
    # keeps each PNG well under 60 kB
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)


def pixel_plot(record, path, note):
    time = record["time"]
    photon = measure.crossing(time, record["ph"], PHOTON_LEVEL, "rise", what="photon")
    window = (time > photon - 1e-9) & (time < photon + 11e-9)
    ns = (time[window] - photon) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.67, 5))
    top.plot(ns, record["anode"][window], label="anode (2T)")
    top.plot(ns, record["cathode"][window] - 6, label="cathode - 6 V")
    top.plot(ns, record["qg"][window], "--", label="quench gate")
    top.plot(ns, record["rg"][window], ":", label="reset gate")
    top.plot(ns, record["swg"][window] - 5, "-.", label="switch gate - 5 V")
    top.set_ylabel("V")
    top.set_xlabel("time from photon (ns)")
    top.legend(loc="upper right", fontsize=7)
    bottom.plot(ns, record["avalanche"][window] * 1e3, label="2T")
    bottom.plot(ns, record["avalanche_ref"][window] * 1e3, label="1T reference")
    bottom.set_ylabel("avalanche current (mA)")
    bottom.set_xlabel("time from photon (ns)")
    bottom.set_xlim(-0.2, 1.5)
    bottom.legend(fontsize=7)
    figure.suptitle("One detection at code 3", fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    _save(figure, path)


def _nominal(codes):
    return (HOLDOFF_FIXED + CODE_STEP * codes) * 1e9


def _band(axis, codes):
    nominal = _nominal(codes)
    axis.fill_between(codes, nominal * 0.75, nominal * 1.25, color="0.9", label="nominal +-25%")
    axis.plot(codes, nominal, "k--", lw=1, label="2 ns + code x 8/7 ns")


def holdoff_plot(record, path, note):
    figures = holdoff(record)
    codes = np.arange(8)
    figure, axis = plt.subplots(figsize=(5, 3.5))
    _band(axis, codes)
    axis.plot(codes, [figures[f"code{code}_ns"] for code in codes], "o-", label="measured")
    axis.set_xlabel("code")
    axis.set_ylabel("hold-off (ns)")
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    _save(figure, path)


def holdoff_corners_plot(records, path, note):
    """Hold-off against code at each corner, and its error against nominal."""
    codes = np.arange(8)
    nominal = _nominal(codes)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.67, 4.44), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    _band(top, codes)
    bottom.axhspan(-25, 25, color="0.9")
    for corner, record in records.items():
        figures = holdoff(record)
        measured = np.array([figures[f"code{code}_ns"] for code in codes])
        top.plot(codes, measured, "o-", ms=3, lw=1, label=corner)
        bottom.plot(codes, (measured / nominal - 1) * 100, "o-", ms=3, lw=1)
    top.set_ylabel("hold-off (ns)", fontsize=8)
    top.legend(fontsize=7, ncol=2)
    bottom.axhline(0, color="0.6", lw=0.8)
    bottom.set_xlabel("code", fontsize=8)
    bottom.set_ylabel("error (%)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path)


def _corner_raw(text):
    corner, equals, raw = text.partition("=")
    if not equals or corner not in CORNERS:
        raise argparse.ArgumentTypeError(f"expected CORNER=RAW with a corner of {', '.join(CORNERS)}: {text!r}")
    return corner, Path(raw)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m balqua.plots")
    parser.add_argument("--pixel", type=Path, required=True, help="pixel.raw of the pixel bench at tt")
    parser.add_argument("--holdoff", type=_corner_raw, action="append", required=True,
                        help="CORNER=RAW of the holdoff bench, once per corner")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    runs = dict(args.holdoff)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing or len(runs) != len(args.holdoff):
        parser.error(f"one holdoff run a corner is needed, missing {', '.join(missing) or 'none'}")
    records = {corner: read_raw(runs[corner]) for corner in CORNERS}

    pixel_plot(read_raw(args.pixel), args.folder / "pixel_tt.png",
               f"make plots: signoff sim pixel --corner tt, {DRAWN}")
    holdoff_plot(records["tt"], args.folder / "holdoff_tt.png",
                 f"make plots: signoff sim holdoff --corner tt --samples 0,\n{DRAWN}")
    holdoff_corners_plot(records, args.folder / "holdoff_corners.png",
                         f"make plots: signoff sim holdoff --corner CORNER --samples 0 at each corner, {DRAWN}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
