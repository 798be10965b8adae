"""Configurations for runs outside CI.

python3 -m balqua.config FOLDER [--source CONFIG] [--crossings] [--bench NAME DECK POST]...
writes FOLDER/records.toml and FOLDER/records.limits.toml from a sign-off configuration
(signoff/balqua.toml unless --source says otherwise), with its benches and cells, no rows
and no faults, at the locked corners or at the crossings. signoff sim knows only the
corners of its configuration, and CI runs every configuration in signoff/, so these never
go there.
"""

import argparse
import re
import sys
from pathlib import Path

SOURCE = Path("signoff/balqua.toml")
LIMITS = Path("signoff/balqua.limits.toml")

# Crossings that the specification's ranges allow outside the locked corners. The
# kit ties res and cap together, so passives high or low go with cap.
CROSSINGS = {
    "ss_5v5_cold_high": ("ss", 5.5, -20, "high"),
    "ff_4v5_hot_low": ("ff", 4.5, 85, "low"),
    "ff_5v5_cold_high": ("ff", 5.5, -20, "high"),
    "sf_4v5_cold": ("sf", 4.5, -20, "high"),
    "fs_5v5_hot": ("fs", 5.5, 85, "low"),
}
PARAMS = "{vk = 10.0, vkl = 5.0, vq = 4.0}"


def tables(text):
    """Split TOML text into (header, body) pieces at each table line."""
    pieces = []
    header, body = "", []
    for line in text.splitlines():
        if re.match(r"\s*\[", line):
            pieces.append((header, body))
            header, body = line.strip(), []
        else:
            body.append(line)
    pieces.append((header, body))
    return pieces


def corners(crossings):
    if not crossings:
        return "\n".join("\n".join([header] + body) for header, body in tables(LIMITS.read_text())
                         if header == "[[corner]]")
    blocks = []
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        blocks.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                      f'res = "{passives}"\ncap = "{passives}"\nparams = {PARAMS}\n')
    return "\n".join(blocks)


def write(folder, crossings, benches, source=SOURCE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "records.limits.toml"
    limits.write_text('kind = "models"\nkit = "sky130"\n\n[models]\n'
                      'no_liberty = "runs outside CI, recorded in the datasheet"\n\n' + corners(crossings) + "\n")

    kept = []
    for header, body in tables(Path(source).read_text()):
        if header in ("[[spec]]", "[[fault]]"):
            continue
        if header == "":
            body = [line for line in body if not line.startswith("include")]
        kept.append("\n".join(([header] if header else []) + body))
    text = f'include = "{limits}"\n' + "\n".join(kept)
    for name, deck, post in benches:
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n' + (f'post = "{post}"\n' if post else "")
    (folder / "records.toml").write_text(text)
    return folder / "records.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m balqua.config")
    parser.add_argument("folder")
    parser.add_argument("--source", default=str(SOURCE))
    parser.add_argument("--crossings", action="store_true")
    parser.add_argument("--bench", nargs=3, action="append", default=[], metavar=("NAME", "DECK", "POST"))
    args = parser.parse_args(argv)
    print(write(args.folder, args.crossings, args.bench, args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
