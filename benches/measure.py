"""Figures computed from simulation results."""
import math
from pathlib import Path


def grid_levels(vdd):
    """The eight DC inputs of the grid, 4% to 96% of the supply."""
    return [(0.04 + k * 0.92 / 7) * vdd for k in range(8)]


def fit_error_lsb(inputs, codes):
    """Largest distance in LSB of a code from the least-squares line through all codes."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise ValueError("a line fit needs at least three inputs, each with one code")
    offset, slope = line_fit(inputs, codes)
    return max(abs(float(y) - (offset + slope * float(x))) for x, y in zip(inputs, codes))


def estimate_code(code):
    """Estimate E that the frame stores after a conversion."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} is outside 0 to 1023")
    return 128 * (code >> 7) + 64


def worst(values, key=abs):
    """The value of largest magnitude, whatever the order it arrives in."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=key)


def staircase_offset_mv(decisions, steps_mv):
    """Offset where the decisions flip from VH above (+1) to VH below (-1) along a rising staircase."""
    if len(decisions) != len(steps_mv) or len(decisions) < 2:
        raise ValueError("one decision is needed for each staircase step")
    if any(d not in (1, -1) for d in decisions):
        raise ValueError("an evaluation gave no decision")
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1 or decisions[0] != 1:
        raise ValueError(f"the staircase does not cross the offset exactly once: {decisions}")
    k = flips[0]
    return (steps_mv[k - 1] + steps_mv[k]) / 2


def body_sensitivity(offset_before_mv, offset_after_mv, bodies_before, bodies_after):
    """Offset change per mV of (BP - BN)."""
    change = ((bodies_after[0] - bodies_after[1]) - (bodies_before[0] - bodies_before[1])) * 1e3
    if abs(change) < 1e-3:
        raise ValueError("the bodies did not move, so no body sensitivity can be found")
    return (offset_after_mv - offset_before_mv) / change


def offset_from_bodies(offset_ref_mv, sensitivity, bodies_ref, bodies_now):
    """Input-referred offset at other bodies, from a measured offset and the body sensitivity."""
    change = ((bodies_now[0] - bodies_now[1]) - (bodies_ref[0] - bodies_ref[1])) * 1e3
    return offset_ref_mv + sensitivity * change


def integrated_noise_rms(freqs, density, window_s):
    """RMS of a noise density (per root hertz) averaged over a window: sinc-squared weighting."""
    if len(freqs) != len(density) or len(freqs) < 2:
        raise ValueError("one density value is needed for each frequency")
    if window_s <= 0:
        raise ValueError("the integration window must be positive")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must rise")
    total = 0.0
    previous = None
    for f, d in zip(freqs, density):
        x = math.pi * f * window_s
        weight = 1.0 if x == 0 else (math.sin(x) / x) ** 2
        value = d * d * weight
        if previous is not None:
            total += (f - previous[0]) * (value + previous[1]) / 2
        previous = (f, value)
    return math.sqrt(total)


def preamp_noise_input_mv(pair_rms_v, alpha):
    """The preamp's noise, given at the pair's gates, referred to the comparator's input VH - VDAC.

    The plates reach the gates through the shifters' gain alpha, so the gates' noise counts 1 / alpha
    times at the plates.
    """
    if not 0 < alpha <= 1:
        raise ValueError(f"shifter gain {alpha} is outside 0 to 1")
    return pair_rms_v / alpha * 1e3


def reset_noise_input_mv(gate_rms_v, alpha):
    """Input-referred noise of both gates' frozen reset charge, uncorrelated."""
    if not 0 < alpha <= 1:
        raise ValueError(f"shifter gain {alpha} is outside 0 to 1")
    return math.sqrt(2) * gate_rms_v / alpha * 1e3


NO_DECISION_NS = 8.9


def read_table(path, columns):
    """Rows of a whitespace table with a header line naming at least these columns."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    missing = [c for c in columns if c not in header]
    if missing:
        raise ValueError(f"{path} lacks the columns {missing}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"unreadable row in {path}: {' '.join(fields)}")
        row = dict(zip(header, (float(x) for x in fields)))
        if any(math.isnan(v) for v in row.values()):
            raise ValueError(f"missing value in {path}: {' '.join(fields)}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} has no rows")
    return rows


def shifter_gain(points):
    """Least-squares gain of (plate - estimate, gate - reset level) pairs, through the origin."""
    sxx = sum(x * x for x, _ in points)
    if sxx == 0:
        raise ValueError("every plate sat on its estimate, so no gain can be fitted")
    return sum(x * y for x, y in points) / sxx


DESIGN_SHIFTER_GAIN = 0.77
GAIN_FIT_SPAN_V = 0.02


def gate_level_error(points):
    """Shifter gain and the worst gate level error in mV against reset level + gain x (plate - estimate).

    The gain is fitted when the plates spread by at least 20 mV, else the design value stands in.
    """
    if not points:
        raise ValueError("no gate levels to check")
    spread = max(x for x, _ in points) - min(x for x, _ in points)
    gain = shifter_gain(points) if spread >= GAIN_FIT_SPAN_V else DESIGN_SHIFTER_GAIN
    return gain, max(abs(y - gain * x) for x, y in points) * 1e3


def decision_figures(rows, vdd):
    """Worst decision time, missed decisions, gate level error and input error of the decision cases."""
    reset = 0.3 * vdd
    points = []
    for r in rows:
        points.append((r["vh_held"] - r["ve"] * vdd, r["gate_plus"] - reset))
        points.append((r["vdac_low"] - r["ve"] * vdd, r["gate_minus"] - reset))
    gain, gate_error = gate_level_error(points)
    times = [t for r in rows for t in (r["t_up"], r["t_dn"])]
    inputs = [(r["vdac_low"] - r["vh_held"]) * 1e3 for r in rows] + \
             [(r["vdac_high"] - r["vh_second"]) * 1e3 for r in rows]
    return {
        "t_decide_ns": max(times),
        "missed_decisions": sum(1 for t in times if t >= NO_DECISION_NS),
        "shifter_gain": gain,
        "gate_error_mv": gate_error,
        "input_error_mv": max(abs(abs(v) - 1.0) for v in inputs),
    }


LEAST_DECISION_INPUT_MV = 1.0


def conversion_decisions(rows, phase_ns):
    """Input in mV and decision time in ns of each evaluation of a conversion.

    Each row holds the comparator clock's rising edge, VH and VDAC just before it, and the first rise of
    UP and of DN after it (0 where it did not rise), times in seconds. UP is the decision for VH above
    VDAC. A decision of the wrong sign, or none, counts as the whole evaluation phase.
    """
    result = []
    for row in rows:
        clock, up, down = row["clock"], row["up"], row["down"]
        if clock <= 0 or any(0 < t < clock for t in (up, down)):
            raise ValueError(f"decision {row.get('decision')}: an output rose before its clock edge")
        input_mv = (row["vh"] - row["vdac"]) * 1e3
        right, wrong = (up, down) if input_mv > 0 else (down, up)
        if right > 0 and (wrong == 0 or right <= wrong):
            result.append((input_mv, min((right - clock) * 1e9, phase_ns)))
        else:
            result.append((input_mv, phase_ns))
    return result


def decision_time_ns(rows, phase_ns):
    """Worst decision time of a conversion over its evaluations at 1 mV or more."""
    scored = [t for v, t in conversion_decisions(rows, phase_ns) if abs(v) >= LEAST_DECISION_INPUT_MV]
    if not scored:
        raise ValueError("no evaluation of the conversion had 1 mV or more at its input")
    return max(scored)


def line_fit(inputs, codes):
    """Offset and slope of the least-squares line code = offset + slope * input."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise ValueError("a line needs at least two inputs, each with one code")
    values = [float(x) for x in inputs]
    counts = [float(c) for c in codes]
    if any(math.isnan(v) for v in values + counts):
        raise ValueError("missing value in the fit data")
    n = len(values)
    mean_x = sum(values) / n
    mean_y = sum(counts) / n
    sxx = sum((x - mean_x) ** 2 for x in values)
    if sxx == 0:
        raise ValueError("all inputs are equal, so no line can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(values, counts)) / sxx
    return mean_y - slope * mean_x, slope


def edge_inputs(first_pass, margin=4):
    """Inputs that the measured transfer puts margin codes below and above each octant edge.

    first_pass maps each edge code to its (input, code) points. The line through all points sets the
    slope; each edge's mean residual from that line sets its local offset.
    """
    points = [p for edge in sorted(first_pass) for p in first_pass[edge]]
    if not points or any(not first_pass[edge] for edge in first_pass):
        raise ValueError("every edge needs at least one measured point")
    offset, slope = line_fit([x for x, _ in points], [c for _, c in points])
    if slope <= 0:
        raise ValueError(f"the measured transfer does not rise (slope {slope})")
    targets = {}
    for edge, pts in first_pass.items():
        if edge % 128 or not 128 <= edge <= 896:
            raise ValueError(f"{edge} is not an octant edge")
        local = sum(c - (offset + slope * x) for x, c in pts) / len(pts)
        targets[edge] = tuple((edge + side * margin - offset - local) / slope for side in (-1, 1))
    return targets


def straddles(edge, code_below, code_above):
    """True when two codes store the estimates of the two octants either side of an edge."""
    return estimate_code(code_below) == edge - 64 and estimate_code(code_above) == edge + 64
