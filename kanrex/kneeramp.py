"""Command bench: RF power raised slowly from a steady point below the limiter's knee into it.

python3 -m kanrex.kneeramp

At 433 MHz into 100 kOhm || 20 pF the macro is first settled at START_DBM available. The RF
amplitude then rises linearly to END_DBM over RAMP and stays there for HOLD. VOUT is averaged
over ten periods, so the RF ripple drops out, and the swing of those means over the last JUDGED
tells a sustained oscillation from settling.
"""

import numpy as np

from .deck import Bench, RunError, figure, run_command
from .measure.raw import read_raw
from .measure.step import period_means
from .search import free, held

BAND = 0
START_DBM = -10.0
END_DBM = -7.0
RAMP = 12e-6
HOLD = 6e-6
JUDGED = 4e-6
MEAN_PERIODS = 10
VOUT_GUESS = 1.52
# The rise only has to show a swing near 1 MHz, so it runs at 20 points a period against the 30
# of the steady point. At tt_27c that read 2.25 mV of swing against 2.02 mV at 30 points, with the
# final VOUT 0.07 mV apart, in 262 s of simulation against 428 s.
RISE_POINTS_PER_PERIOD = 20


def swing(time, vout, period, start, stop):
    """Peak to peak of VOUT's ten-period means between start and stop."""
    means = period_means(time, vout, MEAN_PERIODS * period, start + MEAN_PERIODS * period, stop)
    if means.size < 10:
        raise RunError(f"only {means.size} ten-period means between {start:.3g} and {stop:.3g} s")
    return float(np.max(means) - np.min(means)), means


def main(arguments):
    if arguments:
        raise SystemExit(__doc__)
    bench = Bench("kneeramp")
    period = 1.0 / bench.frequency_of(BAND)

    # the steady point below the knee
    guide = held(bench, BAND, START_DBM, VOUT_GUESS)
    steady = free(bench, BAND, START_DBM, guide.vout, guide.nodes)
    figure("start_vout_v", steady.vout)

    # the rise: the source is set for END_DBM and its envelope starts at START_DBM's amplitude
    scale = 10 ** ((START_DBM - END_DBM) / 20)
    envelope = f"Venv env 0 pwl(0 {scale:.6f} {RAMP:.4g} 1)"
    duration = RAMP + HOLD
    run_name = "kneeramp_rise"
    stored = JUDGED + 0.5e-6
    bench.points_per_period = RISE_POINTS_PER_PERIOD
    bench.simulate(run_name, bench.deck(run_name, BAND, END_DBM, duration, nodes=steady.nodes,
                                        envelope=envelope, stored=stored))
    vectors = read_raw(bench.folder / f"{run_name}.raw")[-1]["vectors"]
    (bench.folder / f"{run_name}.raw").unlink()
    (bench.folder / f"{run_name}.nodes.raw").unlink()
    time, vout = vectors["time"], vectors["v(vout)"]
    if time[-1] < duration - period:
        raise RunError(f"run stopped at {time[-1] * 1e6:.4g} us of {duration * 1e6:.4g} us")

    judged, means = swing(time, vout, period, duration - JUDGED, duration)
    np.savetxt(bench.folder / "kneeramp_means.txt", means, fmt="%.6f")
    figure("swing_mv", 1e3 * judged)
    figure("final_vout_v", float(np.mean(means)))


if __name__ == "__main__":
    run_command(main)
