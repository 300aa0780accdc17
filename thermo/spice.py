"""Run ngspice decks for the tools, under signoff's header or the kit's own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_{res}", "CAP": "cap_{cap}", "HBT": "hbt_{hbt}", "DIO": "dio_{diode}"}


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def header(process="tt", res="typ", cap="typ", hbt="typ", temp=27.0, vdd=3.3, vddd=1.2):
    """Model cards of one corner, for runs outside signoff."""
    folder = kit() / "libs.tech/ngspice/models"
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {folder}/corner{name}.lib {section.format(process=process, res=res, cap=cap, hbt=hbt, diode=diode)}"
             for name, section in SECTIONS.items()]
    lines += [".option reltol=1e-4 method=gear", f".temp {temp}", f".param vdd={vdd}", f".param vddd={vddd}"]
    return "\n".join(lines) + "\n"


def signoff_inputs():
    """The header and netlist that signoff hands a command bench, or None outside signoff."""
    if "SIGNOFF_HEADER" not in os.environ:
        return None
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def run(deck, folder, name, minutes=10):
    """Write and run a deck in its own folder; return the log. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # the kit's start-up file loads the OSDI models
        shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("set num_threads=1\n")
        environment |= {"PDK": "ihp-sg13g2", "PDK_ROOT": str(kit().parent)}
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed on {path}: {problems[:3] or 'exit code ' + str(done.returncode)}")
    return log


def without_self_heating(netlist):
    """The cells with every npn13G2 at selft=0.

    Near zero current and cold, the kit's self-heating model returns NaN (QR of the core
    at power-up at ss_cold), and one NaN stops a run. Only the conversion and powerdown
    benches take this. It lowers the core's dVBE by about 0.1 %, which moved the fast
    reading at tt by one count (doc/notes/stall.md), and it changes nothing in
    power-down, where no npn13G2 carries current.
    """
    return re.sub(r"(?im)^(x\S*\s.*\snpn13G2\b.*)$", r"\1 selft=0", netlist)
