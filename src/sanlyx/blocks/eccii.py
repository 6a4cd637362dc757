"""Electronically controlled current conveyor"""

from __future__ import annotations

import dataclasses

from ..generator import Generator
from ..primitives.cap_array import AREA_FARAD, cmim_square_side
from ..units import Count, Farad, Micron, Ratio, count, length, quantity
from ..writers.spice import Device, Subckt

PORTS = ("Y", "X", "Z", "IA1", "IA2", "IB", "IF", "VDD", "VSS")
POLARITIES = (1, -1)

# MIM capacitance per area of cap_cmim, F/um2, as the capacitor arrays use it
CMIM_DENSITY = AREA_FARAD

# Width steps that the kit's PCells draw without trouble
WIDTH_GRID = 0.01

# The npn13G2 unit of the cascode bias replica, without self-heating as in gain_quad
NPN = (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u"), ("selft", "0"))


def micron(value: float) -> str:
    return f"{round(value, 4):g}u"


# Units per gain-quad device, chosen by the gain-cell study (doc/gain_cell.rst)
GAIN_QUAD_UNITS = 96


def quad_cell(units: int) -> str:
    """Name of the gain quad cell with this many units per device."""
    return "gain_quad" if units == GAIN_QUAD_UNITS else f"gain_quad{units}"


def nearest_divisor(units: int, preferred: int) -> int:
    """The divisor of units nearest to preferred, the larger of two equally near; the replica's unit count
    for a quad of this many units, whose base current is then copied units / divisor times."""
    if units < 1 or preferred < 1:
        raise ValueError(f"units = {units} and preferred = {preferred} must both be at least 1")
    divisors = [d for d in range(1, units + 1) if units % d == 0]
    return min(divisors, key=lambda d: (abs(d - preferred), -d))


@dataclasses.dataclass(frozen=True)
class Eccii(Generator):
    """An ECCII at 3.3 V: a class-AB follower from Y to X, copies of its output current, an npn13G2
    translinear gain cell and 1:2 output mirrors with regulated cascodes.

    IA1 sets the diode sink of the gain cell at twice its current, IA2 biases the diode that the copies
    drive, IB is the tail of the output pair and IF biases everything else. polarity +1 gives
    i_z = +k i_x, -1 gives i_z = -k i_x, with k = I_B / (IA1 + IA2) and currents into the terminals."""

    name: str = "eccii"
    polarity: int = 1
    quad_units: Count = count(GAIN_QUAD_UNITS, 24, 256, step=2)

    # Bias units from IF: one NMOS or PMOS unit carries 2.5 uA
    bias_n_width: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)
    bias_n_length: Micron = length(2.0, 1.0, 10.0, WIDTH_GRID)
    bias_p_width: Micron = length(2.5, 0.5, 10.0, WIDTH_GRID)
    bias_p_length: Micron = length(2.0, 1.0, 10.0, WIDTH_GRID)
    amp_bias_length: Micron = length(5.0, 1.0, 20.0, WIDTH_GRID)

    # Follower input stage
    tail_units: Count = count(3, 1, 8)
    fold_units: Count = count(2, 1, 8)
    fold_mirror_width: Micron = length(2.0, 0.5, 20.0, WIDTH_GRID)
    fold_mirror_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    fold_cascode_p_width: Micron = length(6.0, 0.5, 40.0, WIDTH_GRID)
    fold_cascode_n_width: Micron = length(3.0, 0.5, 40.0, WIDTH_GRID)
    fold_cascode_length: Micron = length(1.0, 0.45, 10.0, WIDTH_GRID)
    fold_bias_n_width: Micron = length(0.6, 0.3, 10.0, WIDTH_GRID)
    fold_bias_p_width: Micron = length(1.2, 0.3, 10.0, WIDTH_GRID)
    fold_bias_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)

    # Class-AB control and output stage; the output devices are copy_units units each
    class_ab_n_width: Micron = length(2.0, 0.5, 20.0, WIDTH_GRID)
    class_ab_p_width: Micron = length(4.0, 0.5, 40.0, WIDTH_GRID)
    class_ab_length: Micron = length(1.0, 0.45, 10.0, WIDTH_GRID)
    replica_divisor: Count = count(10, 2, 40)
    output_n_width: Micron = length(15.0, 1.0, 60.0, WIDTH_GRID)
    output_p_width: Micron = length(30.0, 1.0, 120.0, WIDTH_GRID)
    output_length: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)
    output_cascode_n_width: Micron = length(15.0, 1.0, 60.0, WIDTH_GRID)
    output_cascode_p_width: Micron = length(30.0, 1.0, 120.0, WIDTH_GRID)
    output_cascode_length: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)
    copy_units: Count = count(4, 2, 8)
    # Widen the copies 0.3 % to centre k at I_B / I_A = 1 between slow_hot and fast_cold; at 1.0042 these read
    # 0.9986 and 1.0038 (signoff sim of bench k, 2026-12-24)
    copy_trim: Ratio = quantity(1.003, 0.98, 1.02)

    # Drain references of the output devices
    reference_n_width: Micron = length(1.0, 0.3, 10.0, WIDTH_GRID)
    reference_n_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    reference_follower_n_width: Micron = length(20.0, 1.0, 80.0, WIDTH_GRID)
    # A 4 um PMOS reference diode puts VRP 0.25 V under VDD at slow_hot: at 2 um (0.35 V) the PMOS drain
    # regulators ran out of room with X 1.24 V above VCM, short of the 1.25 V required at 125 C
    reference_p_width: Micron = length(4.0, 0.3, 10.0, WIDTH_GRID)
    reference_p_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    reference_follower_p_width: Micron = length(40.0, 1.0, 160.0, WIDTH_GRID)
    reference_follower_length: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)

    # Miller compensation
    miller: Farad = quantity(0.75e-12, 0.1e-12, 5e-12, "F")
    nulling_width: Micron = length(1.0, 0.3, 10.0, WIDTH_GRID)
    nulling_length: Micron = length(1.5, 0.5, 20.0, WIDTH_GRID)

    # Gain cell
    sink_width: Micron = length(10.0, 1.0, 40.0, WIDTH_GRID)
    sink_length: Micron = length(8.0, 1.0, 20.0, WIDTH_GRID)
    loop_width: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)
    loop_length: Micron = length(1.0, 0.45, 10.0, WIDTH_GRID)
    loop_units: Count = count(2, 1, 8)
    feed_units: Count = count(10, 4, 20)
    collector_cascode_width: Micron = length(20.0, 1.0, 80.0, WIDTH_GRID)
    collector_cascode_length: Micron = length(0.5, 0.45, 5.0, WIDTH_GRID)
    cascode_bias_width: Micron = length(1.0, 0.3, 10.0, WIDTH_GRID)
    cascode_bias_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    emitter_bias_width: Micron = length(1.0, 0.3, 10.0, WIDTH_GRID)
    emitter_bias_length: Micron = length(8.0, 0.5, 20.0, WIDTH_GRID)

    # Base-current compensation: a replica of output device D, at its current density, whose base current is
    # copied into IA2 to stand in for the base current that D draws from diode B
    replica_units: Count = count(6, 1, 16)
    flip_width: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    flip_length: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)
    # Diodes in weak inversion at the replica's base current (3 to 30 nA), with their copies
    base_diode_width: Micron = length(0.5, 0.3, 10.0, WIDTH_GRID)
    base_diode_length: Micron = length(8.0, 0.5, 20.0, WIDTH_GRID)
    # Two wide diodes at the replica's collector current drop about what the two base diodes drop (their width
    # ratio is near beta), so the replica's collector-base voltage stays within -0.3 to +0.05 V over the corners
    # and its Vce within 0.5 to 0.8 V, close to D's; with one 2/1 um diode the replica reached 1.46 V at
    # slow_cold, and at 1.16 V its base current was 8 % short of D's (scratch runs, 2026-12-24)
    replica_load_width: Micron = length(60.0, 0.5, 120.0, WIDTH_GRID)
    replica_load_length: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)

    # Output mirrors. W/L of 200 and 120, against 30 at 60/2 um, keeps the mirror devices in moderate
    # inversion, so that the input device's drain, and through the servo the output's, can sit 0.2 V from the
    # rail and leave the output cascode room with Z 0.4 V from either rail. Moderate inversion raises the
    # current mismatch for a given threshold mismatch, so the gate area grows too: at 200/1 and 120/1 the
    # worst of 30 k samples fell to 0.966 (signoff run, 2026-12-24), at 400/2 and 240/2 it is 0.973, as with
    # 60/2 (signoff sim, tt). At 60/2 the inputs enter triode at I_B / I_A = 2, where the servo's own offset
    # sets the ratio, and k's sigma there rose to 1.5 %.
    mirror_p_width: Micron = length(400.0, 2.0, 800.0, WIDTH_GRID)
    mirror_p_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    mirror_p_cascode_width: Micron = length(60.0, 2.0, 200.0, WIDTH_GRID)
    mirror_n_width: Micron = length(240.0, 2.0, 800.0, WIDTH_GRID)
    mirror_n_length: Micron = length(2.0, 0.5, 10.0, WIDTH_GRID)
    mirror_n_cascode_width: Micron = length(60.0, 2.0, 200.0, WIDTH_GRID)
    mirror_cascode_length: Micron = length(0.5, 0.45, 5.0, WIDTH_GRID)
    # An NMOS with its gate at VDD between Z and the NMOS output cascode takes the drop above about 2.2 V, where
    # the cascode's impact-ionisation current into the substrate bypassed its regulation (0.6 uS at Z = 2.9 V)
    shield_width: Micron = length(10.0, 1.0, 60.0, WIDTH_GRID)
    shield_length: Micron = length(0.5, 0.45, 5.0, WIDTH_GRID)
    # The bias diodes set the mirror inputs' drains 0.19 to 0.24 V from their rails over the corners; wider
    # diodes put the input devices into triode and lowered r_z again
    mirror_bias_p_width: Micron = length(5.0, 0.3, 10.0, WIDTH_GRID)
    mirror_bias_n_width: Micron = length(2.0, 0.3, 10.0, WIDTH_GRID)
    mirror_bias_length: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)

    # Regulation amplifiers
    amp_width: Micron = length(8.0, 1.0, 40.0, WIDTH_GRID)
    amp_length: Micron = length(2.0, 0.5, 20.0, WIDTH_GRID)
    amp_tail_units: Count = count(3, 1, 8)
    amp_shift_n_width: Micron = length(8.0, 0.5, 40.0, WIDTH_GRID)
    amp_shift_p_width: Micron = length(16.0, 0.5, 80.0, WIDTH_GRID)
    amp_shift_length: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)

    # Servo amplifiers of the Z mirrors' output cascodes
    servo_width: Micron = length(8.0, 1.0, 40.0, WIDTH_GRID)
    servo_length: Micron = length(2.0, 0.5, 20.0, WIDTH_GRID)
    servo_tail_units: Count = count(3, 1, 8)

    def validate(self) -> None:
        if self.polarity not in POLARITIES:
            raise ValueError(f"polarity = {self.polarity!r} is outside its range, +1 or -1")
        if self.quad_units % self.replica_units:
            raise ValueError(f"replica_units = {self.replica_units} does not divide quad_units = {self.quad_units}, "
                             "so the replica's base current has no whole-number copy")

    @property
    def quad(self) -> str:
        return quad_cell(self.quad_units)

    def sections(self) -> dict[str, tuple[Device, ...]]:
        """The devices of each part of the cell, in the schematic's order; the layout places them by part."""
        found = {}
        for part in ("bias", "follower", "gain_cell", "output", "compensation", "disable"):
            parts = Parts()
            getattr(self, f"_{part}")(parts)
            found[part] = tuple(parts.devices)
        return found

    def subckt(self) -> Subckt:
        devices = tuple(device for part in self.sections().values() for device in part)
        return Subckt(self.name, PORTS, devices)

    def draw(self, layout):
        from .eccii_layout import block

        return block(self).draw(layout)

    # Bias lines derived from IF
    def _bias(self, parts: Parts) -> None:
        unit_n = (self.bias_n_width, self.bias_n_length)
        unit_p = (self.bias_p_width, self.bias_p_length)

        # Take IF into a diode of ten units
        parts.nmos("MBF", "IF", "IF", "VSS", *unit_n, 10)
        parts.nmos("MBP", "PB", "IF", "VSS", *unit_n, 2)
        parts.pmos("MBPD", "PB", "PB", "VDD", *unit_p, 2)

        # Bias the folded cascodes
        parts.pmos("MBN2S", "NB2", "PB", "VDD", *unit_p)
        parts.nmos("MBN2D", "NB2", "NB2", "VSS", self.fold_bias_n_width, self.fold_bias_length)
        parts.nmos("MBP2S", "PB2", "IF", "VSS", *unit_n)
        parts.pmos("MBP2D", "PB2", "PB2", "VDD", self.fold_bias_p_width, self.fold_bias_length)

        # Set the drain references of the output devices from two gate-source drops
        parts.nmos("MBRNA", "RNA", "RNA", "VSS", self.reference_n_width, self.reference_n_length)
        parts.pmos("MBRNS", "RNA", "PB", "VDD", *unit_p)
        parts.nmos("MBRNB", "VDD", "RNA", "VRN", self.reference_follower_n_width, self.reference_follower_length)
        parts.nmos("MBRNK", "VRN", "IF", "VSS", *unit_n)
        parts.pmos("MBRPA", "RPA", "RPA", "VDD", self.reference_p_width, self.reference_p_length)
        parts.nmos("MBRPS", "RPA", "IF", "VSS", *unit_n)
        parts.pmos("MBRPB", "VSS", "RPA", "VRP", self.reference_follower_p_width, self.reference_follower_length)
        parts.pmos("MBRPK", "VRP", "PB", "VDD", *unit_p)

    def _follower(self, parts: Parts) -> None:
        unit_n = (self.bias_n_width, self.bias_n_length)
        unit_p = (self.bias_p_width, self.bias_p_length)

        # Complementary input pairs, Y on the first gate and X on the second
        parts.nmos("MNT", "SN", "IF", "VSS", *unit_n, self.tail_units)
        parts.add(Device("XNPAIR", ("T2", "T1", "Y", "X", "SN", "VSS"), "hv_npair"))
        parts.pmos("MPT", "SP", "PB", "VDD", *unit_p, self.tail_units)
        parts.add(Device("XPPAIR", ("B2F", "B1F", "Y", "X", "SP", "VDD"), "hv_ppair"))

        # Sum both pairs in folded cascodes
        parts.pmos("MP5", "T1", "PB", "VDD", *unit_p, self.fold_units)
        parts.pmos("MP6", "T2", "PB", "VDD", *unit_p, self.fold_units)
        parts.pmos("MP7", "A1", "PB2", "T1", self.fold_cascode_p_width, self.fold_cascode_length)
        parts.pmos("MP8", "GP", "PB2", "T2", self.fold_cascode_p_width, self.fold_cascode_length)
        parts.nmos("MN11", "A1", "NB2", "B1F", self.fold_cascode_n_width, self.fold_cascode_length)
        parts.nmos("MN12", "GN", "NB2", "B2F", self.fold_cascode_n_width, self.fold_cascode_length)
        parts.nmos("MN9", "B1F", "A1", "VSS", self.fold_mirror_width, self.fold_mirror_length)
        parts.nmos("MN10", "B2F", "A1", "VSS", self.fold_mirror_width, self.fold_mirror_length)

        # Hold the class-AB output current with a floating pair and two diode stacks
        n_ab, p_ab, l_ab = self.class_ab_n_width, self.class_ab_p_width, self.class_ab_length
        parts.pmos("MPAB", "GN", "VABP", "GP", p_ab, l_ab)
        parts.nmos("MNAB", "GP", "VABN", "GN", n_ab, l_ab)
        parts.pmos("MBABNS", "VABN", "PB", "VDD", *unit_p)
        parts.nmos("MBABN2", "VABN", "VABN", "RN1", 2 * n_ab, l_ab)
        parts.nmos("MBABN1", "RN1", "RN1", "VSS",
                   self.output_n_width * self.copy_units / self.replica_divisor, self.output_length)
        parts.nmos("MBABPS", "VABP", "IF", "VSS", *unit_n)
        parts.pmos("MBABP2", "VABP", "VABP", "RP1", 2 * p_ab, l_ab)
        parts.pmos("MBABP1", "RP1", "RP1", "VDD",
                   self.output_p_width * self.copy_units / self.replica_divisor, self.output_length)

        # Drive X through regulated cascodes that hold the output drains at VRN and VRP
        units = self.copy_units
        parts.pmos("MPO", "NP", "GP", "VDD", self.output_p_width, self.output_length, units)
        parts.pmos("MPOC", "X", "OPG", "NP", self.output_cascode_p_width, self.output_cascode_length, units)
        parts.nmos("MNO", "NN", "GN", "VSS", self.output_n_width, self.output_length, units)
        parts.nmos("MNOC", "X", "ONG", "NN", self.output_cascode_n_width, self.output_cascode_length, units)
        self._amp_low(parts, "ON", "NN", "VRN", "ONG")
        self._amp_high(parts, "OP", "NP", "VRP", "OPG")

        # Compensate with Miller capacitors and MOS nulling resistors
        side = micron(cmim_square_side(self.miller))
        parts.add(Device("XCCN", ("X", "MCN"), "cap_cmim", (("w", side), ("l", side))))
        parts.nmos("MRZN", "MCN", "VDD", "GN", self.nulling_width, self.nulling_length)
        parts.add(Device("XCCP", ("X", "MCP"), "cap_cmim", (("w", side), ("l", side))))
        parts.pmos("MRZP", "MCP", "VSS", "GP", 2 * self.nulling_width, self.nulling_length)

        # Copy one unit of each output device into the diode at IA2, drains held like the outputs
        trim_n = self.output_n_width * self.copy_trim
        trim_p = self.output_p_width * self.copy_trim
        parts.nmos("MNCP", "NNC", "GN", "VSS", trim_n, self.output_length)
        parts.nmos("MNCPC", "IA2", "CNG", "NNC", self.output_cascode_n_width, self.output_cascode_length)
        parts.pmos("MPCP", "NPC", "GP", "VDD", trim_p, self.output_length)
        parts.pmos("MPCPC", "IA2", "CPG", "NPC", self.output_cascode_p_width, self.output_cascode_length)
        self._amp_low(parts, "CN", "NNC", "VRN", "CNG")
        self._amp_high(parts, "CP", "NPC", "VRP", "CPG")

    def _gain_cell(self, parts: Parts) -> None:
        unit_n = (self.bias_n_width, self.bias_n_length)
        unit_p = (self.bias_p_width, self.bias_p_length)

        # Quad: A and B are the diodes, C and D the output pair
        parts.add(Device("XQUAD", ("QA", "QA", "ED", "IA2", "IA2", "ED", "C3", "QA", "IB", "C4", "IA2", "IB", "VSS"),
                         self.quad))

        # Sink twice IA1 from the diodes' emitters
        parts.nmos("MSI", "IA1", "IA1", "VSS", self.sink_width, self.sink_length)
        parts.nmos("MSO1", "ED", "IA1", "VSS", self.sink_width, self.sink_length)
        parts.nmos("MSO2", "ED", "IA1", "VSS", self.sink_width, self.sink_length)

        # Feed diode A with what the sink leaves, holding ED at the voltage of the IA1 diode
        parts.nmos("MLT", "LS", "IF", "VSS", *unit_n, self.loop_units)
        parts.nmos("MLE", "LE", "ED", "LS", self.loop_width, self.loop_length)
        parts.nmos("MLR", "LR", "IA1", "LS", self.loop_width, self.loop_length)
        parts.pmos("MLED", "LE", "LE", "VDD", self.loop_width, self.loop_length)
        parts.pmos("MLRD", "LR", "LR", "VDD", self.loop_width, self.loop_length)
        parts.pmos("MF", "QA", "LR", "VDD", self.loop_width, self.loop_length, self.feed_units)

        # Cascode the output pair; the gate tracks the diodes through an npn13G2 replica
        parts.nmos("MK3", "P3", "VGC", "C3", self.collector_cascode_width, self.collector_cascode_length)
        parts.nmos("MK4", "P4", "VGC", "C4", self.collector_cascode_width, self.collector_cascode_length)
        parts.pmos("MBGCS", "VGC", "PB", "VDD", *unit_p)
        parts.nmos("MBGC", "VGC", "VGC", "KG", self.cascode_bias_width, self.cascode_bias_length)
        parts.add(Device("XQGC", ("KG", "KG", "KE", "VSS"), "npn13G2", NPN))
        parts.nmos("MBGE", "KE", "KE", "VSS", self.emitter_bias_width, self.emitter_bias_length)

    def _output(self, parts: Parts) -> None:
        unit_n = (self.bias_n_width, self.bias_n_length)
        unit_p = (self.bias_p_width, self.bias_p_length)
        wp, lp, wpc = self.mirror_p_width, self.mirror_p_length, self.mirror_p_cascode_width
        wn, ln, wnc = self.mirror_n_width, self.mirror_n_length, self.mirror_n_cascode_width
        lc = self.mirror_cascode_length

        # Choose which collector reaches Z through the NMOS flip
        direct, flipped = ("P4", "P3") if self.polarity > 0 else ("P3", "P4")

        # Bias the mirror cascodes
        parts.nmos("MBPMS", "VBPM", "IF", "VSS", *unit_n)
        parts.pmos("MBPMD", "VBPM", "VBPM", "VDD", self.mirror_bias_p_width, self.mirror_bias_length)
        parts.pmos("MBNMS", "VBNM", "PB", "VDD", *unit_p)
        parts.nmos("MBNMD", "VBNM", "VBNM", "VSS", self.mirror_bias_n_width, self.mirror_bias_length)

        # Source twice one collector current into Z
        parts.pmos("MPZI", "QZI", direct, "VDD", wp, lp)
        parts.pmos("MPZIC", direct, "VBPM", "QZI", wpc, lc)
        parts.pmos("MPZO", "QZO", direct, "VDD", wp, lp, 2)
        parts.pmos("MPZOC", "Z", "RGP", "QZO", wpc, lc, 2)
        self._servo_high(parts, "RA", "QZO", "QZI", "RGP")

        # Sink twice the other collector current from Z through a 1:1 PMOS and a 1:2 NMOS mirror
        parts.pmos("MPNI", "QNI", flipped, "VDD", wp, lp)
        parts.pmos("MPNIC", flipped, "VBPM", "QNI", wpc, lc)
        parts.pmos("MPNO", "QNO", flipped, "VDD", wp, lp)
        parts.pmos("MPNOC", "FZ", "VBPM", "QNO", wpc, lc)
        parts.nmos("MNZI", "WZI", "FZ", "VSS", wn, ln)
        parts.nmos("MNZIC", "FZ", "VBNM", "WZI", wnc, lc)
        parts.nmos("MNZO", "WZO", "FZ", "VSS", wn, ln, 2)
        parts.nmos("MNZOC", "ZX", "RGN", "WZO", wnc, lc, 2)
        parts.nmos("MNZOX", "Z", "VDD", "ZX", self.shield_width, self.shield_length, 2)
        self._servo_low(parts, "RB", "WZO", "WZI", "RGN")

    def _compensation(self, parts: Parts) -> None:
        """Source D's base current into IA2.

        D's base hangs on diode B's node, so B carries IA2 less D's base current while A, whose output device's
        base current comes from the feed loop, carries the rest of the sink; the loop error, I_B / (beta I_A),
        gave a Z offset of I_B^2 / (beta I_A) (1.8 uA at slow_hot with I_B = 100 uA). A replica of replica_units
        units runs at D's current density from a copy of D's collector current, and its base current, copied
        quad_units / replica_units times, goes into IA2."""
        ratio = self.quad_units // self.replica_units
        w, l = self.base_diode_width, self.base_diode_length

        # Copy D's collector current from the PMOS mirror input it feeds, drain held like that input's
        parts.pmos("MCCP", "CCQ", "P4", "VDD", self.mirror_p_width / ratio, self.mirror_p_length)
        parts.pmos("MCCPC", "CCF", "VBPM", "CCQ", self.mirror_p_cascode_width / ratio, self.mirror_cascode_length)

        # Turn it into a sink under the replica's emitters
        parts.nmos("MCCF", "CCF", "CCF", "VSS", self.flip_width, self.flip_length)
        parts.nmos("MCCE", "CCE", "CCF", "VSS", self.flip_width, self.flip_length)

        # The replica, its base fed through two stacked PMOS diodes and its collector through two more
        for unit in range(self.replica_units):
            parts.add(Device(f"XQCR{unit}", ("CCC", "CCB", "CCE", "VSS"), "npn13G2", NPN))
        parts.pmos("MCCL1", "CCL", "CCL", "VDD", self.replica_load_width, self.replica_load_length)
        parts.pmos("MCCL2", "CCC", "CCC", "CCL", self.replica_load_width, self.replica_load_length)
        parts.pmos("MCB1", "CB1", "CB1", "VDD", w, l)
        parts.pmos("MCB2", "CCB", "CCB", "CB1", w, l)

        # Copy the base current into IA2, the copy's drain held at the diode's by the second stack
        parts.pmos("MCO1", "CO1", "CB1", "VDD", w, l, ratio)
        parts.pmos("MCO2", "IA2", "CCB", "CO1", w, l, ratio)

    def _disable(self, parts: Parts) -> None:
        # Pull the output gates to their rails when IF is off, so that code 0 draws no current
        parts.nmos("MEN", "ENB", "IF", "VSS", 1.0, 1.0)
        parts.pmos("MENL", "ENB", "VSS", "VDD", 0.3, 30.0)
        parts.pmos("MENIP", "EN", "ENB", "VDD", 1.0, 0.5)
        parts.nmos("MENIN", "EN", "ENB", "VSS", 0.5, 0.5)
        parts.nmos("MDN", "GN", "ENB", "VSS", 0.5, 0.5)
        parts.pmos("MDP", "GP", "EN", "VDD", 1.0, 0.5)

        # Shut the class-AB control and the Z mirrors too, whose cascode biases go off with IF and leave their
        # gates to leakage; the mirrors then drove up to 7 mA through Z at code 0 (slow_cold)
        parts.nmos("MDABN", "VABN", "ENB", "VSS", 0.5, 0.5)
        parts.pmos("MDABP", "VABP", "EN", "VDD", 1.0, 0.5)
        parts.pmos("MDP3", "P3", "EN", "VDD", 1.0, 0.5)
        parts.pmos("MDP4", "P4", "EN", "VDD", 1.0, 0.5)
        parts.nmos("MDFZ", "FZ", "ENB", "VSS", 0.5, 0.5)

        # Tie every bias line to the rail that turns its devices off. Left to leakage, these lines decay
        # over seconds from where the last current left them, and at tt ngspice's OP of eccii_minus ended in
        # such a state (1.6 uA of supply, 0.17 uA into Y's gates) after gmin and source stepping failed.
        # IF and IA1 arrive from the bias block and stay untied: a switch there would hold the pin that
        # turns it off. IF sets ENB through MEN, and IA1 is the diode of the gain cell's sink.
        # Every net of the base-current replica goes to VDD, which leaves it without current, and its flip to
        # VSS; with any of them left to leakage the code-0 OP failed at one corner or another, or ended on a
        # state that is not a DC solution (214 nA into Y)
        # The Z servos' outputs go to the rails that turn the output cascodes off: left floating, the OP of
        # eccii with Z at VCM - 1.25 V failed at fast_cold
        for line in ("PB", "PB2", "RPA", "VBPM", "LR", "LE", "SP", "CB1", "CCB", "CCE", "CCQ", "CO1", "CCC", "CCL",
                     "RGP"):
            parts.pmos(f"MD{line}", line, "EN", "VDD", 1.0, 0.5)
        for line in ("NB2", "RNA", "VGC", "VBNM", "A1", "KE", "ED", "SN", "CCF", "RGN"):
            parts.nmos(f"MD{line}", line, "ENB", "VSS", 0.5, 0.5)

    def _amp_high(self, parts: Parts, tag: str, sense: str, reference: str, out: str) -> None:
        """Drive a PMOS cascode gate so that sense, near VDD, equals reference."""
        unit_n = (self.bias_n_width, self.amp_bias_length)
        unit_p = (self.bias_p_width, self.amp_bias_length)
        w, l = self.amp_width, self.amp_length

        # Shift both inputs down by an NMOS gate-source drop
        parts.nmos(f"M{tag}S1", "VDD", sense, f"{tag}1", self.amp_shift_n_width, self.amp_shift_length)
        parts.nmos(f"M{tag}K1", f"{tag}1", "IF", "VSS", *unit_n)
        parts.nmos(f"M{tag}S2", "VDD", reference, f"{tag}2", self.amp_shift_n_width, self.amp_shift_length)
        parts.nmos(f"M{tag}K2", f"{tag}2", "IF", "VSS", *unit_n)

        # Compare them on a PMOS pair with an NMOS mirror load
        parts.pmos(f"M{tag}T", f"{tag}T", "PB", "VDD", *unit_p, self.amp_tail_units)
        parts.pmos(f"M{tag}P1", out, f"{tag}1", f"{tag}T", 2 * w, l)
        parts.pmos(f"M{tag}P2", f"{tag}L", f"{tag}2", f"{tag}T", 2 * w, l)
        parts.nmos(f"M{tag}L2", f"{tag}L", f"{tag}L", "VSS", w, l)
        parts.nmos(f"M{tag}L1", out, f"{tag}L", "VSS", w, l)

    def _amp_low(self, parts: Parts, tag: str, sense: str, reference: str, out: str) -> None:
        """Drive an NMOS cascode gate so that sense, near VSS, equals reference."""
        unit_n = (self.bias_n_width, self.amp_bias_length)
        unit_p = (self.bias_p_width, self.amp_bias_length)
        w, l = self.amp_width, self.amp_length

        # Shift both inputs up by a PMOS source-gate drop
        parts.pmos(f"M{tag}S1", "VSS", sense, f"{tag}1", self.amp_shift_p_width, self.amp_shift_length)
        parts.pmos(f"M{tag}K1", f"{tag}1", "PB", "VDD", *unit_p)
        parts.pmos(f"M{tag}S2", "VSS", reference, f"{tag}2", self.amp_shift_p_width, self.amp_shift_length)
        parts.pmos(f"M{tag}K2", f"{tag}2", "PB", "VDD", *unit_p)

        # Compare them on an NMOS pair with a PMOS mirror load
        parts.nmos(f"M{tag}T", f"{tag}T", "IF", "VSS", *unit_n, self.amp_tail_units)
        parts.nmos(f"M{tag}N1", out, f"{tag}1", f"{tag}T", w, l)
        parts.nmos(f"M{tag}N2", f"{tag}L", f"{tag}2", f"{tag}T", w, l)
        parts.pmos(f"M{tag}L2", f"{tag}L", f"{tag}L", "VDD", 2 * w, l)
        parts.pmos(f"M{tag}L1", out, f"{tag}L", "VDD", 2 * w, l)


    def _servo_high(self, parts: Parts, tag: str, sense: str, reference: str, out: str) -> None:
        """Drive a PMOS cascode gate, about 1 V under the sensed node, so that sense, near VDD, equals reference.

        An NMOS pair with a PMOS mirror load rests with its output near VDD less a PMOS gate-source drop, close
        to where the cascode gate sits, so the output's distance from that rest costs little input offset."""
        unit_n = (self.bias_n_width, self.amp_bias_length)
        w, l = self.servo_width, self.servo_length

        # Shift both inputs down by an NMOS gate-source drop, so that the pair's drains have room above it
        parts.nmos(f"M{tag}S1", "VDD", sense, f"{tag}1", self.amp_shift_n_width, self.amp_shift_length)
        parts.nmos(f"M{tag}K1", f"{tag}1", "IF", "VSS", *unit_n)
        parts.nmos(f"M{tag}S2", "VDD", reference, f"{tag}2", self.amp_shift_n_width, self.amp_shift_length)
        parts.nmos(f"M{tag}K2", f"{tag}2", "IF", "VSS", *unit_n)

        # Compare them on an NMOS pair; a rise of sense pulls the output down
        parts.nmos(f"M{tag}T", f"{tag}T", "IF", "VSS", *unit_n, self.servo_tail_units)
        parts.nmos(f"M{tag}N1", out, f"{tag}1", f"{tag}T", w, l)
        parts.nmos(f"M{tag}N2", f"{tag}L", f"{tag}2", f"{tag}T", w, l)
        parts.pmos(f"M{tag}L2", f"{tag}L", f"{tag}L", "VDD", 2 * w, l)
        parts.pmos(f"M{tag}L1", out, f"{tag}L", "VDD", 2 * w, l)

    def _servo_low(self, parts: Parts, tag: str, sense: str, reference: str, out: str) -> None:
        """Drive an NMOS cascode gate, about 0.6 V over the sensed node, so that sense, near VSS, equals reference.

        A PMOS pair takes the low inputs directly, and its NMOS mirror load rests with its output one NMOS
        gate-source drop above VSS, close to where the cascode gate sits. The level-shifted NMOS pair of
        _amp_low rests near VDD less a PMOS drop, 1.5 V away, and held the sensed node 35 mV off (fast_hot)."""
        unit_p = (self.bias_p_width, self.amp_bias_length)
        w, l = self.servo_width, self.servo_length

        # Compare sense and reference on a PMOS pair; a rise of sense pulls the output down
        parts.pmos(f"M{tag}T", f"{tag}T", "PB", "VDD", *unit_p, self.servo_tail_units)
        parts.pmos(f"M{tag}P1", out, sense, f"{tag}T", 2 * w, l)
        parts.pmos(f"M{tag}P2", f"{tag}L", reference, f"{tag}T", 2 * w, l)
        parts.nmos(f"M{tag}L2", f"{tag}L", f"{tag}L", "VSS", w, l)
        parts.nmos(f"M{tag}L1", out, f"{tag}L", "VSS", w, l)


class Parts:
    """Collects the element lines of a cell."""

    def __init__(self) -> None:
        self.devices: list[Device] = []

    def add(self, device: Device) -> None:
        self.devices.append(device)

    def nmos(self, name: str, drain: str, gate: str, source: str, width: float, length: float, m: int = 1) -> None:
        self._mos(name, (drain, gate, source, "VSS"), "sg13_hv_nmos", width, length, m)

    def pmos(self, name: str, drain: str, gate: str, source: str, width: float, length: float, m: int = 1) -> None:
        self._mos(name, (drain, gate, source, "VDD"), "sg13_hv_pmos", width, length, m)

    def _mos(self, name: str, nodes: tuple[str, ...], model: str, width: float, length: float, m: int) -> None:
        params = [("w", micron(round(width / WIDTH_GRID) * WIDTH_GRID)), ("l", micron(length)), ("ng", "1")]
        if m != 1:
            params.append(("m", str(m)))
        self.add(Device(f"X{name}", nodes, model, tuple(params)))


def cells() -> list[Eccii]:
    return [Eccii(name="eccii", polarity=1), Eccii(name="eccii_minus", polarity=-1)]
