"""Compensation equations"""

import math
from typing import NamedTuple

# The formulas are those of "Design of Low Power Sub-Threshold Two-Stage CMOS OTAs Using
# Different Compensation Techniques" (Section 4.2, Tables X and XI, and Section 5.3, Table XVI).
# Quantities are in SI units, phase margins in degrees.


class EquationError(ValueError):
    pass


class Miller(NamedTuple):
    """C_c and R_c of MCNR and MCPZC."""
    cc: float
    rc: float


class Buffered(NamedTuple):
    """C_c and the buffer's transconductance, g_mVB of VBC or g_mCB of CBC."""
    cc: float
    gm_buffer: float


def checked(**values):
    """The values, each a finite number above zero, in the order given."""
    for name, number in values.items():
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise EquationError(f"{name} must be a finite number above zero, not {number!r}")
    return tuple(float(number) for number in values.values())


def tangent(phase_margin_deg):
    """tan(Phi) for a phase margin strictly between 0 and 90 degrees."""
    (phase,) = checked(phase_margin_deg=phase_margin_deg)
    if phase >= 90:
        raise EquationError(f"phase margin {phase:g} deg: the formulas need less than 90 deg, where tan(Phi) runs out")
    return math.tan(math.radians(phase))


# Stage values

def transconductance(current, n, v_t):
    """g_m = I_D / (n v_t) in weak inversion."""
    current, n, v_t = checked(current=current, n=n, v_t=v_t)
    return current / (n * v_t)


def qfg_divider(c_qfg, c_qfg_node):
    """k = C_QFG / (C_QFG + C_QFGnode), the share of node A's signal that reaches M10's gate."""
    c_qfg, c_qfg_node = checked(c_qfg=c_qfg, c_qfg_node=c_qfg_node)
    return c_qfg / (c_qfg + c_qfg_node)


def second_stage_gm(gm9, gm10=None, k=1.0):
    """g_m2: g_m9 for the class-A stage, g_m9 + k g_m10 for the class-AB stage.

    The thesis takes k = 1 (Section 4.2). This design's quasi-floating gate reaches M10
    through C_QFG, so k is qfg_divider() of the operating point.
    """
    if gm10 is None:
        return checked(gm9=gm9)[0]
    gm9, gm10, k = checked(gm9=gm9, gm10=gm10, k=k)
    if k > 1:
        raise EquationError(f"k must not exceed 1, not {k:g}")
    return gm9 + k * gm10


def second_stage_current(i_branch, output_class):
    """I_2 of the current form: the output branch's current, twice it for the class-AB stage (Section 5.2)."""
    (i_branch,) = checked(i_branch=i_branch)
    return alpha_of(output_class) * i_branch


def first_stage_capacitance(c_db6, c_db8, c_gg9, c_qfg=None, c_qfg_node=None):
    """C_A at node A: equation (47), plus C_QFG in series with the QFG node where the stage has one."""
    c_db6, c_db8, c_gg9 = checked(c_db6=c_db6, c_db8=c_db8, c_gg9=c_gg9)
    total = c_db6 + c_db8 + c_gg9
    if c_qfg is None and c_qfg_node is None:
        return total
    c_qfg, c_qfg_node = checked(c_qfg=c_qfg, c_qfg_node=c_qfg_node)
    return total + c_qfg * c_qfg_node / (c_qfg + c_qfg_node)


def first_stage_resistance(gds8):
    """r_o1 = 1 / g_ds8, equation (36)."""
    return 1 / checked(gds8=gds8)[0]


def gbw_ratio(phase_margin_deg):
    """omega_GBW / omega_GBWi of the current buffer, sqrt(1 + 4 / tan(Phi)) - 1 (equations 42 and 46)."""
    return math.sqrt(1 + 4 / tangent(phase_margin_deg)) - 1


# Compensation, transconductance form (Table X)

def mcnr(gm1, gm2, c_load, phase_margin_deg):
    """Miller compensation with nulling resistor, equation (39): Miller(C_c, R_c)."""
    gm1, gm2, c_load = checked(gm1=gm1, gm2=gm2, c_load=c_load)
    return Miller(gm1 / gm2 * c_load * tangent(phase_margin_deg), 1 / gm2)


def mcpzc(gm1, gm2, c_load, c_a, phase_margin_deg):
    """Miller compensation with pole-zero cancellation, equation (40): Miller(C_c, R_c).

    C_c carries tan(Phi)/2 as in the thesis's calculation script (Appendix A). The text of
    Table X lost the 1/2, and only the script reproduces Table XV.
    """
    gm1, gm2, c_load, c_a = checked(gm1=gm1, gm2=gm2, c_load=c_load, c_a=c_a)
    tan = tangent(phase_margin_deg)
    ratio = gm1 / gm2
    cc = ratio * tan / 2 * (1 + math.sqrt(1 + 4 * c_load / (c_a * ratio * tan))) * c_a
    return Miller(cc, mcpzc_resistor(gm2, c_load, cc))


def mcpzc_resistor(gm2, c_load, cc):
    """R_c = (C_L + C_c) / (g_m2 C_c), whose zero cancels the second pole (equation 40)."""
    gm2, c_load, cc = checked(gm2=gm2, c_load=c_load, cc=cc)
    return (c_load + cc) / (gm2 * cc)


def vbc(gm1, gm2, c_load, c_a, phase_margin_deg):
    """Voltage-buffer compensation, equation (41): Buffered(C_c, g_mVB)."""
    gm1, gm2, c_load, c_a = checked(gm1=gm1, gm2=gm2, c_load=c_load, c_a=c_a)
    cc = math.sqrt(gm1 / gm2 * c_load * c_a * tangent(phase_margin_deg))
    return Buffered(cc, gm2 * cc / c_load)


def cbc(gm1, gm2, c_load, c_a, r_o1, phase_margin_deg):
    """Current-buffer compensation, equation (42): Buffered(C_c, g_mCB).

    The term C_L / (2 g_m2 r_o1) is subtracted outside the square root, as in the thesis's
    calculation script (Appendix A). The text of Table X puts it inside, and only the
    script reproduces Table XV. Table X writes the node capacitance as C_AC, which
    equation (47) makes equal to C_A.
    """
    gm1, gm2, c_load, c_a, r_o1 = checked(gm1=gm1, gm2=gm2, c_load=c_load, c_a=c_a, r_o1=r_o1)
    ratio = gbw_ratio(phase_margin_deg)
    cc = math.sqrt(gm1 / gm2 / ratio * c_load * c_a) - c_load / (2 * gm2 * r_o1)
    if cc <= 0:
        raise EquationError(f"CBC gives C_c = {cc:.4g} F: C_L / (2 g_m2 r_o1) exceeds the square-root term")
    return Buffered(cc, tangent(phase_margin_deg) / ratio * gm1)


# Compensation, current form (Table XI)

def mcnr_current(i1, i2, c_load, phase_margin_deg, n, v_t):
    """Equation (43): Miller(C_c, R_c) from the stage currents."""
    i1, i2, c_load, n, v_t = checked(i1=i1, i2=i2, c_load=c_load, n=n, v_t=v_t)
    return Miller(i1 / i2 * c_load * tangent(phase_margin_deg), n * v_t / i2)


def mcpzc_current(i1, i2, c_load, c_a, phase_margin_deg, n, v_t):
    """Equation (44): Miller(C_c, R_c), with the tan(Phi)/2 of the calculation script (Appendix A)."""
    i1, i2, c_load, c_a, n, v_t = checked(i1=i1, i2=i2, c_load=c_load, c_a=c_a, n=n, v_t=v_t)
    tan = tangent(phase_margin_deg)
    ratio = i1 / i2
    cc = ratio * tan / 2 * (1 + math.sqrt(1 + 4 * c_load / (c_a * ratio * tan))) * c_a
    return Miller(cc, (c_load + cc) * n * v_t / (i2 * cc))


def vbc_current(i1, i2, c_load, c_a, phase_margin_deg, n, v_t):
    """Equation (45): Buffered(C_c, g_mVB)."""
    i1, i2, c_load, c_a, n, v_t = checked(i1=i1, i2=i2, c_load=c_load, c_a=c_a, n=n, v_t=v_t)
    cc = math.sqrt(i1 / i2 * c_load * c_a * tangent(phase_margin_deg))
    return Buffered(cc, i2 / (n * v_t) * cc / c_load)


def cbc_current(i1, i2, c_load, c_a, r_o1, phase_margin_deg, n, v_t):
    """Equation (46): Buffered(C_c, g_mCB), with the second C_c term outside the square root (Appendix A)."""
    i1, i2, c_load, c_a, r_o1, n, v_t = checked(i1=i1, i2=i2, c_load=c_load, c_a=c_a, r_o1=r_o1, n=n, v_t=v_t)
    ratio = gbw_ratio(phase_margin_deg)
    cc = math.sqrt(i1 / i2 / ratio * c_load * c_a) - c_load * n * v_t / (2 * i2 * r_o1)
    if cc <= 0:
        raise EquationError(f"CBC gives C_c = {cc:.4g} F: C_L n v_t / (2 I_2 r_o1) exceeds the square-root term")
    return Buffered(cc, tangent(phase_margin_deg) / ratio * i1 / (n * v_t))


# Bandwidth and figures of merit (Section 5.3)

def gbw(gm1, cc):
    """GBW in Hz, g_m1 / (2 pi C_c), equation (48)."""
    gm1, cc = checked(gm1=gm1, cc=cc)
    return gm1 / (2 * math.pi * cc)


def fom_s(gbw_hz, c_load, gm_total):
    """FOM_S = GBW C_L / g_mT, equation (49). Dimensionless; 1e-3 of it is one MHz pF/(mA/V)."""
    gbw_hz, c_load, gm_total = checked(gbw_hz=gbw_hz, c_load=c_load, gm_total=gm_total)
    return gbw_hz * c_load / gm_total


def fom_s_ratio(first, total, c_load, cc):
    """FOM_S = (1 / 2 pi) (first / total) (C_L / C_c), equation (50).

    first / total is g_m1 / g_mT in the transconductance form and I_1 / I_T in the current form.
    """
    first, total, c_load, cc = checked(first=first, total=total, c_load=c_load, cc=cc)
    if first > total:
        raise EquationError(f"the first stage's share {first:.4g} exceeds the total {total:.4g}")
    return first / total * c_load / cc / (2 * math.pi)


def fom_s_current(gbw_hz, c_load, i_total):
    """FOM_S = GBW C_L / I_T in 1/V, equation (51); 1e-3 of it is one MHz pF/mA."""
    gbw_hz, c_load, i_total = checked(gbw_hz=gbw_hz, c_load=c_load, i_total=i_total)
    return gbw_hz * c_load / i_total


def fom_l(slew, c_load, i_total):
    """FOM_L = SR C_L / I_T in 1/V, equation (54), with SR in V/s; 1e-3 of it is one V pF/(us mA)."""
    slew, c_load, i_total = checked(slew=slew, c_load=c_load, i_total=i_total)
    return slew * c_load / i_total


def mean_slew(rise, fall):
    """(SR+ + |SR-|) / 2, the slew that the thesis's FOM_L script takes (Appendix D). The falling slew may carry its sign."""
    if isinstance(fall, (int, float)) and not isinstance(fall, bool):
        fall = abs(fall)
    rise, fall = checked(rise=rise, fall=fall)
    return (rise + fall) / 2


# FOM expressions of Table XVI; ratio is g_m1/g_m2 (57a to 60a) or I_1/I_2 (57b to 60b), alpha 1 for class A and 2 for class AB

def alpha_of(output_class):
    """1 for the class-A stage, 2 for the class-AB stage."""
    factors = {"A": 1, "AB": 2}
    if output_class not in factors:
        raise EquationError(f"output class must be A or AB, not {output_class!r}")
    return factors[output_class]


def fom_mcnr(ratio, phase_margin_deg, output_class):
    """Equation (57)."""
    (ratio,) = checked(ratio=ratio)
    return alpha_of(output_class) / ((ratio + 1) * tangent(phase_margin_deg)) / (2 * math.pi)


def fom_mcpzc(ratio, c_load, c_a, phase_margin_deg, output_class):
    """Equation (58), with (1 + sqrt(...)) in the denominator as in the thesis's FOM script (Appendix D)."""
    ratio, c_load, c_a = checked(ratio=ratio, c_load=c_load, c_a=c_a)
    alpha = alpha_of(output_class)
    tan = tangent(phase_margin_deg)
    root = 1 + math.sqrt(1 + 4 * alpha * c_load / (c_a * ratio * tan))
    return 2 * alpha / ((ratio + 1) * tan * root) * c_load / c_a / (2 * math.pi)


def fom_vbc(ratio, c_load, c_a, phase_margin_deg, output_class):
    """Equation (59)."""
    ratio, c_load, c_a = checked(ratio=ratio, c_load=c_load, c_a=c_a)
    alpha = alpha_of(output_class)
    tan = tangent(phase_margin_deg)
    return math.sqrt(ratio * alpha / tan * c_load / c_a) / (ratio + 1 + math.sqrt(ratio * alpha * c_a / c_load * tan)) / (2 * math.pi)


def fom_cbc(ratio, c_load, c_a, phase_margin_deg, output_class):
    """Equation (60), whose C_AC is C_A. Like the thesis's expression it leaves out the r_o1 term of C_c."""
    ratio, c_load, c_a = checked(ratio=ratio, c_load=c_load, c_a=c_a)
    alpha = alpha_of(output_class)
    gain = gbw_ratio(phase_margin_deg)
    return math.sqrt(ratio * alpha * gain * c_load / c_a) / (ratio * (1 + tangent(phase_margin_deg) / gain) + 1) / (2 * math.pi)
