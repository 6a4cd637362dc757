"""Bias block with start-up and switched slices"""

from __future__ import annotations

import dataclasses

from ..generator import Generator
from ..units import Count, Micron, count, length
from ..writers.spice import Device, Subckt
from .eccii import WIDTH_GRID, Parts, micron

# Unit legs that each code pin switches, in pin order
PIN_WEIGHTS = (1, 1, 2)
PMOS_LEGS = ("IA1", "IA2", "IF")

NPN = (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u"), ("selft", "0"))


@dataclasses.dataclass(frozen=True)
class BiasBlock(Generator):
    """A PTAT plus CTAT reference with its start-up circuit, the conversion mirror that sets the NMOS gate line
    from the PMOS one, cascode biases, and one slice of switched, cascoded 25 uA legs per ECCII.

    The reference's branch current is VT ln(ratio) / R1 + V_BE / R2: the two NMOS of the core hold the top of
    R1 and the diode Q1 at one voltage, and each holds an R2 to VSS, so Q1 and the ratio units Q2 carry equal
    currents. Slice j sources IA1_j, IA2_j and IF_j and sinks IB_j = n x 25 uA, n = Kj_0 + Kj_1 + 2 Kj_2; n = 0
    turns every leg of the slice off."""

    name: str = "bias"
    slices: Count = count(8, 1, 8)
    code_pins: Count = count(3, 1, 3)

    # Core
    core_p_width: Micron = length(30.0, 1.0, 120.0, WIDTH_GRID)
    core_p_length: Micron = length(7.5, 0.5, 20.0, WIDTH_GRID)
    core_n_width: Micron = length(20.0, 1.0, 80.0, WIDTH_GRID)
    core_n_length: Micron = length(10.0, 0.5, 20.0, WIDTH_GRID)
    ratio_units: Count = count(8, 2, 24)
    resistor_width: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)
    resistor_length: Micron = length(21.0, 2.0, 100.0, WIDTH_GRID)
    # R2 is this many segments of R1 in series
    ctat_segments: Count = count(9, 2, 40)

    # Start-up: a small copy of the core current lifts SUD over the leaker, which turns the injector off
    sense_width: Micron = length(1.2, 0.3, 10.0, WIDTH_GRID)
    sense_length: Micron = length(7.5, 0.5, 50.0, WIDTH_GRID)
    leaker_width: Micron = length(0.3, 0.3, 10.0, WIDTH_GRID)
    leaker_length: Micron = length(50.0, 1.0, 50.0, WIDTH_GRID)
    leakers: Count = count(4, 1, 8)
    injector_width: Micron = length(2.0, 0.3, 20.0, WIDTH_GRID)
    injector_length: Micron = length(1.0, 0.5, 10.0, WIDTH_GRID)

    # Unit legs and their cascodes
    leg_n_width: Micron = length(20.0, 1.0, 80.0, WIDTH_GRID)
    leg_n_length: Micron = length(10.0, 0.5, 20.0, WIDTH_GRID)
    leg_p_width: Micron = length(30.0, 1.0, 120.0, WIDTH_GRID)
    leg_p_length: Micron = length(7.5, 0.5, 20.0, WIDTH_GRID)
    cascode_n_width: Micron = length(20.0, 1.0, 80.0, WIDTH_GRID)
    cascode_p_width: Micron = length(30.0, 1.0, 120.0, WIDTH_GRID)
    cascode_length: Micron = length(1.0, 0.45, 10.0, WIDTH_GRID)
    # Units in each half of the conversion mirror
    conversion_units: Count = count(2, 1, 8)

    # Cascode gate biases from diodes at a fifth of a unit
    cascode_bias_divisor: Count = count(5, 1, 20)
    cascode_bias_n_width: Micron = length(1.0, 0.3, 20.0, WIDTH_GRID)
    cascode_bias_n_length: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)
    cascode_bias_p_width: Micron = length(2.0, 0.3, 20.0, WIDTH_GRID)
    cascode_bias_p_length: Micron = length(4.0, 0.5, 20.0, WIDTH_GRID)

    # Logic
    switch_width: Micron = length(1.0, 0.3, 10.0, WIDTH_GRID)
    switch_length: Micron = length(0.5, 0.45, 5.0, WIDTH_GRID)

    # The cascode gates of a slice move through long switches into gate capacitors over a few us, so that the
    # charge that they draw from VCN and VCP, and the gate charge that the legs' mirror devices give up between
    # triode and saturation into VGN and VGP, reach the other slices slowly
    gate_switch_n_width: Micron = length(0.3, 0.3, 10.0, WIDTH_GRID)
    gate_switch_p_width: Micron = length(0.6, 0.3, 10.0, WIDTH_GRID)
    gate_switch_length: Micron = length(50.0, 0.5, 50.0, WIDTH_GRID)
    gate_cap_width: Micron = length(20.0, 1.0, 40.0, WIDTH_GRID)
    gate_cap_length: Micron = length(10.0, 1.0, 20.0, WIDTH_GRID)
    # Leg-sized MOS capacitors on VGN and VGP, and on the slices' cascode lines VCN and VCP, which take the
    # charge of a switching slice's cascode gates
    line_caps: Count = count(3, 0, 16)
    cascode_line_caps: Count = count(3, 0, 24)

    @property
    def weights(self) -> tuple[int, ...]:
        return PIN_WEIGHTS[:self.code_pins]

    def code_pin(self, slice_index: int, pin: int) -> str:
        return f"K{slice_index}_{pin}"

    def slice_ports(self, slice_index: int) -> tuple[str, ...]:
        outputs = tuple(f"{leg}_{slice_index}" for leg in ("IA1", "IA2", "IB", "IF"))
        return outputs + tuple(self.code_pin(slice_index, pin) for pin in range(self.code_pins))

    def sections(self) -> dict[str, tuple[Device, ...]]:
        """The devices of the reference, the start-up, the line drivers and each slice, in the schematic's order."""
        found = {}
        for part in ("reference", "startup", "lines"):
            parts = Parts()
            getattr(self, f"_{part}")(parts)
            found[part] = tuple(parts.devices)
        for index in range(1, self.slices + 1):
            parts = Parts()
            self._slice(parts, index)
            found[f"slice{index}"] = tuple(parts.devices)
        return found

    def subckt(self) -> Subckt:
        ports = tuple(port for index in range(1, self.slices + 1) for port in self.slice_ports(index))
        devices = tuple(device for part in self.sections().values() for device in part)
        return Subckt(self.name, ports + ("VDD", "VSS"), devices)

    def draw(self, layout):
        from .bias_layout import block

        return block(self).draw(layout)

    def _resistor(self, parts: Parts, name: str, start: str, end: str, segments: int) -> None:
        nodes = [start] + [f"{name}_{segment}" for segment in range(1, segments)] + [end]
        for segment in range(segments):
            tag = f"X{name}_{segment + 1}" if segments > 1 else f"X{name}"
            parts.add(Device(tag, (nodes[segment], nodes[segment + 1], "VSS"), "rppd",
                             (("w", micron(self.resistor_width)), ("l", micron(self.resistor_length)), ("b", "0"))))

    def _reference(self, parts: Parts) -> None:
        wp, lp = self.core_p_width, self.core_p_length
        wn, ln = self.core_n_width, self.core_n_length

        # Equal branch currents from the PMOS pair
        parts.pmos("MRP1", "RA", "GPC", "VDD", wp, lp)
        parts.pmos("MRP2", "GPC", "GPC", "VDD", wp, lp)

        # Hold RC and RD at one voltage
        parts.nmos("MRN1", "RA", "RA", "RC", wn, ln)
        parts.nmos("MRN2", "GPC", "RA", "RD", wn, ln)

        # Diode Q1, and the ratio units under R1
        parts.add(Device("XQ1", ("RC", "RC", "VSS", "VSS"), "npn13G2", NPN))
        for unit in range(self.ratio_units):
            parts.add(Device(f"XQ2_{unit + 1}", ("RE", "RE", "VSS", "VSS"), "npn13G2", NPN))
        self._resistor(parts, "R1", "RD", "RE", 1)

        # V_BE over R2 in both branches
        self._resistor(parts, "R2A", "RC", "VSS", self.ctat_segments)
        self._resistor(parts, "R2B", "RD", "VSS", self.ctat_segments)

    def _startup(self, parts: Parts) -> None:
        # Sense the core current against the leakers
        parts.pmos("MSS", "SUD", "GPC", "VDD", self.sense_width, self.sense_length)
        chain = ["SUD"] + [f"SUL{index}" for index in range(1, self.leakers)] + ["VSS"]
        for index in range(self.leakers):
            parts.nmos(f"MSL{index + 1}", chain[index], "VDD", chain[index + 1], self.leaker_width,
                       self.leaker_length)

        # Invert, and pull GPC down while SUD is low
        parts.pmos("MSIP", "SUS", "SUD", "VDD", self.switch_width, self.switch_length)
        parts.nmos("MSIN", "SUS", "SUD", "VSS", self.switch_width, self.switch_length)
        parts.nmos("MSJ", "GPC", "SUS", "VSS", self.injector_width, self.injector_length)

    def _lines(self, parts: Parts) -> None:
        units = self.conversion_units
        wn, ln, wp, lp = self.leg_n_width, self.leg_n_length, self.leg_p_width, self.leg_p_length
        wnc, wpc, lc = self.cascode_n_width, self.cascode_p_width, self.cascode_length

        # Copy the core current into the cascoded NMOS diode of the gate line VGN
        for unit in range(1, units + 1):
            parts.pmos(f"MCP{unit}", "VGN", "GPC", "VDD", self.core_p_width, self.core_p_length)
            parts.nmos(f"MGN{unit}", "GN1", "VGN", "VSS", wn, ln)
            parts.nmos(f"MGNC{unit}", "VGN", "VCN0", "GN1", wnc, lc)

        # Conversion mirror: NMOS legs into the cascoded PMOS diode of the gate line VGP
        for unit in range(1, units + 1):
            parts.nmos(f"MCN{unit}", "CN1", "VGN", "VSS", wn, ln)
            parts.nmos(f"MCNC{unit}", "VGP", "VCN0", "CN1", wnc, lc)
            parts.pmos(f"MGP{unit}", "GP1", "VGP", "VDD", wp, lp)
            parts.pmos(f"MGPC{unit}", "VGP", "VCP0", "GP1", wpc, lc)

        # Cascode gate biases, one pair for the diodes and the conversion mirror and an equal pair for the slices,
        # so that a slice's switching, which pulls on VCN and VCP, does not move VGN and VGP through the diodes'
        # cascodes. VCN comes from the core itself, because VGN's own diode needs it
        divisor = self.cascode_bias_divisor
        for suffix in ("0", ""):
            parts.pmos(f"MBNS{suffix}", f"VCN{suffix}", "GPC", "VDD", self.core_p_width / divisor, self.core_p_length)
            parts.nmos(f"MBND{suffix}", f"VCN{suffix}", f"VCN{suffix}", "VSS", self.cascode_bias_n_width,
                       self.cascode_bias_n_length)
            parts.nmos(f"MBPS{suffix}", f"VCP{suffix}", "VGN", "VSS", wn / divisor, ln)
            parts.pmos(f"MBPD{suffix}", f"VCP{suffix}", f"VCP{suffix}", "VDD", self.cascode_bias_p_width,
                       self.cascode_bias_p_length)

        # Hold the lines
        for unit in range(1, self.line_caps + 1):
            parts.nmos(f"MKGN{unit}", "VSS", "VGN", "VSS", wn, ln)
            parts.pmos(f"MKGP{unit}", "VDD", "VGP", "VDD", wp, lp)
        for unit in range(1, self.cascode_line_caps + 1):
            parts.nmos(f"MKCN{unit}", "VSS", "VCN", "VSS", wn, ln)
            parts.pmos(f"MKCP{unit}", "VDD", "VCP", "VDD", wp, lp)

    def _slice(self, parts: Parts, index: int) -> None:
        wn, ln, wp, lp = self.leg_n_width, self.leg_n_length, self.leg_p_width, self.leg_p_length
        wnc, wpc, lc = self.cascode_n_width, self.cascode_p_width, self.cascode_length
        ws, ls = self.switch_width, self.switch_length
        wgn, wgp, lg = self.gate_switch_n_width, self.gate_switch_p_width, self.gate_switch_length
        wk, lk = self.gate_cap_width, self.gate_cap_length
        on, off = f"ON_{index}", f"OFF_{index}"
        pins = [self.code_pin(index, pin) for pin in range(self.code_pins)]

        # Any code pin high turns the slice on. The NOR has a weak load instead of a PMOS stack, whose inner nodes
        # float when every pin is high and failed ngspice's operating point in 9 of 30 mismatch samples at code 4
        parts.pmos(f"MNRL_{index}", off, "VSS", "VDD", self.leaker_width, self.leaker_length)
        for stage, pin in enumerate(pins):
            parts.nmos(f"MNRN{stage}_{index}", off, pin, "VSS", ws, ls)
        parts.pmos(f"MONP_{index}", on, off, "VDD", 2 * ws, ls)
        parts.nmos(f"MONN_{index}", on, off, "VSS", ws, ls)

        # PMOS legs, their cascode gate at VCP when on and at VDD when off. The pull-up runs at the current of a
        # limiter with its gate on VCP, about 75 nA, so that a leg turns off over several us: through the
        # switch alone it turned off in under 1 us and moved the other slices' legs by 1.5 %
        gate = f"CP_{index}"
        parts.pmos(f"MSWP_{index}", gate, off, "VCP", wgp, lg)
        parts.pmos(f"MPUP_{index}", gate, on, f"PU_{index}", wgp, lg)
        parts.pmos(f"MPUL_{index}", f"PU_{index}", "VCP", "VDD", wgp, lg)
        parts.pmos(f"MKP_{index}", "VDD", gate, "VDD", wk, lk)
        for leg in PMOS_LEGS:
            parts.pmos(f"ML{leg}_{index}", f"S{leg}_{index}", "VGP", "VDD", wp, lp)
            parts.pmos(f"ML{leg}C_{index}", f"{leg}_{index}", gate, f"S{leg}_{index}", wpc, lc)

        # NMOS legs of IB, each pin's cascode gates at VCN when high and at VSS when low, pulled down through a
        # limiter like the PMOS legs' pull-up
        leg = 0
        for pin_index, (pin, weight) in enumerate(zip(pins, self.weights)):
            gate, low = f"CN{pin_index}_{index}", f"KB{pin_index}_{index}"
            parts.pmos(f"MKIP{pin_index}_{index}", low, pin, "VDD", 2 * ws, ls)
            parts.nmos(f"MKIN{pin_index}_{index}", low, pin, "VSS", ws, ls)
            parts.nmos(f"MSWN{pin_index}_{index}", gate, pin, "VCN", wgn, lg)
            parts.nmos(f"MPDN{pin_index}_{index}", gate, low, f"PD{pin_index}_{index}", wgn, lg)
            parts.nmos(f"MPDL{pin_index}_{index}", f"PD{pin_index}_{index}", "VCN", "VSS", wgn, lg)
            parts.nmos(f"MKN{pin_index}_{index}", "VSS", gate, "VSS", wk, lk)
            for _ in range(weight):
                leg += 1
                parts.nmos(f"MLB{leg}_{index}", f"SB{leg}_{index}", "VGN", "VSS", wn, ln)
                parts.nmos(f"MLB{leg}C_{index}", f"IB_{index}", gate, f"SB{leg}_{index}", wnc, lc)


def cells() -> list[BiasBlock]:
    return [BiasBlock()]
