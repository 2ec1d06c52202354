import sys
from pathlib import Path

from measure.dac import CODES, _step, full_positions
from measure.dac8_dc import sweep_readings
from measure.dac8_dc_short import positions, read_codes, sweep
from measure.ladder import LSB


def compare(codes, short_raw, full_raw, lsb=LSB):
    """The short form's readings and steps against the full form's on the same netlist.

    Returns the largest difference of a swept reading between the two runs, and for the
    unswept readings and for every step of the full form how many fall outside the short
    form's range and by how much at most, all in LSB.
    """
    lower, upper, error_low, error_high, snapshots = positions(codes, *sweep(short_raw, codes))
    full_lower, full_upper = full_positions(*sweep_readings(full_raw))

    swept_difference, outside, beyond = 0.0, 0, 0.0
    for short, full in zip(lower + upper, full_lower + full_upper):
        if short.swept:
            swept_difference = max(swept_difference, abs(short.low - full.low) / lsb)
            continue
        excess = max(short.low - full.low, full.low - short.high) / lsb
        if excess > 0:
            outside += 1
            beyond = max(beyond, excess)

    pairs = [(lower, full_lower, k, lower, full_lower, k + 1) for k in range(CODES - 1)]
    pairs += [(upper, full_upper, k, upper, full_upper, k + 1) for k in range(CODES - 1)]
    pairs += [(lower, full_lower, k, upper, full_upper, k) for k in range(CODES)]
    steps_outside, step_beyond = 0, 0.0
    for short_below, full_below, k, short_above, full_above, j in pairs:
        low, high = _step(short_below[k], short_above[j], error_low, error_high, snapshots)
        step = full_above[j].low - full_below[k].low
        excess = max(low - step, step - high) / lsb
        # two swept readings make an exact step, which the runs repeat to about 1e-8 LSB
        if excess > 1e-6:
            steps_outside += 1
            step_beyond = max(step_beyond, excess)
    return {
        "swept_difference_lsb": swept_difference,
        "readings_outside": outside,
        "readings_beyond_lsb": beyond,
        "steps_outside": steps_outside,
        "steps_beyond_lsb": step_beyond,
        "error_low_lsb": error_low / lsb,
        "error_high_lsb": error_high / lsb,
    }


def main(argv):
    if len(argv) != 4:
        raise SystemExit("dc_compare CODES SHORT_RAW FULL_RAW")
    found = compare(read_codes(argv[1]), Path(argv[2]), Path(argv[3]))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
