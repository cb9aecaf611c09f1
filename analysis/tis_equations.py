"""Equations (1) and (3) to (12) of "A 160 Gb/s PAM-4 optical receiver using a fully differential
transimpedance amplifier in SiGe BiCMOS", section III-A, in sympy, with the paper's symbols.

H is the differential transimpedance of the TIS in the small-signal circuit of the paper's Fig. 3: the PD
current source with C_pd, R_s and L_bw in series into the input node, C_pi from the input node to ground,
R_F from the output back to the input, and the TIS amplifier A(s) = A / (1 + s tau) from input to output.
We read the paper's H as a magnitude: the amplifier inverts, so H of a real circuit carries a minus sign
that the paper leaves out, and every comparison here is made in |H| (dB).
"""

import sympy as sp

s = sp.Symbol("s")

# small-signal symbols (Fig. 3, equations (5) to (12))
A = sp.Symbol("A", positive=True)
tau = sp.Symbol("tau", positive=True)
R_F = sp.Symbol("R_F", positive=True)
C_T = sp.Symbol("C_T", positive=True)
C_pd = sp.Symbol("C_pd", positive=True)
C_pi = sp.Symbol("C_pi", positive=True)
C_eq = sp.Symbol("C_eq", positive=True)
R_s = sp.Symbol("R_s", positive=True)
L_bw = sp.Symbol("L_bw", positive=True)

# terms of equation (1)
V_DD = sp.Symbol("V_DD", positive=True)
R_c1 = sp.Symbol("R_c1", positive=True)
I_b1 = sp.Symbol("I_b1", positive=True)
I_b0 = sp.Symbol("I_b0", nonnegative=True)
V_be_Q2 = sp.Symbol("V_be_Q2", positive=True)
V_cm = sp.Symbol("V_cm", positive=True)
V_be_Q0 = sp.Symbol("V_be_Q0", positive=True)

# (1), section III-A: DC current of the IDCC sink M1. The bracket is the TIS output (VDD less the drop on
# R_c1 and Q2's Vbe), the second term the input (Vcm plus Q0's Vbe); their difference drives R_F.
I_D_M1 = ((V_DD - R_c1 * (I_b1 / 2 - I_b0) - V_be_Q2) - (V_cm + V_be_Q0)) / R_F

# (1) with the drop on R_c1 as a term of its own, V_c1 = R_c1 (I_b1/2 - I_b0), as an operating point gives it
V_c1 = sp.Symbol("V_c1", positive=True)
I_D_M1_by_drop = sp.simplify(I_D_M1.subs(I_b1, 2 * (V_c1 / R_c1 + I_b0)))


def asymptotic(H_inf, T):
    """(3): H = H(T=inf) T / (1 + T)."""
    return H_inf * T / (1 + T)


# (4) and (5): H(T=inf) and the loop gain with L_bw = 0 and R_s = 0
H_inf_zbw0 = R_F
T_zbw0 = A / ((1 + s * tau) * (1 + s * C_T * R_F))

# (6)
C_T_sum = C_pd + C_pi

# (7): (4) and (5) put into (3)
H_zbw0 = (A * R_F / (A + 1)) / (1 + s * (tau + C_T * R_F) / (A + 1) + s**2 * C_T * R_F * tau / (A + 1))

# (9)
omega_n0 = 1 / sp.sqrt(L_bw * C_pd)
Q_0 = sp.sqrt(L_bw / C_pd) / R_s

# (8)
pd_network = 1 + s / (omega_n0 * Q_0) + (s / omega_n0)**2
H_inf = H_inf_zbw0 / pd_network

# (11)
C_eq_series = C_pi * C_pd / (C_pi + C_pd)

# (12)
omega_np = 1 / sp.sqrt(L_bw * C_eq)
Q_p = sp.sqrt(L_bw / C_eq) / R_s

# (10)
loop_network = 1 + s / (omega_np * Q_p) + (s / omega_np)**2
T = T_zbw0 * pd_network / loop_network

# (3) with (8) and (10): the paper's transimpedance with the PD, bondwire and input network
H = asymptotic(H_inf, T)

# The loop gain of Fig. 3 solved without approximation: the amplifier drives R_F into the input node,
# which holds C_pi and, through R_s and L_bw, C_pd.
Z_bw = R_s + s * L_bw
Y_in = s * C_pi + 1 / (Z_bw + 1 / (s * C_pd))
T_exact = A / (1 + s * tau) / (1 + R_F * Y_in)
H_exact = asymptotic(H_inf, T_exact)

# What (10) drops from the denominator of (1 + s C_T R_F) (1 + s C_eq Z_bw): the exact loop has
# s C_pd Z_bw where the product has s C_eq Z_bw. The exact H is then the paper's H with
# (1 + s tau) dropped added to the denominator D + N of (3), where T = N / D.
dropped = s * (R_s + s * L_bw) * (C_pd - C_eq)
loop_numerator = A * pd_network
loop_denominator = (1 + s * tau) * (1 + s * C_T * R_F) * loop_network
relative_dropped = (1 + s * tau) * dropped / (loop_denominator + loop_numerator)

# (6) and (11) put in, for evaluation from C_pd and C_pi
DERIVED = {C_T: C_T_sum, C_eq: C_eq_series}

PARAMETERS = (A, tau, R_F, C_pi, C_pd, R_s, L_bw)


def evaluator(expression, derived=True):
    """A numpy function of (s, A, tau, R_F, C_pi, C_pd, R_s, L_bw) for expression, with C_T and C_eq
    given by (6) and (11) unless derived is False."""
    if derived:
        expression = expression.subs(DERIVED)
    return sp.lambdify((s,) + PARAMETERS, expression, "math")
