import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


def is_mb(words):
    drain, gate, source, body, model = (word.upper() for word in words[1:6])
    return model == "SG13_HV_PMOS" and gate == "GB" and "VLO" in (drain, source)


def main():
    root = Path(__file__).resolve().parent.parent
    run = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()

    # MB's gate onto a net of its own (GB_MB), since a deck can't open a net inside bias; the
    # deck's probe sources join it back to GB, and nothing else in the netlist changes. Extraction
    # renames devices, so MB is found by its terminals: the hv PMOS with its gate on GB and VLO on
    # one side. Magic does not keep drain and source apart, so VLO may be either.
    inside = False
    found = []
    out = []
    for line in cells:
        words = line.split()
        if words[:2] == [".subckt", "bias"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) >= 6 and words[0][0] in "Xx" and is_mb(words):
            words[2] = "GB_MB"
            line = " ".join(words)
            found.append(words[0])
        out.append(line)
    if len(found) != 1:
        sys.exit(f"vloloop: expected one device in bias with its gate on GB, VLO on its drain and "
                 f"model sg13_hv_pmos (MB), found {len(found)}: {' '.join(found)}")

    (run / "cells_probe.spice").write_text("\n".join(out) + "\n")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    if header != (run / "header.spice").resolve():
        shutil.copy(header, run / "header.spice")
    shutil.copy(root / "benches" / "vloloop.sp", run / "vloloop.sp")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, run / ".spiceinit")

    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "vloloop.sp"], cwd=run, env=env,
                          capture_output=True, text=True)
    (run / "vloloop.log").write_text(done.stdout + done.stderr)

    figures = [l for l in done.stdout.splitlines() if re.match(r"^\w+ = \S+$", l)]
    errors = [l for l in done.stdout.splitlines() if l.startswith("error:")]
    for line in figures:
        print(line)
    for line in errors:
        print(line, file=sys.stderr)
    if done.returncode != 0 or errors or not any(l.startswith("phase_margin_deg") for l in figures):
        sys.exit(f"vloloop: ngspice failed (exit {done.returncode}); see {run / 'vloloop.log'}")


if __name__ == "__main__":
    main()
