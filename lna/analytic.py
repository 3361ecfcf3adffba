"""Inductive-degeneration design equations for the cascode core.

The steps follow the thesis "Design and Optimization of Low Noise Amplifier",
chapter 3, section 3.3 (equations 3-5 to 3-13), which are the same as the design
steps of "Optimum Design of 2.4GHz Low Noise Amplifier (LNA)", section 3.1.
Quantities are in SI units, widths in metres.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# nfet_01v8 figures measured once with ngspice at tt, 27 C, ngbehavior=hsa.
# COX is the gate capacitance of a 20 um x 20 um device at Vgs 1.8 V and Vds 0 over its area.
# The tables come from a 250 um, 100-finger, L 0.15 um device at Vds 0.9 V swept in Vgs,
# with gm and the gate capacitance taken from an AC run at 2.44 GHz with the drain AC-grounded.
COX = 7.80e-3
LENGTH = 0.15e-6

# densities in uA/um, capacitance in fF/um
DENSITY = np.array([0.96, 2.52, 5.88, 8.55, 12.04, 16.40, 21.66, 27.80, 34.75, 42.41, 59.51])
GM_OVER_ID = np.array([20.47, 18.20, 15.64, 14.33, 13.02, 11.75, 10.55, 9.43, 8.43, 7.54, 6.08])
CGS_PER_WIDTH = np.array([1.080, 1.125, 1.166, 1.183, 1.199, 1.213, 1.226, 1.237, 1.247, 1.255, 1.269])

# noise factor coefficient of equation 3-13
FMIN_SLOPE = 1.62


def gm_over_id(density):
    """gm/Id (1/V) at a drain current density in A/m, which is also uA/um."""
    return float(np.interp(density, DENSITY, GM_OVER_ID))


def gate_capacitance_per_width(density):
    """Measured gate capacitance per width (F/m) at a drain current density in A/m."""
    return float(np.interp(density, DENSITY, CGS_PER_WIDTH)) * 1e-9


def long_channel_capacitance_per_width(cox=COX, length=LENGTH):
    """Cgs per width of equation 3-6, (2/3) Cox L."""
    return 2.0 / 3.0 * cox * length


def optimum_width(omega, rs, qopt, capacitance_per_width):
    """Equation 3-5 in the form W = 1 / (Qopt w0 Rs Cgs'), which is 3 / (2 Cox L Qopt w0 Rs) for Cgs' = (2/3) Cox L."""
    return 1.0 / (qopt * omega * rs * capacitance_per_width)


def transit_frequency(gm, cgs):
    """Equation 3-8, wT = gm / Cgs in rad/s."""
    return gm / cgs


def source_inductance(rs, omega_t):
    """Equation 3-9, Ls = Rs / wT."""
    return rs / omega_t


def gate_inductance(omega, cgs, ls, series_capacitance=None):
    """Equation 3-10, Lg = 1 / (w0^2 Cgs) - Ls, with an optional DC-block capacitance in series with Cgs."""
    capacitance = cgs if series_capacitance is None else cgs * series_capacitance / (cgs + series_capacitance)
    return 1.0 / (omega**2 * capacitance) - ls


def drain_inductance(omega, capacitance):
    """Equation 3-11, the Ld that resonates a tank capacitance."""
    return 1.0 / (omega**2 * capacitance)


def tank_capacitance(omega, ld):
    return 1.0 / (omega**2 * ld)


def tank_resistance(omega, ld, loaded_q):
    """Parallel resistance of a tank of loaded Q at w0."""
    return loaded_q * omega * ld


def deq_resistance(omega, ld, loaded_q, coil_q):
    """Rq in parallel with a coil of series-loss Q that gives the tank its loaded Q, infinite if the coil alone is lower."""
    target = 1.0 / tank_resistance(omega, ld, loaded_q)
    coil = 1.0 / (omega * ld * (coil_q + 1.0 / coil_q))
    return math.inf if target <= coil else 1.0 / (target - coil)


def voltage_gain(omega, omega_t, rp, rs):
    """Gain from the matched input port to the tank, (wT / w0)(Rp / Rs).

    The port voltage is half the source voltage at match and vgs is Q_in times that, with Q_in = 1 / (w0 Cgs Rs).
    Equation 3-12 is the input part alone.
    """
    return omega_t * rp / (omega * rs)


def drain_inductance_for_gain(gain, omega_t, rs, loaded_q):
    """Ld for a port-to-tank gain (linear) with Rp = Q w0 Ld, which makes the gain Q wT Ld / Rs."""
    return gain * rs / (loaded_q * omega_t)


def minimum_noise_factor(omega, omega_t):
    """Equation 3-13, F = 1 + 1.62 w0 / wT."""
    return 1.0 + FMIN_SLOPE * omega / omega_t


def noise_figure_db(input_noise, rs=50.0, temperature=T0):
    """NF from the input-referred noise density (V/sqrt(Hz)) at the source's open-circuit voltage."""
    return 10.0 * math.log10(1.0 + input_noise**2 / (4.0 * BOLTZMANN * temperature * rs))


@dataclass
class Design:
    w1: float
    cgs: float
    gm: float
    omega_t: float
    ls: float
    lg: float
    ld: float
    rq: float
    current: float
    gain_db: float
    fmin_db: float


def design(frequency=2.44e9, current=5e-3, rs=50.0, qopt=4.0, gain_db=21.0, loaded_q=3.5,
           coil_q=10.0, dc_block=5e-12):
    """Analytic starting point: W1 from Qopt, then Ls, Lg and an Ld for the tank gain wanted."""
    omega = 2 * math.pi * frequency

    # Cgs per width depends on density, which depends on W
    width = optimum_width(omega, rs, qopt, gate_capacitance_per_width(current / 200e-6))
    for _ in range(20):
        width = optimum_width(omega, rs, qopt, gate_capacitance_per_width(current / width))

    density = current / width
    cgs = gate_capacitance_per_width(density) * width
    gm = gm_over_id(density) * current
    omega_t = transit_frequency(gm, cgs)
    ls = source_inductance(rs, omega_t)
    lg = gate_inductance(omega, cgs, ls, dc_block)
    ld = drain_inductance_for_gain(10 ** (gain_db / 20), omega_t, rs, loaded_q)
    rq = deq_resistance(omega, ld, loaded_q, coil_q)
    rp = tank_resistance(omega, ld, loaded_q)
    return Design(
        w1=width, cgs=cgs, gm=gm, omega_t=omega_t, ls=ls, lg=lg, ld=ld, rq=rq, current=current,
        gain_db=20 * math.log10(voltage_gain(omega, omega_t, rp, rs)),
        fmin_db=10 * math.log10(minimum_noise_factor(omega, omega_t)),
    )
