"""Converter figures from a converter run: the sequencer's event log and ngspice's measures."""

import math
import re

import numpy as np

CODES_PER_VOLT = 512.0      # 1024 codes over +/-1 V differential
MID_CODE = 511.5            # ideal code transition at 0 V sits between 511 and 512
SLOPE_TOLERANCE = 0.02
OFFSET_LIMIT_LSB = 12.0     # calibration searches stay in range up to this offset
TERM_BITS = (9, 8, 7, 6, 5)


class MeasureError(ValueError):
    pass


def parse_sequencer_log(text):
    """Calibration length, terms, sampling instants and codes from sequencer.log."""
    patterns = {
        "cal_done": re.compile(r"cal_done cycles=(\d+)"),
        "term": re.compile(r"term bit=(\d) value=(-?\d+)"),
        "sample": re.compile(r"sample time_ns=([-+\d.eE]+)"),
        "code": re.compile(r"code time_ns=([-+\d.eE]+) value=(\d+)"),
        "result": re.compile(r"result time_ns=([-+\d.eE]+) slot=(O|[5-9]) kind=(power-up|background) value=(\d+)"),
    }
    result = {"cal_cycles": None, "terms": {}, "samples": [], "codes": [], "results": []}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        kind = line.split(" ", 1)[0]
        match = patterns[kind].fullmatch(line) if kind in patterns else None
        if not match:
            raise MeasureError(f"sequencer.log line {number} is not understood: {line!r}")
        if kind == "cal_done":
            if result["cal_cycles"] is not None:
                raise MeasureError("sequencer.log reports calibration done twice")
            result["cal_cycles"] = int(match[1])
        elif kind == "term":
            result["terms"][int(match[1])] = int(match[2])
        elif kind == "sample":
            result["samples"].append(float(match[1]))
        elif kind == "result":
            result["results"].append((float(match[1]), match[2], match[3], int(match[4])))
        else:
            code = int(match[2])
            if code > 1023:
                raise MeasureError(f"code {code} is out of range")
            result["codes"].append((float(match[1]), code))
    if result["cal_cycles"] is None:
        raise MeasureError("sequencer.log has no cal_done line: calibration never finished")
    missing = [bit for bit in TERM_BITS if bit not in result["terms"]]
    if missing:
        raise MeasureError(f"sequencer.log has no term for bits {missing}")
    return result


def background_results(results):
    """{slot: (power-up result, background result)} of every background slot, in 1/32 LSB.

    results holds (time, slot, kind, value) in log order. The power-up calibration measures the
    offset and bits 9 to 5 once each, in that order, before any background slot; a slot measured
    twice in the background is refused.
    """
    power_up = [(slot, value) for _, slot, kind, value in results if kind == "power-up"]
    if [slot for slot, _ in power_up] != ["O", "9", "8", "7", "6", "5"]:
        raise MeasureError(f"the power-up results are for slots {[slot for slot, _ in power_up]}")
    first = dict(power_up)
    last_power_up = max(time for time, _, kind, _ in results if kind == "power-up")
    found = {}
    for time, slot, kind, value in results:
        if kind != "background":
            continue
        if time < last_power_up:
            raise MeasureError("a background slot came before the power-up calibration ended")
        if slot in found:
            raise MeasureError(f"slot {slot} was measured twice in the background")
        found[slot] = (first[slot], value)
    return found


def input_at(schedule, time_ns):
    """The differential input that a PWL-held schedule [(start_ns, volts), ...] applies at a time."""
    value = None
    for start, volts in schedule:
        if start <= time_ns:
            value = volts
    if value is None:
        raise MeasureError(f"no input is applied at {time_ns} ns")
    return value


def pair_codes(samples, codes, schedule, count):
    """Each of the first `count` conversions after calibration: (input volts, code).

    A code belongs to the last sampling instant before it. The input is read at that instant.
    """
    pairs = []
    for time_ns, code in codes:
        earlier = [sample for sample in samples if sample < time_ns]
        if not earlier:
            raise MeasureError(f"code at {time_ns} ns has no sampling instant before it")
        pairs.append((input_at(schedule, earlier[-1]), code))
    if len(pairs) < count:
        raise MeasureError(f"only {len(pairs)} codes after calibration, {count} needed")
    return pairs[:count]


def dc_error(volts, codes):
    """Largest distance in LSB of the codes from their least-squares line.

    The fit must have the converter's own gain and a small offset; a converter that ignores
    its input, inverts it or halves it fails here rather than scoring a small error.
    """
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.shape != codes.shape or volts.size < 3:
        raise MeasureError("dc_error needs at least three inputs, each with one code")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise MeasureError("dc_error got a value that is not a number")
    if np.ptp(volts) == 0:
        raise MeasureError("dc_error needs inputs that differ")
    slope, intercept = np.polyfit(volts, codes, 1)
    if abs(slope / CODES_PER_VOLT - 1) > SLOPE_TOLERANCE:
        raise MeasureError(f"gain is {slope:.1f} codes per volt, not {CODES_PER_VOLT:g} within "
                           f"{SLOPE_TOLERANCE:.0%}: the codes do not follow the input")
    offset = intercept - MID_CODE
    if abs(offset) > OFFSET_LIMIT_LSB:
        raise MeasureError(f"offset is {offset:+.1f} LSB, beyond {OFFSET_LIMIT_LSB:g} LSB")
    return float(np.max(np.abs(codes - (slope * volts + intercept))))


def ngspice_measures(text):
    """name -> value of the lines 'name = number' that ngspice's .meas prints."""
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s+=\s+([-+\d.eE]+)(\s|$)", text):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasureError(f"measure {match[1]} is not a number: {match[2]}") from None
    for name in re.findall(r"(?mi)^\s*meas\w*\s+\w+\s+(\w+).*failed!", text):
        found[name.lower()] = math.nan
    return found


def mean_current_ua(measures, name):
    """A supply's mean current in uA from an ngspice average of its source's branch current."""
    if name not in measures:
        raise MeasureError(f"the run printed no {name}")
    value = measures[name]
    if not math.isfinite(value):
        raise MeasureError(f"the measure {name} failed")
    # A source's branch current is negative when it delivers current.
    return -value * 1e6


def bit_slot_errors(units):
    """Each calibrated bit's excess in units over what its slot swaps it against.

    In bit k's slot the precharge holds bits k-1..0, bt and bs high and the search starts with
    bit k and b4 high, so the top plate moves by C_k - (C_k-1 + .. + C_5) - (C_3 + .. + C_0) - C_t
    - C_s, which is zero for an exact binary array with a 16-unit shift capacitor.
    """
    try:
        lower = {k: sum(units[f"p{i}"] for i in range(5, k)) for k in TERM_BITS}
        fixed = sum(units[f"p{i}"] for i in range(4)) + units["pt"] + units["ps"]
        return {k: units[f"p{k}"] - lower[k] - fixed for k in TERM_BITS}
    except KeyError as missing:
        raise MeasureError(f"the array has no plate {missing}") from None


def predicted_terms(units_p, units_n):
    """Stored terms in 1/32 LSB that arrays with these weights give, without rounding.

    One unit of excess on both sides moves the difference of the top plates by one LSB, so
    R_k = 16 (e_P + e_N); then E_9 = R_9 / 2 and E_k = (R_k - sum of the higher terms) / 2.
    """
    errors_p, errors_n = bit_slot_errors(units_p), bit_slot_errors(units_n)
    terms = {}
    for k in TERM_BITS:
        residue = 16.0 * (errors_p[k] + errors_n[k])
        terms[k] = (residue - sum(terms.values())) / 2
    return terms


def term_error(terms, predicted):
    """Largest distance of the stored terms from the predicted ones, in 1/32 LSB."""
    missing = [bit for bit in TERM_BITS if bit not in terms or bit not in predicted]
    if missing:
        raise MeasureError(f"no term for bits {missing}")
    return max(abs(terms[bit] - predicted[bit]) for bit in TERM_BITS)


def decisions(text):
    """{edge: volts} from the run's 'decision N V' lines, which must be numbered 1, 2, 3 ..."""
    found = {}
    for number, volts in re.findall(r"(?m)^decision (\S+) (\S+)\s*$", text):
        try:
            found[int(number)] = float(volts)
        except ValueError:
            raise MeasureError(f"decision line {number} {volts} is not understood") from None
    if not found:
        raise MeasureError("the run printed no decision voltages")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError("the decision voltages are not numbered 1 to N")
    return found


def decision_change(reference, other):
    """(largest change in LSB, edges whose sign differs) between two runs' decision voltages.

    Only edges where either run is farther than a tenth of an LSB from zero count for the sign,
    since the latch decides those by its own offset and noise.
    """
    if sorted(reference) != sorted(other):
        raise MeasureError(f"the runs have {len(reference)} and {len(other)} decisions")
    lsb = 2.0 / 1024
    largest = max(abs(reference[edge] - other[edge]) for edge in reference) / lsb
    flipped = [edge for edge in reference
               if reference[edge] * other[edge] < 0 and max(abs(reference[edge]), abs(other[edge])) > 0.1 * lsb]
    return largest, flipped
