import argparse

import numpy as np

from waveform import DataError, Waveform, data_path, print_figures, run, spice_number, window_mean


def passing(time, values, level, k):
    """Time at which values passes level between samples k and k + 1."""
    span = values[k + 1] - values[k]
    if span == 0:
        return time[k + 1]
    return time[k] + (level - values[k]) / span * (time[k + 1] - time[k])


def main():
    parser = argparse.ArgumentParser(description="Enable to VOUT in band with calibration done")
    parser.add_argument("data", nargs="?", help="wrdata file (default startup.txt in SIGNOFF_DIR)")
    parser.add_argument("--supply", type=spice_number, help="VIN in volts (default: the vin column)")
    parser.add_argument("--target", type=spice_number, default=1.2, help="VOUT target in volts")
    parser.add_argument("--band", type=spice_number, default=0.01, help="relative half-width of the band")
    parser.add_argument("--final-window", type=spice_number, default=2e-6, help="averaging time of vout_final_v")
    parser.add_argument("--edge", choices=["first", "last"], default="first",
                        help="the rise of en that starts the count")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--done", default="v(done)")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--vin", default="v(vin)")
    args = parser.parse_args()

    wave = Waveform(data_path(args.data, "startup.txt"), "time")
    time = wave.scale
    if time[-1] - time[0] < args.final_window:
        raise DataError(f"record is shorter than {args.final_window * 1e6:g} us")
    vout = wave.real(args.vout)
    half_supply = wave.real(args.vin) / 2 if args.supply is None else args.supply / 2
    enable = wave.real(args.en) - half_supply
    done = wave.real(args.done) - half_supply

    # ENABLE EDGE
    rising = np.flatnonzero((enable[:-1] < 0) & (enable[1:] >= 0))
    if rising.size == 0:
        raise DataError("en never rises")
    t_enable = passing(time, enable, 0, rising[0] if args.edge == "first" else rising[-1])

    # CALIBRATION DONE
    low = np.flatnonzero(done < 0)
    if done[-1] < 0 or low.size == 0:
        raise DataError("done never rises and stays high, the output never settled")
    t_done = passing(time, done, 0, low[-1])
    if t_done < t_enable:
        raise DataError("done rose before en")

    # VOUT IN BAND
    lower, upper = args.target * (1 - args.band), args.target * (1 + args.band)
    outside = np.flatnonzero((vout < lower) | (vout > upper))
    if outside.size and outside[-1] == time.size - 1:
        raise DataError(f"VOUT ends at {vout[-1]:.4f} V, outside {lower:.4f} to {upper:.4f} V, "
                        "the output never settled")
    t_vout = t_enable
    if outside.size:
        k = outside[-1]
        t_vout = max(t_enable, passing(time, vout, upper if vout[k] > upper else lower, k))

    # FINAL VALUE
    final = window_mean(time, vout, time[-1] - args.final_window, time[-1])

    print_figures({
        "t_ready_us": (max(t_done, t_vout) - t_enable) * 1e6,
        "vout_final_v": final,
    })


if __name__ == "__main__":
    run("settle", main)
