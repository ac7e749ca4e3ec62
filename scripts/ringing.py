import argparse
import sys

import numpy as np

from waveform import DataError, Waveform, data_path, print_figures, run, spice_number, window_mean


def lobe_extremes(deviation, floor):
    """Index of the largest sample in each run of one sign beyond the floor."""
    sign = np.where(deviation > floor, 1, np.where(deviation < -floor, -1, 0))
    marked = np.flatnonzero(sign)
    lobes = np.split(marked, np.flatnonzero(np.diff(sign[marked])) + 1) if marked.size else []
    return [lobe[np.argmax(np.abs(deviation[lobe]))] for lobe in lobes]


def turning_points(values, hysteresis):
    """Index of each local extreme that is followed by a reversal of at least the hysteresis."""
    turns, extreme, direction = [], 0, 0
    for k in range(1, values.size):
        if direction == 0:
            if abs(values[k] - values[0]) > hysteresis:
                extreme, direction = k, np.sign(values[k] - values[0])
        elif direction * (values[k] - values[extreme]) > 0:
            extreme = k
        elif direction * (values[extreme] - values[k]) > hysteresis:
            turns.append(extreme)
            extreme, direction = k, -direction
    return turns


def main():
    parser = argparse.ArgumentParser(description="Ringing decay after a small load kick")
    parser.add_argument("data", nargs="?", help="wrdata file (default step.txt in SIGNOFF_DIR)")
    parser.add_argument("--kick", type=spice_number, required=True, help="start of the kick's edge, s")
    parser.add_argument("--end", type=spice_number, required=True, help="end of the window, s")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--floor", type=spice_number, default=20e-6, help="noise floor, V")
    parser.add_argument("--floor-ratio", type=spice_number, default=0.01,
                        help="noise floor as a fraction of the largest deviation")
    args = parser.parse_args()

    wave = Waveform(data_path(args.data, "step.txt"), "time")
    time = wave.scale
    vout = wave.real(args.vout)
    if not time[0] <= args.kick < args.end <= time[-1]:
        raise DataError(f"window {args.kick:g} to {args.end:g} s is not inside the record "
                        f"({time[0]:g} to {time[-1]:g} s)")

    # DEVIATION FROM THE FINAL VALUE
    tail_start = args.end - 0.1 * (args.end - args.kick)
    final = window_mean(time, vout, tail_start, args.end)
    window = (time >= args.kick) & (time <= args.end)
    if np.count_nonzero(time[window] >= tail_start) < 3:
        raise DataError("too few samples in the last 10 % of the window")
    deviation = vout[window] - final
    largest = np.abs(deviation).max()
    tail = np.abs(deviation[time[window] >= tail_start]).max()
    floor = max(args.floor, args.floor_ratio * largest)
    departure = np.flatnonzero(np.abs(deviation - deviation[0]) > floor)
    if departure.size == 0:
        raise DataError(f"VOUT moves less than the {floor * 1e3:.3f} mV noise floor after the kick")

    # GROWING OR SUSTAINED OSCILLATION
    # Such a record has no final value, so the decay is taken from successive swings between
    # turning points, which do not depend on it.
    if tail >= 0.5 * largest:
        turns = turning_points(deviation, floor)
        if len(turns) < 3:
            raise DataError("VOUT has not settled by the end of the window and rings too little to measure")
        swings = np.abs(np.diff(deviation[turns[:3]]))
        print("ringing: VOUT has not settled by the end of the window, decay taken from swings",
              file=sys.stderr)
        print_figures({"kick_peak_mv": deviation[turns[0]] * 1e3, "kick_decay": swings[1] / swings[0]})
        return

    # SUCCESSIVE EXTREMES
    # Lobes are counted from VOUT's first move after the kick. A leading lobe against that move is
    # the regulation offset between the two load levels, and it is skipped.
    start = departure[0]
    extremes = [start + k for k in lobe_extremes(deviation[start:], floor)]
    direction = np.sign(deviation[start] - deviation[0])
    if extremes and np.sign(deviation[extremes[0]]) != direction:
        extremes = extremes[1:]
    if not extremes:
        raise DataError("VOUT never moves away from its final value after the kick")
    first = deviation[extremes[0]]
    decay = 0.0
    if len(extremes) > 1:
        decay = abs(deviation[extremes[1]] / first)
    else:
        print(f"ringing: no second extreme above the {floor * 1e3:.3f} mV noise floor, kick_decay is 0",
              file=sys.stderr)

    print_figures({"kick_peak_mv": first * 1e3, "kick_decay": decay})


if __name__ == "__main__":
    run("ringing", main)
