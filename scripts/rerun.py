"""Copies of a run folder that signoff prepared, changed and run again with ngspice"""

import os
import re
import shutil
import subprocess


def copy_run(base, folder, xtrtol="keep"):
    """Copy a run folder with its init file; xtrtol None drops the setting, a number replaces it."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(base, folder, symlinks=True)

    # signoff keeps the init file two levels above the run folder
    lines = (base.parents[2] / "spice" / ".spiceinit").read_text().splitlines()
    if xtrtol != "keep":
        lines = [line for line in lines if not line.startswith("set xtrtol")]
        if xtrtol is not None:
            lines.append(f"set xtrtol={xtrtol}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder):
    """Run ngspice in folder; return its exit code and every error line of its log."""
    print(f"rerun: running {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, HOME=str(folder.resolve())))
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"error|time reversal", line, re.I)]
    return result.returncode, errors
