import argparse

import numpy as np

from waveform import DataError, Waveform, data_path, print_figures, run


def crossings(x, y, level):
    """Points where y passes level, interpolated linearly in x, with the index of the interval."""
    above = y > level
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (level - y[k]) / (y[k + 1] - y[k])
        found.append((k, x[k] + fraction * (x[k + 1] - x[k]), fraction))
    return found


def at(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def return_ratio(tv, ti):
    """Loop gain from the voltage and current injection ratios of a double-injection run."""
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise DataError("Tv + Ti + 2 is zero, the return ratio is undefined")
    return (tv * ti - 1) / denominator


def main():
    parser = argparse.ArgumentParser(description="Loop margins from a double-injection AC run")
    parser.add_argument("data", nargs="?", help="wrdata file (default loop.txt in SIGNOFF_DIR)")
    parser.add_argument("--prefix", default="", help="prefix of every figure name")
    parser.add_argument("--tv", default="tv", help="voltage-injection vector")
    parser.add_argument("--ti", default="ti", help="current-injection vector")
    args = parser.parse_args()

    wave = Waveform(data_path(args.data, "loop.txt"), "frequency")
    tv = wave.complex(args.tv)
    ti = wave.complex(args.ti)

    loop = return_ratio(tv, ti)
    logf = np.log10(wave.scale)
    gain_db = 20 * np.log10(np.abs(loop))

    # Take the lowest-frequency phase in (-180, 180] and follow it upwards.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise DataError(f"phase at {wave.scale[0]:g} Hz is {phase[0]:.1f} degrees, not a negative-feedback loop")
    if gain_db[0] <= 0:
        raise DataError(f"|T| at {wave.scale[0]:g} Hz is {gain_db[0]:.1f} dB, not above unity")
    if gain_db[-1] >= 0:
        raise DataError(f"|T| is still {gain_db[-1]:.1f} dB at the top of the sweep")

    # UNITY CROSSINGS
    unity = crossings(logf, gain_db, 0.0)
    if not unity:
        raise DataError("|T| never crosses unity")
    margins = [180 + at(phase, k, fraction) for k, _, fraction in unity]

    # GAIN MARGIN
    # Taken where the phase first reaches -180 degrees above the first unity crossing. Where it
    # never does, the least margin is where the phase comes closest to -180 above the last one.
    k, first_unity, fraction = unity[0]
    lag = [crossing for crossing in crossings(logf, -phase, 180.0)
           if crossing[1] > first_unity and phase[crossing[0]] > phase[crossing[0] + 1]]
    if at(phase, k, fraction) <= -180:
        gain_margin = 0.0
    elif lag:
        k, _, fraction = lag[0]
        gain_margin = -at(gain_db, k, fraction)
    else:
        above = np.flatnonzero(logf > unity[-1][1])
        gain_margin = -gain_db[above[np.argmin(phase[above])]]

    print_figures({
        f"{args.prefix}dc_gain_db": gain_db[0],
        f"{args.prefix}ugf_khz": 10 ** first_unity / 1e3,
        f"{args.prefix}pm_deg": min(margins),
        f"{args.prefix}gm_db": gain_margin,
    })


if __name__ == "__main__":
    run("loopgain", main)
