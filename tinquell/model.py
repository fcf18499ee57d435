"""Count rate, count loss and on-off keying errors of the channel, from its block timing."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

# counter clock from the bench, s
CLOCK_PERIOD = 5e-9


@dataclass
class Parameters:
    """Physical parameters of the SPAD and of the sense, with their sources.

    The SPAD in every bench is the bench model of 200 fF, R_S and a breakdown source,
    which has no dark counts, traps or optical figures, so these are stated here.
    """

    # Stated assumption. The perimeter-gated SPAD dissertation (Chapter 4.3) models how
    # the dark count rate grows with temperature and excess bias, but gives no figure
    # for a SPAD in this kit.
    dark_count_rate: float = 10e3

    # Stated assumption, for a quenched avalanche. Neither reference gives a figure: the
    # same dissertation (Chapter 4.3) found no afterpulsing in its device and left it out.
    afterpulse_probability: float = 0.01

    # Stated assumption: one trap level with a release time constant of 20 ns.
    trap_lifetime: float = 20e-9

    # Stated assumption: 30% photon detection probability at the link's wavelength.
    pdp: float = 0.3

    # Sigma of the sense trip point over 30 mismatch samples at slow (make sense-mismatch,
    # extracted front end), typed in from its record.
    threshold_sigma: float = 7.7e-3

    # nominal trip point of the same run, cathode fall at which DET_H rises, V
    trip_point: float = 0.458

    # R_S times the cathode capacitance of the bench SPAD model (1 kOhm, about 0.3 pF)
    avalanche_time_constant: float = 0.3e-9


@dataclass
class Timing:
    """Block timing of the code-0 loop, in seconds.

    dead_time: avalanche to cathode back above breakdown, the time in which a photon
        is lost.
    cycle: avalanche to the end of its reset pulse as the next avalanche sees it. A
        photon between dead_time and cycle fires into the reset PMOS, is held, and
        starts its own quench when the pulse ends.
    charge_ratio: charge of a held avalanche over that of a quenched one.
    """

    dead_time: float
    cycle: float
    charge_ratio: float = 1.0

    def __post_init__(self):
        if not (self.dead_time > 0 and self.cycle >= self.dead_time and self.charge_ratio > 0):
            raise ValueError("timing needs 0 < dead_time <= cycle and a positive charge ratio")

    @classmethod
    def from_blocks(cls, figures):
        """Timing from the block figures of the model bench (ns and pC).

        The dead time runs from the avalanche to DET (frontend), through the code-0 delay
        (holdoff), DONE to RST (control), RST to RST_H (frontend) and the recharge from
        RST_H to breakdown (frontend). The cycle runs from DET through the code-0 delay,
        DONE to RST, W_RST (control), RST falling to RST_H falling, and RST_H falling to
        the held avalanche's DET (frontend).
        """
        dead = (figures["det_ns"] + figures["code0_ns"] + figures["done_to_rst_ns"]
                + figures["rsth_rise_ns"] + figures["recharge_ns"])
        cycle = (figures["code0_ns"] + figures["done_to_rst_ns"] + figures["w_rst_ns"]
                 + figures["rsth_fall_ns"] + figures["held_det_ns"])
        ratio = figures["charge_held_pc"] / figures["charge_quenched_pc"]
        return cls(dead * 1e-9, cycle * 1e-9, ratio)

    @property
    def held_window(self):
        return self.cycle - self.dead_time


def afterpulse_probabilities(timing, parameters):
    """Afterpulse probability of a quenched and of a held avalanche.

    The probability grows in proportion to the avalanche's charge, up to 1.
    """
    quenched = min(1.0, parameters.afterpulse_probability)
    held = min(1.0, parameters.afterpulse_probability * timing.charge_ratio)
    return quenched, held


def _cycle(rate, timing, afterpulse, lifetime):
    """Mean interval to the next count, chance that the next avalanche is held, and
    chance that it is an afterpulse, after an avalanche with this afterpulse
    probability. Photons and dark counts arrive at `rate`; a trap empties at a random
    time of mean `lifetime` and is lost while the cathode is below breakdown.
    """
    tau, cycle = timing.dead_time, timing.cycle
    release = 1.0 / lifetime
    armed_trap = afterpulse * math.exp(-tau * release)

    # nothing fires between the end of the dead time and t (t >= dead time)
    def quiet(t):
        return math.exp(-rate * (t - tau)) * (1 - armed_trap + afterpulse * math.exp(-t * release))

    held = 1 - quiet(cycle)
    tail = ((1 - armed_trap) * math.exp(-rate * (cycle - tau)) / rate
            + afterpulse * math.exp(-rate * (cycle - tau) - release * cycle) / (rate + release))
    first_is_trap = armed_trap * release / (rate + release)
    return cycle + tail, held, first_is_trap


def rates(incident, timing, parameters):
    """Count rate and photon count rate, per second, at an incident rate.

    The incident rate is that of photons which fire an armed SPAD (photons at the
    detector times the PDP). Dark counts add to it. Each count is a renewal: after an
    avalanche the SPAD is blind for the dead time, a photon in the held window is
    counted at the end of the cycle, and later ones start a new cycle at once.
    """
    primary = incident + parameters.dark_count_rate
    if primary <= 0:
        return 0.0, 0.0
    p_quenched, p_held = afterpulse_probabilities(timing, parameters)
    mean_q, held_q, trap_q = _cycle(primary, timing, p_quenched, parameters.trap_lifetime)
    mean_h, held_h, trap_h = _cycle(primary, timing, p_held, parameters.trap_lifetime)

    # stationary share of cycles that start from a held avalanche
    share_held = held_q / (1 - held_h + held_q)
    share_quenched = 1 - share_held
    count = 1.0 / (share_quenched * mean_q + share_held * mean_h)
    afterpulses = share_quenched * trap_q + share_held * trap_h
    photons = count * (1 - afterpulses) * incident / primary
    return count, photons


def count_rate(incident, timing, parameters):
    return rates(incident, timing, parameters)[0]


def count_loss(incident, timing, parameters):
    """Share of incident photons not counted, from 0 to 1."""
    if incident <= 0:
        raise ValueError("count loss needs a positive incident rate")
    return 1 - rates(incident, timing, parameters)[1] / incident


def max_count_rate(timing):
    """Count rate at a saturating incident rate: one count a cycle."""
    return 1.0 / timing.cycle


def rate_curve(incident, timing, parameters):
    """Count rate and count loss against an array of incident rates, for plots."""
    incident = np.asarray(incident, dtype=float)
    counts = np.array([count_rate(rate, timing, parameters) for rate in incident])
    losses = np.array([count_loss(rate, timing, parameters) for rate in incident])
    return counts, losses


def counts_at_least(rate, window_time, timing, largest):
    """P(N >= k) for k = 0..largest counts in a window that starts armed, with no
    afterpulsing.

    The k-th count comes at X_1 + (k - 1) cycles + the waits of the later counts. X_1
    is exponential. A later count waits nothing when its photon came in the held
    window (chance q) and an exponential time otherwise, so with j waits the sum of
    X_1 and the waits is a gamma of order j + 1.
    """
    result = np.zeros(largest + 1)
    result[0] = 1.0
    if rate <= 0:
        return result
    held = -math.expm1(-rate * timing.held_window)
    for k in range(1, largest + 1):
        room = window_time - (k - 1) * timing.cycle
        if room <= 0:
            break
        waits = np.arange(k)
        weights = stats.binom.pmf(waits, k - 1, 1 - held)
        result[k] = float(np.sum(weights * stats.poisson.sf(waits, rate * room)))
    return result


def symbol_errors(photons, window, threshold, timing, parameters):
    """Error probability of a 0 and of a 1 of on-off keying.

    photons: photons at the detector in a 1 symbol; a 0 symbol has none. The counter
    counts for `window` clocks and decides 1 when the count reaches `threshold`.
    A 1 is wrong when its photons and dark counts give fewer counts than the threshold
    (afterpulses only add counts, so they are left out). A 0 is wrong when its dark
    counts, their afterpulses and one afterpulse of the symbol before reach the
    threshold. That one comes from the avalanche (held or quenched, whichever has the
    higher afterpulse probability) at the very end of the symbol before, which is the
    worst case.
    """
    if window < 1 or threshold < 1:
        raise ValueError("window and threshold must be at least 1")
    window_time = window * CLOCK_PERIOD
    dark = parameters.dark_count_rate
    release = 1.0 / parameters.trap_lifetime

    # a 1
    rate_one = parameters.pdp * photons / window_time + dark
    error_one = 1 - float(counts_at_least(rate_one, window_time, timing, threshold)[threshold])

    # a 0
    p_quenched, p_held = afterpulse_probabilities(timing, parameters)
    worst = max(p_quenched, p_held)
    carried = worst * (math.exp(-timing.dead_time * release) - math.exp(-window_time * release))
    follows = p_quenched * math.exp(-timing.dead_time * release)
    largest = threshold + 1
    darks = stats.poisson.pmf(np.arange(largest + 1), dark * window_time)
    counts = np.zeros(2 * largest + 2)
    for number, chance in enumerate(darks):
        own = stats.binom.pmf(np.arange(number + 1), number, follows)
        counts[number:2 * number + 1] += chance * own
    counts = np.convolve(counts, [1 - carried, carried])
    error_zero = float(np.sum(counts[threshold:])) + float(stats.poisson.sf(largest, dark * window_time))
    return min(error_zero, 1.0), error_one


def symbol_error_curve(photons, window, threshold, timing, parameters):
    """Errors of a 0, of a 1 and their mean against an array of photons per symbol."""
    photons = np.asarray(photons, dtype=float)
    pairs = np.array([symbol_errors(value, window, threshold, timing, parameters)
                      for value in photons])
    return pairs[:, 0], pairs[:, 1], pairs.mean(axis=1)


def dead_time_sigma(timing, parameters, vex):
    """Spread of the dead time from the spread of the sense trip point.

    The avalanche pulls the cathode down as vex (1 - exp(-t / tau)), so a trip point
    dV higher comes tau dV / (vex - trip) later.
    """
    headroom = vex - parameters.trip_point
    if not headroom > 0:
        raise ValueError("the trip point lies beyond the excess bias")
    return parameters.avalanche_time_constant * parameters.threshold_sigma / headroom


def missed_trip_probability(parameters, vex):
    """Chance that a sample's trip point lies beyond the avalanche's whole fall."""
    return float(stats.norm.sf(vex, loc=parameters.trip_point, scale=parameters.threshold_sigma))
