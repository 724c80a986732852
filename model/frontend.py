# ------------------------------------------------------------------------------
# frontend.py                charge-amplifier equations of the front end
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Params:
    """Front-end parameters in SI units, one set a corner."""

    # levels
    vcm:  float = 0.6
    vrst: float = 0.9
    vexc: float = 0.8

    # capacitors on the sense node and at the output
    cf:     float = 4e-12
    cb:     float = 3e-12
    ct:     float = 1e-12
    c_sns:  float = 0.0
    c_in:   float = 0.0
    c_out:  float = 12e-12
    c_stray: float = 0.5e-12

    # OTA: balance input (sns - vcm) against vout, and output current against Vid
    balance_vout: tuple = (0.0, 1.8)
    balance_vin:  tuple = (0.0, 0.0)
    iout_vid:     tuple = (-0.1, 0.0, 0.1)
    iout_amp:     tuple = (-40e-6, 0.0, 40e-6)
    gm:           float = 240e-6
    gm_loop:      float = 240e-6

    # switch network, r_reset with the vrst pin's source
    q_inj:   float = 0.0
    r_reset: float = 2e3

    # noise
    temp_c:   float = 27.0
    s_white:  float = 20e-9
    f_corner: float = 0.0
    f_low:    float = 1.0

    def balance(self, vout):
        """Inverting-input voltage above vcm that holds vout (offset and finite gain)."""
        return np.interp(vout, self.balance_vout, self.balance_vin)

    def iout(self, vid):
        return np.interp(vid, self.iout_vid, self.iout_amp)


# plan values, with the OTA at its 60 dB gain limit and no offset
NOMINAL = Params(balance_vout=(0.0, 1.8), balance_vin=(0.9e-3, -0.9e-3))


# ------------------------------------------------------------------------------
# Drive plates
# ------------------------------------------------------------------------------

def normal_plates(p, cs):
    """(C, reset level, transfer level) of each plate in a normal conversion."""
    return [(cs, p.vexc, 0.0), (p.cb, 0.0, p.vexc), (p.ct, 0.0, 0.0), (p.ct, 0.0, 0.0)]


def selftest_plates(p, cs, up, down):
    return [(cs, 0.0, 0.0), (p.cb, 0.0, 0.0),
            (p.ct, p.vexc if up else 0.0, 0.0),
            (p.ct, 0.0, p.vexc if down else 0.0)]


def c_total(p, cs):
    return cs + p.c_stray + p.cb + 2*p.ct + p.cf + p.c_sns + p.c_in


def charge_step(plates):
    return sum(c*(v_reset - v_transfer) for c, v_reset, v_transfer in plates)


# ------------------------------------------------------------------------------
# Settled output
# ------------------------------------------------------------------------------

def reset_level(p):
    """vout when ph1e opens: vrst plus the OTA's current in the reset switch."""
    vout = p.vrst
    for _ in range(20):
        vout = p.vrst + p.r_reset*p.gm*p.balance(vout)
    return vout


def settled(p, cs, plates=None):
    """Solve Cf (vout - vreset) = sum C dV - q_inj + Ctot balance(vout) for vout."""
    plates = normal_plates(p, cs) if plates is None else plates
    ctot = c_total(p, cs)
    step = charge_step(plates) - p.q_inj
    vreset = reset_level(p)

    def residual(vout):
        return p.cf*(vout - vreset) - step - ctot*p.balance(vout)

    low, high = -1.0, 3.0
    if residual(low) > 0 or residual(high) < 0:
        raise ValueError("settled output outside -1 to 3 V")
    for _ in range(80):
        middle = 0.5*(low + high)
        if residual(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5*(low + high)


def ideal(p, cs):
    return p.vrst + p.vexc*(cs - p.cb)/p.cf


def selftest_levels(p, cs=3e-12):
    """vout at the -1, 0 and +1 pF steps."""
    return (settled(p, cs, selftest_plates(p, cs, up=False, down=True)),
            settled(p, cs, selftest_plates(p, cs, up=True, down=True)),
            settled(p, cs, selftest_plates(p, cs, up=True, down=False)))


# ------------------------------------------------------------------------------
# Transfer: C_eff dvout/dt = Iout(Vid), the OTA's static curve scaled so that its
# small-signal slope gives the loop's time constant
# ------------------------------------------------------------------------------

def c_effective(p, cs):
    return p.c_out + p.cf*(1 - p.cf/c_total(p, cs))


def time_constant(p, cs):
    """Closed-loop tau = C_eff / (beta Gm_loop), beta = Cf / Ctot."""
    return c_effective(p, cs)*c_total(p, cs)/(p.cf*p.gm_loop)


def transfer(p, cs, t_stop=9.75e-6, dt=0.5e-9):
    """vout against time from the transfer edge, from the reset level."""
    plates = normal_plates(p, cs)
    ctot = c_total(p, cs)
    c_eff = c_effective(p, cs)
    step = charge_step(plates)
    vreset = reset_level(p)
    sns0 = p.vcm + p.q_inj/ctot
    scale = p.gm_loop/p.gm
    zero = float(np.interp(0.0, p.iout_amp, p.iout_vid))

    time = np.arange(0.0, t_stop, dt)
    vout = np.empty_like(time)
    v = vreset
    for k in range(len(time)):
        vout[k] = v
        sns = sns0 + (p.cf*(v - vreset) - step)/ctot
        vid = p.vcm + p.balance(v) - sns
        v += dt*scale*p.iout(vid + zero)/c_eff
    return time, vout


def settle_time(time, vout, band):
    """Last exit from +-band around the final value."""
    outside = np.abs(vout - vout[-1]) > band
    if not outside.any():
        return 0.0
    return time[np.nonzero(outside)[0][-1] + 1]


def slew_rate(time, vout):
    """0.6 of the step over the 20 to 80% time, t20 the last crossing before t80."""
    start, final = vout[0], vout[-1]
    fraction = (vout - start)/(final - start)
    k80 = np.nonzero(fraction >= 0.8)[0][0]
    k20 = np.nonzero(fraction[:k80] < 0.2)[0][-1] + 1
    return 0.6*abs(final - start)/(time[k80] - time[k20])


# ------------------------------------------------------------------------------
# Noise, referred to the sensor in farads
# ------------------------------------------------------------------------------

def kt(p):
    return BOLTZMANN*(p.temp_c + 273.15)


def noise_terms(p, cs):
    """Transfer, reset and plate terms as output voltage variance."""
    ctot = c_total(p, cs)
    noise_gain = ctot/p.cf
    f3db = 1/(2*np.pi*time_constant(p, cs))

    # OTA density s_white (1 + f_corner/f) through a one-pole closed loop
    transfer = (noise_gain*p.s_white)**2*(np.pi/2*f3db + p.f_corner*np.log(f3db/p.f_low))

    # both reset switches sampled on their nodes, and the OTA's current in the vrst switch
    c_vout = p.c_out + p.cf
    ota_reset = (p.s_white*p.gm*p.r_reset)**2/(4*p.r_reset*c_vout)
    reset = kt(p)/ctot + kt(p)/c_vout + ota_reset

    # drive-plate switches sampled on every plate that steps
    plates = kt(p)*(cs + p.cb + 2*p.ct)/p.cf**2
    return transfer, reset, plates


def noise_farads(p, cs):
    """rms charge noise a sample, as a sensor capacitance."""
    return np.sqrt(sum(noise_terms(p, cs)))*p.cf/p.vexc
