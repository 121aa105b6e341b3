"""Temperature coefficient of res_xhigh_po in ngspice."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.conftest import kit_file

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"   # under $PDK_ROOT
CORNER = "tt"
DEVICE = "sky130_fd_pr__res_xhigh_po"       # the scalable card
SEGMENT = "sky130_fd_pr__res_xhigh_po_0p69"  # the fixed-width segment: pins r0 r1 sub
BODY = "rbody"                               # the card's body resistor (heads: rend1, rend2)
CARD_TERMS = ("tc1", "tc2", "tnom")
LENGTH_UM = 20
TEMPS_C = (-40, 27, 125)
NOMINAL_C = 27
FORCE_V = 0.1          # keeps the body's voltage coefficient at a few ppm
TIMEOUT_S = 120        # the run takes about 7 s, nearly all of it loading the models
CARD_TOLERANCE = 0.01
FLAT_TOLERANCE = 0.005


def resistance_name(temp_c: int) -> str:
    return f"r_{'m' if temp_c < 0 else ''}{abs(temp_c)}c"



def logical_lines(path: Path) -> list[str]:
    """SPICE lines of a file, comments dropped and '+' continuations joined."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def section_files(library: Path, section: str) -> list[Path]:
    """The files that `.lib LIB SECTION` includes, in order."""
    files: list[Path] = []
    inside = False
    for line in logical_lines(library):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and words[1:] == [section]:
            inside = True
        elif inside and keyword == ".endl":
            return files
        elif inside and keyword == ".include":
            files.append(library.parent / words[1].strip("\"'"))
    pytest.fail(f"{library}: no complete section '.lib {section}' ... '.endl'")


def body_card(library: Path) -> dict[str, str]:
    """tc1, tc2 and tnom of the xhigh_po body's model card, as the corner's files write them.

    The body is a behavioural resistor, r = {expression in v(t1, t2) and v(sub, r1)}, and
    ngspice leaves the card's tc1 and tc2 out of it.
    """
    for path in section_files(library, CORNER):
        if not path.is_file():
            pytest.fail(f"'.lib {CORNER}' of {library} includes a missing file: {path}")
        lines = logical_lines(path)
        heads = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", DEVICE]]
        if not heads:
            continue
        ends = [i for i, line in enumerate(lines) if i > heads[0] and line.lower().split()[0] == ".ends"]
        if not ends:
            pytest.fail(f"{path}: subcircuit {DEVICE} has no .ends")
        subckt = lines[heads[0]:ends[0]]
        body = [line.split() for line in subckt if line.split()[0].lower() == BODY]
        if len(body) != 1 or len(body[0]) < 4:
            pytest.fail(f"{path}: {DEVICE} has no single body resistor '{BODY} n1 n2 model'")
        model = body[0][3].lower()
        cards = [line for line in subckt if line.lower().split()[:3] == [".model", model, "r"]]
        if len(cards) != 1:
            pytest.fail(f"{path}: {DEVICE} has no single resistor card '.model {model} r'")
        terms = {name.lower(): value for name, value in
                 re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)", cards[0].split(None, 3)[3])}
        missing = [term for term in CARD_TERMS if term not in terms]
        if missing:
            pytest.fail(f"{path}: the card {model} of {DEVICE} gives no {', '.join(missing)}")
        return {term: terms[term] for term in CARD_TERMS}
    pytest.fail(f"no file of '.lib {library} {CORNER}' defines {DEVICE}")


def deck(library: Path, card: dict[str, str]) -> str:
    """One segment at each temperature, and the card's terms evaluated at the corner."""
    runs = "\n".join(f"set temp = {temp}\nop\nlet {resistance_name(temp)} = v(r0) / (-i(vforce))\n"
                     f"print {resistance_name(temp)}" for temp in TEMPS_C)
    card_params = "\n".join(f".param card_{term} = {card[term]}\n"
                            f"Vcard_{term} card_{term} 0 {{card_{term}}}" for term in CARD_TERMS)
    card_prints = "\n".join(f"let {term} = v(card_{term})" for term in CARD_TERMS)
    return f"""res_xhigh_po_0p69 segment over temperature
.lib {library} {CORNER}
* the body card's temperature terms, evaluated with the corner's parameters
{card_params}
* substrate on the grounded end, where the card's substrate term is neutral
Vforce r0 0 {FORCE_V}
Xsegment r0 0 0 {SEGMENT} l={LENGTH_UM}
.control
{runs}
{card_prints}
print {' '.join(CARD_TERMS)}
.endc
.end
"""


def simulate(text: str, folder: Path) -> dict[str, float]:
    """Run the deck in its own folder and return every 'name = value' that it prints."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    (folder / "segment.cir").write_text(text)
    try:
        run = subprocess.run([ngspice, "-b", "segment.cir"], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within {TIMEOUT_S} s in {folder}")
    log = run.stdout + run.stderr
    (folder / "segment.log").write_text(log)
    errors = re.findall(r"(?im)^[ \t]*(?:error|fatal)\b.*$", log)
    if run.returncode or errors:
        pytest.fail(f"ngspice failed (exit {run.returncode}) in {folder}: {errors[:3]}")
    values: dict[str, float] = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            pytest.fail(f"ngspice printed '{name} = {value}', not a number ({folder / 'segment.log'})")
    wanted = [resistance_name(temp) for temp in TEMPS_C] + list(CARD_TERMS)
    missing = [name for name in wanted if name not in values]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)} ({folder / 'segment.log'})")
    return values


@pytest.fixture(scope="module")
def segment(tmp_path_factory) -> dict[str, float]:
    library = kit_file(MODEL_LIBRARY)
    return simulate(deck(library, body_card(library)), tmp_path_factory.mktemp("xhigh_po_tc"))


def ratios_to_nominal(segment: dict[str, float]) -> dict[int, float]:
    nominal = segment[resistance_name(NOMINAL_C)]
    return {temp: segment[resistance_name(temp)] / nominal for temp in TEMPS_C if temp != NOMINAL_C}


# Expect only the comparison to fail. A run that fails or prints nothing is an error
# (pytest.fail), never an xfail.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="ngspice drops res_xhigh_po's temperature coefficient, so the "
                          "simulated Rb is flat over temperature")
def test_xhigh_po_follows_its_card_temperature_coefficient(segment):
    """R(-40 C)/R(27 C) and R(125 C)/R(27 C) within 1 % of the body card's quadratic.

    The card's quadratic is taken about its own tnom of 25 C, which ngspice honours (only
    tref, as on the metal cards, is dropped). Its value at 27 C is 0.995 at tt, so the
    ratio is the quadratic at T over the quadratic at 27 C. The heads' own TC moves the
    ratios by less than 0.1 %, so the body's card stands for the whole segment.
    """
    tc1, tc2, tnom = (segment[term] for term in CARD_TERMS)

    def card(temp_c: float) -> float:
        return 1 + tc1 * (temp_c - tnom) + tc2 * (temp_c - tnom) ** 2

    expected = {temp: card(temp) / card(NOMINAL_C) for temp in TEMPS_C if temp != NOMINAL_C}
    assert ratios_to_nominal(segment) == pytest.approx(expected, rel=CARD_TOLERANCE)


def test_xhigh_po_is_flat_over_temperature_in_ngspice(segment):
    """R(-40 C) and R(125 C) within 0.5 % of R(27 C), as ngspice simulates today.

    Only the two heads follow temperature, and they are about 0.3 % of R at this length.
    This fails the day ngspice applies the card's TC, and the xfail above then passes as
    well (a strict XPASS), so both must be revisited together.
    """
    flat = {temp: 1.0 for temp in TEMPS_C if temp != NOMINAL_C}
    assert ratios_to_nominal(segment) == pytest.approx(flat, abs=FLAT_TOLERANCE)
