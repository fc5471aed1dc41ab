# ----------------------------------------------------------------------
# channel.py  held-output model of the sense channel
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class TopPlate:
    """Capacitances of one top plate (xp or xn), in farads."""
    sample: float        # to its own hold node (Cs)
    cross_sample: float  # to the other side's hold node
    feedback: float      # to its own output (Cf)
    cross_feedback: float  # to the other side's output
    ground: float        # to vss, the rails, the OTA gate and the autozero switch (Cp)

    def total(self, bridge):
        return (self.sample + self.cross_sample + self.feedback + self.cross_feedback
                + self.ground + bridge)


@dataclass
class Parameters:
    """Everything the model needs, fitted at one corner."""
    plate_p: TopPlate
    plate_n: TopPlate
    bridge: float          # xp to xn
    coupling_sw_xp: float  # sw to xp
    coupling_sw_xn: float  # sw to xn
    a0: float              # OTA differential gain at DC, real load
    gbw: float             # OTA unity-gain frequency, real load, Hz
    slew_rate: float       # differential output, V/s
    ron_phi2: float        # hold-node switch, ohm
    offset_autozero: float  # held output at the end of the track, V
    offset_injection: float  # held output at zero input less the above, V
    phi2_delay: float      # hold edge to the hold nodes tied to vss, s
    sampled_noise: float   # .noise, charge frozen on the top plates, V rms at the input
    hold_noise: float      # .noise, OTA and hold-node switches, V rms at the input
    temperature: float     # degrees C


# ======================================================================
# Charge transfer
# ======================================================================

def charge_transfer(ks, sw, plate_p, plate_n, bridge, a0):
    """Change of outp - outn when the hold nodes fall from (ks, sw) to vss.

    Charge on each top plate X, with hold nodes h, outputs o and the other plate Y:
        Ct_X dX - Cs_X dh_X - Ci_X dh_Y - Cf_X do_X - Co_X do_Y - Cb dY = 0
    OTA (xp drives inn, xn drives inp):  dop - don = A0 (dxn - dxp)
    CMFB holds the output common mode:   dop + don = 0
    With A0 infinite and equal sides this is (Cs/Cf)(ks - sw).
    """
    dhp, dhn = -ks, -sw
    matrix = np.array([
        # dxp                         dxn                          dop                       don
        [plate_p.total(bridge),       -bridge,                     -plate_p.feedback,        -plate_p.cross_feedback],
        [-bridge,                     plate_n.total(bridge),       -plate_n.cross_feedback,  -plate_n.feedback],
        [a0,                          -a0,                         1.0,                      -1.0],
        [0.0,                         0.0,                         1.0,                      1.0],
    ])
    charge = np.array([
        plate_p.sample * dhp + plate_p.cross_sample * dhn,
        plate_n.sample * dhn + plate_n.cross_sample * dhp,
        0.0,
        0.0,
    ])
    _, _, dop, don = np.linalg.solve(matrix, charge)
    return dop - don


def closed_loop_gain(cs, cf, cp, a0):
    """G = (Cs/Cf) / (1 + (Cs + Cf + Cp)/(A0 Cf)), one side of a symmetric stage."""
    return (cs / cf) / (1.0 + (cs + cf + cp) / (a0 * cf))


def feedback_factor(cs, cf, cp):
    """beta = Cf/(Cs + Cf + Cp)"""
    return cf / (cs + cf + cp)


# ======================================================================
# Offset
# ======================================================================

def offset(offset_autozero, offset_injection):
    """Vos,out = Vaz + Vinj: the OTA's offset left by the autozero, then the
    charge that the opening switches leave on the top plates, both at the output."""
    return offset_autozero + offset_injection


# ======================================================================
# Switch-node coupling
# ======================================================================

def coupling(coupling_sw_xn, coupling_sw_xp, cs, gain, dsw):
    """dVout = G (C(sw -> xn) - C(sw -> xp)) dsw / Cs, sw moving in the hold."""
    return gain * (coupling_sw_xn - coupling_sw_xp) * dsw / cs


# ======================================================================
# Settling
# ======================================================================

def time_constant(gbw, beta, ron_phi2, cs):
    """tau = 1/(2 pi beta GBW) + Ron Cs, the loop with the phi2 switch in series."""
    return 1.0 / (2.0 * math.pi * beta * gbw) + ron_phi2 * cs


def settling_error(step, slew_rate, tau, elapsed):
    """Error left of a step after elapsed seconds.

    The output slews at SR while the error is above SR tau, then follows
        e(t) = e1 exp(-(t - t_slew)/tau),  e1 = min(|step|, SR tau)
    """
    if elapsed <= 0.0:
        return step
    size = abs(step)
    linear = slew_rate * tau
    slewing = max(size - linear, 0.0) / slew_rate
    if elapsed < slewing:
        remaining = size - slew_rate * elapsed
    else:
        remaining = min(size, linear) * math.exp(-(elapsed - slewing) / tau)
    return math.copysign(remaining, step)


# ======================================================================
# Noise
# ======================================================================

def ktc_noise(cs, temperature):
    """vn = sqrt(2 k T / Cs), both sides' sampled kT/C at the input."""
    return math.sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / cs)


def input_noise(sampled_noise, hold_noise):
    """vn,in = sqrt(vn,sampled^2 + vn,hold^2)"""
    return math.hypot(sampled_noise, hold_noise)


# ======================================================================
# Held output
# ======================================================================

def mean_plate(parameters):
    """Average of the two sides, for the terms that take one side."""
    p, n = parameters.plate_p, parameters.plate_n
    cs = 0.5 * (p.sample - p.cross_sample + n.sample - n.cross_sample)
    cf = 0.5 * (p.feedback - p.cross_feedback + n.feedback - n.cross_feedback)
    ct = 0.5 * (p.total(parameters.bridge) + n.total(parameters.bridge))
    return cs, cf, ct - cs - cf


def held_output(parameters, ks, sw, elapsed, dsw=0.0):
    """outp - outn, elapsed seconds after the hold edge, with sw moved by dsw
    since that edge. The step starts from the autozero level of the track."""
    cs, cf, cp = mean_plate(parameters)
    gain = closed_loop_gain(cs, cf, cp, parameters.a0)
    beta = feedback_factor(cs, cf, cp)
    tau = time_constant(parameters.gbw, beta, parameters.ron_phi2, cs)

    final = (charge_transfer(ks, sw, parameters.plate_p, parameters.plate_n,
                             parameters.bridge, parameters.a0)
             + offset(parameters.offset_autozero, parameters.offset_injection)
             + coupling(parameters.coupling_sw_xn, parameters.coupling_sw_xp, cs, gain, dsw))
    error = settling_error(final - parameters.offset_autozero, parameters.slew_rate, tau,
                           elapsed - parameters.phi2_delay)
    return final - error
