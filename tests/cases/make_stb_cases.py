"""Loop-gain test files for the stb post-processing."""
from __future__ import annotations

import argparse
import math
import struct
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

CASES = Path(__file__).resolve().parent
COLUMNS = ("frequency", "t_re", "t_im")
POINTS_PER_DECADE = 20
HAND_GAIN = 4.0
HAND_POLE_HZ = 100e3
ROW_HZ = 100e3


# Transfer functions

def poles(frequency, pole_hz, count=1):
    return 1.0 / (1.0 + 1j * frequency / pole_hz) ** count


def zeros(frequency, zero_hz, count=1):
    return (1.0 + 1j * frequency / zero_hz) ** count


def right_half_plane_zeros(frequency, zero_hz, count=1):
    return (1.0 - 1j * frequency / zero_hz) ** count


def resonance(frequency, pole_hz, quality):
    s = 1j * frequency / pole_hz
    return 1.0 / (1.0 + s / quality + s * s)


def three_poles(gain, pole_hz=HAND_POLE_HZ, turn_deg=0.0):
    return lambda f: gain * np.exp(-1j * np.radians(turn_deg)) * poles(f, pole_hz, 3)


def bump(lag_lead):
    """A dominant pole, a resonant bump up to 100 MHz and, if asked, a lag-lead at 20 to 200 kHz."""
    def t(f):
        loop = (1e3 * poles(f, 100.0) * zeros(f, 2e6, 2) * resonance(f, 100e6, 1.0)
                * poles(f, 300e6) * poles(f, 1e9))
        if lag_lead:
            loop = loop * 10.0 * poles(f, 20e3) * zeros(f, 200e3)
        return loop
    return t


def lead(far_pole_hz):
    """A dominant pole, a triple zero that lifts |T| back through 1, three poles at 3 MHz, two far ones."""
    return lambda f: (10.0 * poles(f, 1e3) * zeros(f, 100e3, 3) * poles(f, 3e6, 3)
                      * poles(f, far_pole_hz, 2))


def crossovers(upper_pole_hz):
    """A dominant pole, a double right-half-plane zero at 1 MHz, four poles above it."""
    return lambda f: (1e3 * poles(f, 10.0) * right_half_plane_zeros(f, 1e6, 2)
                      * poles(f, upper_pole_hz, 4))


def two_poles(f):
    return 100.0 * poles(f, 1e3) * poles(f, 1e6)


def all_poles(gain, *pole_hz):
    def t(f):
        loop = gain * np.ones_like(f, dtype=complex)
        for pole in pole_hz:
            loop = loop * poles(f, pole)
        return loop
    return t


# Grids

def grid(lowest_hz=1.0, highest_hz=1e10, per_decade=POINTS_PER_DECADE):
    """Log-spaced rows, each frequency rounded as the file prints it."""
    count = round(math.log10(highest_hz / lowest_hz) * per_decade)
    exact = lowest_hz * 10.0 ** (np.arange(count + 1) / per_decade)
    return np.array([float(f"{f:.8e}") for f in exact])


# Exact crossings

def exact_crossings(t, lowest_hz=1.0, highest_hz=1e10):
    """Unity and -180 - k 360 deg crossings of T itself, by root finding on a fine grid."""
    f = np.logspace(math.log10(lowest_hz), math.log10(highest_hz), 20001)
    response = t(f)
    magnitude = np.abs(response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    unity, crossover = [], []
    for i in range(len(f) - 1):
        if (magnitude[i] >= 1.0) != (magnitude[i + 1] >= 1.0):
            root = brentq(lambda x: abs(t(x)) - 1.0, f[i], f[i + 1], xtol=1e-12, rtol=1e-14)
            unity.append((root, 180.0 - abs(_phase_near(t, root, f[i], phase[i]))))
        turns = np.floor((phase[i:i + 2] - 180.0) / 360.0)
        if turns[0] != turns[1]:
            level = 180.0 + 360.0 * max(turns)
            root = brentq(lambda x: _phase_near(t, x, f[i], phase[i]) - level, f[i], f[i + 1],
                          xtol=1e-12, rtol=1e-14)
            crossover.append((root, -20.0 * math.log10(abs(t(root)))))
    return unity, crossover


def report_crossings(t):
    unity, crossover = exact_crossings(t)
    for f, margin in unity:
        print(f"  unity gain at {f / 1e3:.6f} kHz, phase margin {margin:.4f} deg")
    for f, margin in crossover:
        print(f"  phase crossover at {f / 1e3:.6f} kHz, gain margin {margin:.4f} dB")


def _phase_near(t, f, reference_hz, reference_deg):
    return reference_deg + math.degrees(np.angle(t(f) / t(reference_hz)))


# Exact step response

def closed_loop(gain, *pole_hz):
    """Denominator D of H = T/(1+T) = gain / D for T = gain / prod(1 + s/wi), s in rad/s."""
    denominator = np.poly1d([1.0])
    for pole in pole_hz:
        denominator = denominator * np.poly1d([1.0 / (2.0 * math.pi * pole), 1.0])
    return denominator + gain


def exact_overshoot(gain, *pole_hz):
    """Overshoot in percent of the step of gain / D, from y(t) = H(0) + sum gain e^(p t) / (p D'(p))."""
    denominator = closed_loop(gain, *pole_hz)
    roots = denominator.roots
    slope = denominator.deriv()
    final = gain / (1.0 + gain)
    residues = gain / (roots * slope(roots))

    def response(t):
        return final + np.real(np.exp(np.multiply.outer(t, roots)) @ residues)

    # Search 50 time constants of the slowest closed-loop pole, then refine the peak
    span = 50.0 / min(-roots.real)
    times = np.linspace(0.0, span, 200001)
    k = int(np.argmax(response(times)))
    if k == 0 or k == len(times) - 1:
        return 0.0
    peak = minimize_scalar(lambda t: -response(t), bounds=(times[k - 1], times[k + 1]),
                           method="bounded", options={"xatol": 1e-9 * span})
    return max(0.0, 100.0 * (-peak.fun - final) / final)


# Writing

def wrdata(frequency, response, header=COLUMNS, extra=None):
    """Text as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    columns = {"frequency": frequency, "t_re": response.real, "t_im": response.imag}
    if extra:
        columns.update(extra)
    lines = ["".join(f" {name:<15}" for name in header)]
    for row in range(len(frequency)):
        lines.append("".join(f"{columns[name][row]: .8e} " for name in header))
    return "\n".join(lines) + "\n"


def table(t, frequency):
    """Frequencies and T as the file prints them."""
    response = t(frequency)
    return frequency, np.array([complex(float(f"{z.real:.8e}"), float(f"{z.imag:.8e}"))
                                for z in response])


def write(folder, name, text):
    path = folder / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    print(f"wrote {name}")


def spoil(lines, row, column, change):
    """A copy of lines with one field changed, counting the header as row 0."""
    lines = list(lines)
    fields = lines[row].split()
    fields[column] = change(fields[column])
    lines[row] = "".join(f"{value:>15} " for value in fields)
    return lines


def joined(lines):
    return "\n".join(lines) + "\n"


# Cases

def main(folder=CASES):
    bench = grid()
    small = grid(1e3, 1e7)

    # Write responses with figures
    pm_over, pm_under = (three_poles(_pm_gain(pm), ROW_HZ / _pm_ratio(pm)) for pm in (60.01, 59.99))
    gm_over, gm_under = (three_poles(_gm_gain(gm), ROW_HZ / math.sqrt(3.0)) for gm in (10.01, 9.99))
    analytic = {
        "stb_hand.txt": three_poles(HAND_GAIN),
        "stb_pm_over.txt": pm_over,
        "stb_pm_under.txt": pm_under,
        "stb_gm_over.txt": gm_over,
        "stb_gm_under.txt": gm_under,
        "stb_bump_first_worse.txt": bump(lag_lead=True),
        "stb_bump_last_worse.txt": bump(lag_lead=False),
        "stb_crossover_first_worse.txt": crossovers(20e6),
        "stb_crossover_last_worse.txt": crossovers(100e6),
        "stb_wrapped.txt": three_poles(20.0),
        "stb_lead_worst.txt": lead(3e9),
        "stb_lead_not_worst.txt": lead(1e9),
    }
    for name, t in analytic.items():
        write(folder, name, wrdata(*table(t, bench)))
        report_crossings(t)

    # Write closed loops with a known step response
    stepped = {
        "stb_second_order_ringing.txt": (1000.0, 1e3, 100e3),
        "stb_second_order_damped.txt": (3.0, 100e3, 100e3),
        "stb_overdamped.txt": (2.0, 10e3, 1e6, 100e6),
        "stb_barely_stable.txt": (_pm_gain(1.0),) + (ROW_HZ / _pm_ratio(1.0),) * 3,
        "stb_barely_unstable.txt": (_pm_gain(-1.0),) + (ROW_HZ / _pm_ratio(-1.0),) * 3,
    }
    for name, (gain, *pole_hz) in stepped.items():
        t = all_poles(gain, *pole_hz)
        write(folder, name, wrdata(*table(t, bench)))
        report_crossings(t)
        roots = closed_loop(gain, *pole_hz).roots
        if np.all(roots.real < 0.0):
            poles_khz = ", ".join(f"{root / (2e3 * math.pi):.4f}" for root in sorted(roots, key=abs))
            print(f"  closed-loop poles {poles_khz} kHz x 2 pi, "
                  f"overshoot {exact_overshoot(gain, *pole_hz):.6f} %")
        else:
            print("  closed loop unstable")
    overshoot = exact_overshoot(HAND_GAIN, HAND_POLE_HZ, HAND_POLE_HZ, HAND_POLE_HZ)
    print(f"stb_hand.txt: step overshoot {overshoot:.6f} %")

    frequency, response = table(three_poles(HAND_GAIN), bench)
    extra = {"t_mag": np.abs(response)}
    write(folder, "stb_columns_reordered.txt",
          wrdata(frequency, response, ("t_im", "frequency", "t_mag", "t_re"), extra))

    # Write the edges of each refusal
    ten = grid(1e4, 1e6, 4.5)
    write(folder, "stb_ten_rows.txt", wrdata(*table(three_poles(HAND_GAIN), ten)))
    write(folder, "stb_nine_rows.txt", wrdata(*table(three_poles(HAND_GAIN), ten[:9])))
    write(folder, "stb_gain_above_one.txt", wrdata(*table(three_poles(1.001), small)))
    write(folder, "stb_no_gain.txt", wrdata(*table(three_poles(0.999), small)))
    start_lag = 3.0 * math.degrees(math.atan(small[0] / HAND_POLE_HZ))
    write(folder, "stb_dc_phase_inside.txt",
          wrdata(*table(three_poles(HAND_GAIN, turn_deg=89.9 - start_lag), small)))
    write(folder, "stb_dc_phase_outside.txt",
          wrdata(*table(three_poles(HAND_GAIN, turn_deg=90.1 - start_lag), small)))
    write(folder, "stb_positive_feedback.txt", wrdata(*table(three_poles(-HAND_GAIN), small)))
    write(folder, "stb_ends_above_unity.txt",
          wrdata(*table(three_poles(HAND_GAIN), small[small < 115e3])))
    write(folder, "stb_ends_before_crossover.txt",
          wrdata(*table(three_poles(HAND_GAIN), small[small < 160e3])))
    write(folder, "stb_two_poles.txt", wrdata(*table(two_poles, grid(1e3, 1e9))))

    # Damage the first twelve rows of the hand case, one way per file
    frequency, response = table(three_poles(HAND_GAIN), small[:12])
    hand = wrdata(frequency, response).splitlines()
    zero = "0.00000000e+00"
    write(folder, "stb_empty.txt", "")
    packed = np.column_stack([frequency, response.real, response.imag]).ravel()
    write(folder, "stb_binary.txt", struct.pack(f"<{packed.size}d", *packed))
    write(folder, "stb_garbled.txt", joined(["simulation interrupted", "no convergence in ac",
                                             "  frequency sweep aborted at 1.2e+05"]))
    write(folder, "stb_no_header.txt", joined(hand[1:]))
    write(folder, "stb_missing_column.txt", joined(" ".join(line.split()[:2]) for line in hand))
    write(folder, "stb_repeated_column.txt", joined([hand[0].replace("t_im", "t_re")] + hand[1:]))
    short_row = list(hand)
    short_row[4] = " ".join(short_row[4].split()[:2])
    write(folder, "stb_short_row.txt", joined(short_row))
    long_row = list(hand)
    long_row[4] = long_row[4] + " " + zero
    write(folder, "stb_long_row.txt", joined(long_row))
    write(folder, "stb_nan.txt", joined(spoil(hand, 2, 1, lambda _: "nan")))
    write(folder, "stb_text_field.txt", joined(spoil(hand, 2, 0, lambda field: field + "Hz")))
    repeated = list(hand)
    repeated[4] = repeated[3]
    write(folder, "stb_not_increasing.txt", joined(repeated))
    write(folder, "stb_zero_frequency.txt", joined(spoil(hand, 1, 0, lambda _: zero)))
    zero_row = spoil(spoil(hand, 5, 1, lambda _: zero), 5, 2, lambda _: zero)
    write(folder, "stb_zero_row.txt", joined(zero_row))


def _pm_ratio(pm_deg):
    """Unity-gain frequency over the pole frequency for a phase margin pm_deg."""
    return math.tan(math.radians((180.0 - pm_deg) / 3.0))


def _pm_gain(pm_deg):
    return (1.0 + _pm_ratio(pm_deg) ** 2) ** 1.5


def _gm_gain(gm_db):
    return 8.0 * 10.0 ** (-gm_db / 20.0)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write the stb_*.txt loop-gain test files.")
    parser.add_argument("folder", nargs="?", type=Path, default=CASES,
                        help="where to write them (default: beside this script)")
    main(parser.parse_args().folder)
