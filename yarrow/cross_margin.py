"""Read margin with the code that calibration found at another condition (second review, S1).

The margin bench calibrates and reads at one supply and temperature. Here the code comes from a run at
condition A and the bitline levels, the latch offset and the reference tap from a run at condition B:

    vref_B(c_A) = vref_B(c_B) + (c_A - c_B) * VDD_B / 64
    margin      = min(vref_B(c_A) - V_lo_B, V_hi_B - vref_B(c_A)) - (|offset_B| + resolution_B / 2)

vref_B(c_B) is the tap measured at B's sense instant, so only the code difference uses the string's ideal
step (its INL over that difference is left out). Usage: python3 -m yarrow.cross_margin FOLDER_A FOLDER_B,
each a margin bench run folder (margin.dat and run.log).
"""

import os
import re
import sys

from yarrow import margin
from yarrow.wrdata import MeasurementError

STRING_STEPS = 64
CODE_LINE = re.compile(r"^cal_code\s*=\s*(\S+)\s*$")


def calibrated_code(run_log):
    """The code that calibration ended with, from the sequencer's line in the run's log."""
    try:
        with open(run_log) as log:
            found = [CODE_LINE.match(line.strip()) for line in log]
    except OSError as error:
        raise MeasurementError(f"cannot read {run_log}: {error}") from None
    codes = [match.group(1) for match in found if match]
    if len(codes) != 1:
        raise MeasurementError(f"{run_log}: expected one cal_code line, found {len(codes)}")
    if not codes[0].isdigit() or int(codes[0]) > 31:
        raise MeasurementError(f"{run_log}: cal_code {codes[0]!r} is not a code of 0 to 31")
    return int(codes[0])


def cross_margin(read, code_found, code_read, supply):
    """The margin in V at the read condition (its figures in mV, as yarrow.margin gives them) with code_found."""
    vref = read["vref_mv"] * 1e-3 + (code_found - code_read) * supply / STRING_STEPS
    side = min(vref - read["v_lo_mv"] * 1e-3, read["v_hi_mv"] * 1e-3 - vref)
    return side - (abs(read["latch_offset_mv"]) + read["offset_resolution_mv"] / 2) * 1e-3


def from_folders(found_folder, read_folder):
    code_found = calibrated_code(os.path.join(found_folder, "run.log"))
    code_read = calibrated_code(os.path.join(read_folder, "run.log"))
    time, waves = margin.read_waveforms(os.path.join(read_folder, "margin.dat"))
    figures = margin.measure(time, waves)
    supply = 2 * margin.half_supply(waves)
    return {"code_found": code_found, "code_own": code_read,
            "margin_cross_mv": cross_margin(figures, code_found, code_read, supply) * 1e3,
            "margin_own_mv": figures["margin_mv"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m yarrow.cross_margin FOLDER_A FOLDER_B", file=sys.stderr)
        return 2
    try:
        figures = from_folders(*argv)
    except MeasurementError as error:
        print(f"cross_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
