"""Symbolic biquad of ideal ECCIIs"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from collections.abc import Sequence

import sympy

s = sympy.Symbol("s")
GROUND = "0"
TOLERANCE = 1e-9


@dataclasses.dataclass(frozen=True)
class Conveyor:
    """An ideal ECCII: v_x = v_y, i_y = 0 and i_z = polarity k i_x, currents taken into the terminals."""

    name: str
    y: str
    x: str
    z: str
    polarity: int

    def __post_init__(self) -> None:
        if self.polarity not in (1, -1):
            raise ValueError(f"{self.name}: polarity {self.polarity!r} must be +1 or -1")


@dataclasses.dataclass(frozen=True)
class Passive:
    """A resistor or a capacitor between two nodes."""

    name: str
    kind: str
    a: str
    b: str

    def __post_init__(self) -> None:
        if self.kind not in ("R", "C"):
            raise ValueError(f"{self.name}: kind {self.kind!r} must be R or C")


# The biquad as the architecture's table wires it; nodes 1 to 3, X nodes x2 to x8 through R2 to R8 to VCM
CONVEYORS = (
    Conveyor("E1", GROUND, "in", "n1", 1),
    Conveyor("E2", "n1", "x2", "n2", 1),
    Conveyor("E3", "n2", "x3", "n3", 1),
    Conveyor("E4", "n1", "x4", "out", 1),
    Conveyor("E5", "n2", "x6", "out", 1),
    Conveyor("E6", "n3", "x8", "out", 1),
    Conveyor("E7", "n2", "x5", "n1", -1),
    Conveyor("E8", "n3", "x7", "n1", -1),
)
PASSIVES = (
    Passive("R1", "R", "n1", GROUND),
    *(Passive(f"R{index}", "R", f"x{index}", GROUND) for index in range(2, 9)),
    Passive("C1", "C", "n2", GROUND),
    Passive("C2", "C", "n3", GROUND),
)
NODES = ("n1", "n2", "n3")

# Codes n of ECCII 1 to 8 in each mode; k = n / 2
MODES: dict[int, tuple[tuple[int, ...], str]] = {
    1: ((2, 2, 2, 0, 0, 2, 2, 2), "LP"),
    2: ((2, 2, 2, 0, 0, 4, 2, 2), "LP"),
    3: ((2, 2, 2, 0, 2, 0, 2, 2), "BP"),
    4: ((2, 2, 2, 0, 2, 0, 2, 4), "BP"),
    5: ((2, 2, 2, 2, 0, 0, 2, 2), "HP"),
    6: ((2, 2, 2, 0, 0, 3, 2, 2), "LP"),
    7: ((2, 2, 2, 0, 2, 0, 2, 3), "BP"),
}


def gains() -> tuple[sympy.Symbol, ...]:
    return tuple(sympy.Symbol(f"k{index}", positive=True) for index in range(1, 9))


def element_symbols() -> dict[str, sympy.Symbol]:
    return {passive.name: sympy.Symbol(passive.name, positive=True) for passive in PASSIVES}


@dataclasses.dataclass(frozen=True)
class Solution:
    """Transfer functions from IIN: to IOUT, the current into the 0 V sense at out, and to each node's voltage."""

    output: sympy.Expr
    nodes: dict[str, sympy.Expr]
    characteristic: sympy.Expr
    equations: dict[str, sympy.Expr]


def solve(conveyors: Sequence[Conveyor] = CONVEYORS, passives: Sequence[Passive] = PASSIVES,
          delay: sympy.Expr = sympy.Integer(1), leads: dict[str, sympy.Symbol] | None = None,
          transfer: bool = True) -> Solution:
    """Nodal solution of the element equations, for symbolic k, R and C.

    delay multiplies every ECCII's i_z (exp(-s tau) or 1 / (1 + s tau) for the delay study), and leads puts a
    resistor in series with the named capacitors. transfer=False leaves the transfer functions out and keeps
    only the characteristic polynomial, which is all that the delay study needs.

    v_x = v_y puts each X node at its Y node's voltage, and KCL at the X node then gives i_x, so only the
    nodes that no X terminal sits on stay unknown."""
    k = gains()
    values = element_symbols()
    x_nodes = {item.x for item in conveyors}
    others = {node for item in conveyors for node in (item.y, item.z)} | {
        node for item in passives for node in (item.a, item.b)}
    nodes = sorted((others | x_nodes) - {GROUND})
    if "in" not in x_nodes or "out" not in nodes:
        raise ValueError("the circuit needs an X terminal at in and a Z terminal at out")
    shared = x_nodes & {node for item in conveyors for node in (item.y, item.z)}
    if shared or len(x_nodes) != len(conveyors):
        raise ValueError(f"an X node is shared with another terminal: {sorted(shared) or 'two X terminals'}")
    unknown = [node for node in nodes if node not in x_nodes and node != "out"]
    source = sympy.Symbol("I_in")
    voltage = {node: sympy.Symbol(f"V_{node}") for node in unknown}
    voltage[GROUND] = voltage["out"] = sympy.Integer(0)
    for item in conveyors:
        voltage[item.x] = voltage[item.y]

    # Sum the currents that leave each node through the resistors and capacitors
    leaving = {node: sympy.Integer(0) for node in nodes}
    leads = leads or {}
    for item in passives:
        admittance = 1 / values[item.name] if item.kind == "R" else s * values[item.name]
        if item.name in leads:
            admittance = admittance / (1 + admittance * leads[item.name])
        branch = admittance * (voltage[item.a] - voltage[item.b])
        if item.a != GROUND:
            leaving[item.a] += branch
        if item.b != GROUND:
            leaving[item.b] -= branch

    # Take i_x from KCL at each X node, and add i_z = polarity k i_x at each Z node
    current_x = {}
    for index, item in enumerate(conveyors):
        injected = source if item.x == "in" else 0
        current_x[item.name] = injected - leaving[item.x]
        leaving[item.z] += item.polarity * k[index] * delay * current_x[item.name]

    # Solve KCL at the other nodes; the sense at out takes what leaves out through the Z terminals
    equations = [leaving[node] for node in unknown]
    matrix, _ = sympy.linear_eq_to_matrix(equations, [voltage[node] for node in unknown])
    characteristic, _ = sympy.fraction(sympy.together(matrix.det()))
    kcl = {node: leaving[node] for node in unknown}
    if not transfer:
        return Solution(sympy.nan, {}, sympy.expand(characteristic), kcl)
    found = sympy.solve(equations, [voltage[node] for node in unknown], dict=True)
    if len(found) != 1:
        raise ValueError(f"the nodal equations have {len(found)} solutions, not one")
    answer = found[0]
    sense = -leaving["out"].subs(answer)
    functions = {node: sympy.factor(answer[voltage[node]] / source) for node in NODES}
    return Solution(sympy.factor(sense / source), functions, sympy.expand(characteristic), kcl)


def monic(expression: sympy.Expr) -> sympy.Poly:
    """A polynomial in s divided by its leading coefficient."""
    poly = sympy.Poly(sympy.expand(expression), s)
    return sympy.Poly(sympy.expand(poly.as_expr() / poly.LC()), s)


def second_order(poly: sympy.Poly) -> tuple[sympy.Expr, sympy.Expr]:
    """omega_0 and Q of s^2 + a1 s + a0."""
    if poly.degree() != 2:
        raise ValueError(f"the denominator has degree {poly.degree()}, not 2")
    a1, a0 = poly.coeff_monomial(s), poly.coeff_monomial(1)
    if a0.is_number and a1.is_number and not (a0 > 0 and a1 > 0):
        raise ValueError(f"s^2 + ({a1}) s + ({a0}) has a coefficient that is not positive, so it has no f0 and Q "
                         "of a stable second-order section")
    return sympy.sqrt(a0), sympy.sqrt(a0) / a1


def substitute(expression: sympy.Expr, k_values: Sequence[float], r: float, c: float) -> sympy.Expr:
    k = gains()
    values = {symbol: (r if name.startswith("R") else c) for name, symbol in element_symbols().items()}
    values.update({symbol: sympy.nsimplify(value) for symbol, value in zip(k, k_values)})
    return expression.subs(values)


def check_closed_form(solution: Solution, r: float, c: float) -> tuple[float, float]:
    """f0 and Q from the derived denominator at k = 1 with equal R and C, against 1 / (2 pi R C) and 1.

    The denominator is the determinant of the nodal equations, because at k = 1 every output adds up to
    IOUT = -IIN and the transfer function to IOUT loses it."""
    omega, quality = second_order(monic(substitute(solution.characteristic, [1] * 8, r, c)))
    f0 = float(omega) / (2 * math.pi)
    closed = 1 / (2 * math.pi * r * c)
    if abs(f0 / closed - 1) > TOLERANCE or abs(float(quality) - 1) > TOLERANCE:
        raise ValueError(f"the derived denominator gives f0 = {f0:.9g} Hz and Q = {float(quality):.9g} at k = 1, "
                         f"against {closed:.9g} Hz and 1 from the closed form")
    return f0, float(quality)


def k_of_mode(mode: int, k_b0: float | None = None, k_a0: float | None = None) -> tuple[float, ...]:
    if mode not in MODES:
        raise ValueError(f"mode {mode} is not one of {sorted(MODES)}")
    k = [code / 2 for code in MODES[mode][0]]
    if k_a0 is not None:
        k[5] = k_a0
    if k_b0 is not None:
        k[7] = k_b0
    return tuple(k)


@dataclasses.dataclass(frozen=True)
class Marks:
    f0: float
    q: float
    gain_db: float


def marks(solution: Solution, kind: str, k_values: Sequence[float], r: float, c: float) -> Marks:
    """f0, Q and passband gain of IOUT; LP at DC, BP at f0, HP at infinite frequency."""
    check_closed_form(solution, r, c)
    transfer = sympy.simplify(substitute(-solution.output, k_values, r, c))
    omega, quality = second_order(monic(substitute(solution.characteristic, k_values, r, c)))
    omega0 = float(omega)
    if kind == "LP":
        gain = transfer.subs(s, 0)
    elif kind == "BP":
        gain = transfer.subs(s, sympy.I * sympy.nsimplify(omega0))
    elif kind == "HP":
        gain = sympy.limit(transfer, s, sympy.oo)
    else:
        raise ValueError(f"kind {kind!r} must be LP, BP or HP")
    magnitude = abs(complex(sympy.N(gain)))
    if magnitude <= 0:
        raise ValueError(f"{kind} gain is zero for k = {list(k_values)}")
    return Marks(omega0 / (2 * math.pi), float(quality), 20 * math.log10(magnitude))


# Delay study
tau = sympy.Symbol("tau", real=True)
LEADS = {"C1": sympy.Symbol("R_L1", real=True), "C2": sympy.Symbol("R_L2", real=True)}
DELAYS = {"exp": sympy.exp(-s * tau), "pole": 1 / (1 + s * tau)}


@dataclasses.dataclass(frozen=True)
class Shift:
    """First-order shifts of f0 and Q in percent."""

    f0_pct: float
    q_pct: float


def delayed(form: str) -> Solution:
    if form not in DELAYS:
        raise ValueError(f"delay form {form!r} must be one of {', '.join(DELAYS)}")
    return solve(delay=DELAYS[form], leads=LEADS, transfer=False)


def lead_resistors(solution: Solution) -> dict[str, sympy.Expr]:
    """The lead resistances that cancel the first-order shift of both poles, for every k, R and C.

    The first-order term of the characteristic polynomial in tau and the leads must vanish at both roots,
    so its remainder on division by the undelayed polynomial must be zero."""
    zero = {tau: 0, **{symbol: 0 for symbol in LEADS.values()}}
    base = sympy.Poly(solution.characteristic.subs(zero), s)
    first = sum(symbol * sympy.diff(solution.characteristic, symbol).subs(zero)
                for symbol in (tau, *LEADS.values()))
    _, remainder = sympy.div(sympy.Poly(sympy.expand(first), s), base)
    found = sympy.solve(sympy.Poly(remainder, s).coeffs(), list(LEADS.values()), dict=True)
    if len(found) != 1:
        raise ValueError(f"the lead resistances have {len(found)} solutions, not one")
    return {name: sympy.simplify(found[0][symbol]) for name, symbol in LEADS.items()}


_SENSITIVITIES: dict[int, tuple] = {}


def sensitivities(solution: Solution) -> tuple:
    """Derivatives of the characteristic polynomial at tau = 0 without leads, in s, tau and each lead, as
    functions of s, k, R and C."""
    key = id(solution)
    if key not in _SENSITIVITIES:
        zero = {tau: 0, **{symbol: 0 for symbol in LEADS.values()}}
        arguments = [s, *gains(), *element_symbols().values()]
        parts = [sympy.diff(solution.characteristic, s).subs(zero)]
        parts += [sympy.diff(solution.characteristic, symbol).subs(zero) for symbol in (tau, *LEADS.values())]
        _SENSITIVITIES[key] = (solution, [sympy.lambdify(arguments, part, "numpy") for part in parts])
    return _SENSITIVITIES[key][1]


def delay_shift(solution: Solution, k_values: Sequence[float], r: float, c: float, delay: float,
                leads: dict[str, float] | None = None) -> Shift:
    """f0 and Q shifts to first order in f0 tau, from the root's sensitivity to tau and the leads."""
    slope, by_tau, *by_lead = sensitivities(solution)
    values = [r if name.startswith("R") else c for name in element_symbols()]
    polynomial = substitute(solution.characteristic, k_values, r, c).subs(
        {tau: 0, **{symbol: 0 for symbol in LEADS.values()}})
    poly = sympy.Poly(polynomial, s)
    if poly.degree() != 2:
        raise ValueError(f"the undelayed denominator has degree {poly.degree()}, not 2")
    roots = [complex(root) for root in poly.nroots()]
    root = max(roots, key=lambda value: value.imag)
    if root.imag <= 0 or root.real >= 0:
        raise ValueError(f"the poles {roots} are not a stable complex pair")
    point = [root, *k_values, *values]
    amounts = [delay, *[(leads or {}).get(name, 0.0) for name in LEADS]]
    change = -sum(amount * complex(function(*point)) for amount, function in zip(amounts, [by_tau, *by_lead]))
    change /= complex(slope(*point))
    omega = abs(root)
    d_omega = (root.conjugate() * change).real / omega
    quality = -omega / (2 * root.real)
    d_quality = -(d_omega * root.real - omega * change.real) / (2 * root.real ** 2)
    return Shift(100 * d_omega / omega, 100 * d_quality / quality)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="f0, Q and gain of the ideal-ECCII biquad in each mode")
    parser.add_argument("--r", type=float, default=25e3)
    parser.add_argument("--c", type=float, default=44.0e-12)
    arguments = parser.parse_args(argv)
    print("symbolic: solving the nodal equations", flush=True)
    solution = solve()
    try:
        f0, quality = check_closed_form(solution, arguments.r, arguments.c)
    except ValueError as error:
        print(f"symbolic: refused, {error}", file=sys.stderr)
        return 2
    print(f"symbolic: at k = 1, f0 = {f0:.6g} Hz and Q = {quality:.6g}, as 1 / (2 pi R C) and 1")
    for mode, (_, kind) in MODES.items():
        found = marks(solution, kind, k_of_mode(mode), arguments.r, arguments.c)
        print(f"mode {mode} ({kind}): f0 {found.f0 / 1e3:.4f} kHz, Q {found.q:.5f}, gain {found.gain_db:+.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
