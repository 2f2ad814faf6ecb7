# ============================================================================
# operating_point.py : loss-inclusive settled state of the power stage
# ============================================================================
"""Settled state of the hybrid converter for given input, load and timing.

The charging phase lasts D*T, with S1, S4 and (inside it) S2 on.  The
discharging phase carries the inductor current through S3, C_O, D1 and
C_FLY.  Around each REF edge S3 is off for a dead time, and its body diode
carries the current instead.
"""

import math
from dataclasses import dataclass

PERIOD = 1e-6
INDUCTANCE = 10e-6
R_INDUCTOR = 0.25
R_ESR = 5e-3
R_PACKAGE = 10e-3
V_OUT = 10.0                # V_P - V_N held by the bench duty loop

# On-resistance at full drive, 27 C, from the bench's sizing runs
R_S1_AT_3V7 = 0.5
R_S2 = 1.0
R_S3 = 0.5
R_S4 = 0.3
VT_S1 = 1.0                 # rough threshold, to scale S1 with its gate drive

# Schottky D1 and S3's body diode
D1_IS = 5e-7
D1_N = 1.0
D1_RS = 0.08
V_BODY_DIODE = 0.75

# S2 is on from 40 ns after REF rises to 30 ns before REF falls
S2_INSET = 70e-9


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def schottky_drop(current, temp_c=27.0):
    current = max(current, 1e-6)
    return D1_N * thermal_voltage(temp_c) * math.log(current / D1_IS) + D1_RS * current


def r_s1(vin):
    return R_S1_AT_3V7 * (3.7 - VT_S1) / (vin - VT_S1)


@dataclass
class OperatingPoint:
    duty: float             # effective charging share of the period
    i_valley: float
    i_peak: float
    v_cfly: float           # C_FLY voltage at the start of the charging phase
    v_cfly_mean: float


def settle(vin, iload, temp_c=27.0, dead_time=100e-9, duty_trim=0.0):
    """Duty, valley and peak current, and C_FLY voltage at the settled state.

    duty_trim is added to the volt-second balance's duty, for a correction
    measured on the bench.
    """
    duty = 0.7
    for _ in range(60):
        i_mean = iload / (1.0 - duty)
        t_refill = duty * PERIOD - S2_INSET
        i_refill = iload * PERIOD / t_refill

        # C_FLY sits below VIN by the drops of its refill path
        r_refill = r_s1(vin) + R_S2 + R_ESR
        v_cfly_mean = vin - r_s1(vin) * i_mean - i_refill * r_refill
        v_cfly_ripple = iload * PERIOD / 4.7e-6

        # Inductor voltage in each phase
        r_charge = r_s1(vin) + R_S4 + R_INDUCTOR + 2 * R_PACKAGE
        v_charge = vin - r_charge * i_mean - r_s1(vin) * i_refill * t_refill / (duty * PERIOD)
        r_discharge = R_S3 + R_INDUCTOR + 2 * R_ESR
        v_discharge = (V_OUT + schottky_drop(i_mean, temp_c) + r_discharge * i_mean
                       - v_cfly_mean)

        # Body diode of S3 in the dead time
        v_dead = (V_BODY_DIODE - R_S3 * i_mean) * dead_time / PERIOD

        new_duty = (v_discharge + v_dead) / (v_charge + v_discharge) + duty_trim
        if abs(new_duty - duty) < 1e-7:
            break
        duty = 0.5 * (duty + new_duty)

    ripple = v_charge * duty * PERIOD / INDUCTANCE
    if i_mean - ripple / 2 < 0:
        return _settle_discontinuous(vin, iload, temp_c, duty_trim)
    return OperatingPoint(
        duty=duty,
        i_valley=i_mean - ripple / 2,
        i_peak=i_mean + ripple / 2,
        v_cfly=v_cfly_mean - v_cfly_ripple / 2,
        v_cfly_mean=v_cfly_mean,
    )


def _settle_discontinuous(vin, iload, temp_c, duty_trim):
    """Discontinuous conduction: D1 blocks, so each cycle starts from zero."""
    duty = 0.5
    for _ in range(200):
        i_peak = vin * duty * PERIOD / INDUCTANCE
        v_discharge = V_OUT + schottky_drop(i_peak / 2, temp_c) - vin
        t_fall = i_peak * INDUCTANCE / v_discharge
        delivered = i_peak * t_fall / (2 * PERIOD)
        duty *= (iload / delivered) ** 0.25
    duty += duty_trim
    i_peak = vin * duty * PERIOD / INDUCTANCE
    return OperatingPoint(duty=duty, i_valley=0.0, i_peak=i_peak,
                          v_cfly=vin - iload * PERIOD / 4.7e-6 / 2, v_cfly_mean=vin)
