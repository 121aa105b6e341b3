"""Loop gain on the whole extracted top cell."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .command import fail, print_figures
from .stb import (LoopGainFileError, ResponseError, check_operating_point, figures,
                  read_loop_gain, with_predicted_overshoot)

BODY = Path(__file__).resolve().parents[2] / "benches" / "stb_top.sp"
TOP = "frontend"
OPENED = "frontend_opened"
GATE_LINE = "pg"
OPENED_DRAIN = "pg_amp"
SECOND_STAGE_GATE = "xamp_go"
SECOND_STAGE_MODEL = "sky130_fd_pr__nfet_01v8"
FIGURE_LINE = re.compile(r"^\s*(overshoot_pct|offset_mv|headroom_v)\s*=\s*(\S+)\s*$")


class NetlistError(Exception):
    """The top cell cannot be opened at the second stage's drain."""


def open_loop(netlist: str) -> str:
    """The netlist with the top cell renamed and its second-stage drain brought out as PG_AMP.

    Only the drain moves: the gate line's wiring and every other device on it stay on the
    mirror's side, as in the stb bench.
    """
    lines = netlist.splitlines()
    header = [i for i, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", TOP]]
    if len(header) != 1:
        raise NetlistError(f"{len(header)} subcircuits named {TOP}, exactly one needed")
    start = header[0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {TOP} has no .ends")

    # Find the second stage's fingers among the top cell's own devices
    # Magic may list a finger's drain as its source, so either side can be the gate line.
    fingers = []
    for i in range(start + 1, end):
        words = lines[i].split()
        if (len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() == SECOND_STAGE_MODEL
                and words[2].lower() == SECOND_STAGE_GATE
                and GATE_LINE in (words[1].lower(), words[3].lower())):
            fingers.append(i)
    if not fingers:
        raise NetlistError(f"no {SECOND_STAGE_MODEL} with gate {SECOND_STAGE_GATE} on {GATE_LINE} "
                           f"in {TOP}: the command runs on the flat extracted top cell only")

    # Move each finger's end on the gate line to the opened drain
    for i in fingers:
        words = lines[i].split()
        side = 1 if words[1].lower() == GATE_LINE else 3
        if words[4 - side].lower() != "vss":
            raise NetlistError(f"{TOP}: {words[0]} has gate {SECOND_STAGE_GATE} but runs from "
                               f"{GATE_LINE} to {words[4 - side]}, not to VSS")
        words[side] = OPENED_DRAIN
        lines[i] = " ".join(words)
    subckt = lines[start].split()
    subckt[1] = OPENED
    lines[start] = " ".join(subckt + [GATE_LINE, OPENED_DRAIN])
    return "\n".join(lines) + "\n"


def write_deck(folder: Path, header: Path, opened: Path) -> Path:
    deck = folder / "run.sp"
    deck.write_text(f"* stb_top: loop gain of the whole extracted top cell\n"
                    f".include {header}\n"
                    f".include {opened}\n"
                    f"{BODY.read_text()}"
                    f".end\n")
    return deck


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.analysis.stb_top",
        description="Run by signoff as a command bench: open the extracted top cell's bias loop "
                    "at the second stage's drain, inject there and print its margins.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        return fail("stb_top", f"{missing.args[0]} is not set: signoff runs this command")

    # Open the loop in a copy of the netlist
    try:
        opened = folder / "opened.spice"
        opened.write_text(open_loop(netlist.read_text()))
    except (OSError, NetlistError) as error:
        return fail("stb_top", str(error))
    print(f"stb_top: opened {TOP} at its second stage's drain", file=sys.stderr)

    # Simulate
    deck = write_deck(folder, header, opened)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return fail("stb_top", f"ngspice exit {done.returncode}, see {folder / 'ngspice.log'}")
    printed = {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, done.stdout.splitlines())
               if match}
    if "overshoot_pct" not in printed:
        return fail("stb_top", f"ngspice printed no overshoot_pct, see {folder / 'ngspice.log'}")

    # Judge the loop gain as the stb bench's post does
    try:
        check_operating_point(folder / "operating_point.txt")
        loop = read_loop_gain(folder / "loop_gain.txt")
        results = printed | figures(loop)
    except (LoopGainFileError, ResponseError) as error:
        return fail("stb_top", str(error))
    results = with_predicted_overshoot(results, loop, "stb_top", folder / "loop_gain.txt")
    return print_figures(results)


if __name__ == "__main__":
    sys.exit(main())
