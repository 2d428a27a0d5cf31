"""Sizes of lo_buffer, trim_dac and comparator from the gm/ID tables of the sg13_lv devices."""

import argparse
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gmid import CORNERS, Table  # noqa: E402

VDD = {"tt": 1.20, "ss": 1.08, "ff": 1.32}
IF_COMMON_MODE = {"tt": 1.00, "ss": 0.79, "ff": 1.19}
RHIGH_SHEET = {"tt": 1360.0, "ss": 1700.0, "ff": 1020.0}
RHIGH_TC1 = -2300e-6
RHIGH_WIDTH_LOSS_UM = 0.04
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# pelgrom coefficients of the kit's mismatch library (threshold in V um, current factor in um)
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ABETA = {"nmos": 0.005, "pmos": 0.0033}

REFERENCE_CURRENT = 1e-6
NMOS_REFERENCE = (4.0, 4.0)
PMOS_REFERENCE = (8.0, 4.0)
LOAD_RESISTANCE = 45e3
# lo_buffer load per output: charge of two quad gates on an edge (lo_buffer bench) and the wire
QUAD_GATE_LOAD = 7e-15
LO_WIRE_LOAD = 15e-15
LO_FREQUENCY = 1e6
MAX_FINGER_UM = 10.0


def report(device, size, gm_id, current, reason):
    gm_text = f"{gm_id:5.1f}" if gm_id is not None else "    -"
    current_text = f"{current * 1e9:9.2f} nA" if current is not None else "        - "
    print(f"  {device:<22} {size:<26} gm/ID {gm_text}  {current_text}  {reason}")


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (CORNERS[corner][0] + 273.15)


def rhigh_ohms(corner, width_um, length_um):
    temp = CORNERS[corner][0]
    return RHIGH_SHEET[corner] * length_um / (width_um - RHIGH_WIDTH_LOSS_UM) * (1 + RHIGH_TC1 * (temp - 27))


def density_at_gate(table, vgs):
    """Current per um at a given |vgs| (the tables hold |vds| = 0.3 V)."""
    return float(numpy.interp(vgs, table.vgs, table.ids))


def fingers(width_um):
    return max(1, math.ceil(width_um / MAX_FINGER_UM - 1e-9))


def lo_buffer():
    print("lo_buffer")
    nmos = Table("nmos", "tt", 0.13)
    pmos = Table("pmos", "tt", 0.13)
    vdd = VDD["tt"]
    n_drive = density_at_gate(nmos, vdd)
    p_drive = density_at_gate(pmos, vdd)
    n_gm_id = nmos.gm_id_at(n_drive)
    p_gm_id = pmos.gm_id_at(p_drive)

    # inner stages: about 2 fF each, so minimum devices switch in tens of ps
    inner_n, inner_p = 0.3, 0.6
    report("inverters, tg, nmos", f"w={inner_n}u l=0.13u", n_gm_id, n_drive * inner_n,
           "near minimum, inner nodes carry only the next gate")
    report("inverters, tg, pmos", f"w={inner_p}u l=0.13u", p_gm_id, p_drive * inner_p,
           f"twice the nmos, drive ratio {p_drive / n_drive:.2f} of nmos per um")

    # output stage: fast rise, slow fall, so lop and lon cross above vdd/2
    load = QUAD_GATE_LOAD + LO_WIRE_LOAD
    out_n, out_n_length, out_p = 0.15, 0.4, 0.6
    # no table at 0.4 um, the 0.5 um one gives a slightly slow fall
    n_long_drive = density_at_gate(Table("nmos", "tt", 0.5), vdd)
    fall_ns = load * vdd / 2 / (n_long_drive * out_n) * 1e9
    rise_ns = load * vdd / 2 / (p_drive * out_p) * 1e9
    report("output, nmos", f"w={out_n}u l={out_n_length}u", None, n_long_drive * out_n,
           f"weak pull-down, fall to vdd/2 in about {fall_ns:.2f} ns into {load * 1e15:.0f} fF")
    report("output, pmos", f"w={out_p}u l=0.13u", p_gm_id, p_drive * out_p,
           f"strong pull-up, rise to vdd/2 in {rise_ns:.2f} ns into {load * 1e15:.0f} fF")

    dynamic = 2 * (QUAD_GATE_LOAD + LO_WIRE_LOAD) * vdd * LO_FREQUENCY
    print(f"  load {(QUAD_GATE_LOAD + LO_WIRE_LOAD) * 1e15:.0f} fF per output, "
          f"its charge alone {dynamic * 1e6:.3f} uA at 1 MHz against 1 uA")
    print("  drive figures use the tables at |vds| = 0.3 V, so real edges are faster")


def trim_dac():
    print("trim_dac")
    step_target = 0.57e-3
    unit_current = step_target / (2 * LOAD_RESISTANCE)
    reference = Table("pmos", "tt", 4.0)
    reference_density = REFERENCE_CURRENT / PMOS_REFERENCE[0]
    reference_gm_id = reference.gm_id_at(reference_density)
    report("reference diode (bias)", "w=8u l=4u", reference_gm_id, REFERENCE_CURRENT, "fixed interface of vbp")

    # a stack of 4 um devices copies the reference density at its own length
    unit_width = 0.3
    ratio = unit_current / REFERENCE_CURRENT
    stack_ideal = unit_width / (PMOS_REFERENCE[0] * ratio)
    # the bench read 8.36 nA for a stack of 6, above the ideal 6.25 nA, because
    # the narrow 0.3 um devices conduct more per um than the 8 um reference
    narrow_width_gain = 8.36e-9 / (REFERENCE_CURRENT * unit_width / (PMOS_REFERENCE[0] * 6))
    stack = round(stack_ideal * narrow_width_gain)
    unit_actual = REFERENCE_CURRENT * unit_width / (PMOS_REFERENCE[0] * stack) * narrow_width_gain
    unit_gm_id = reference_gm_id
    report("unit source stack", f"{stack} x w={unit_width}u l=4u", unit_gm_id, unit_actual,
           f"I_u {unit_current * 1e9:.2f} nA for a {step_target * 1e3:.2f} mV step at 45 kOhm, "
           f"ideal stack {stack_ideal:.1f}, x{narrow_width_gain:.2f} narrow-width gain")
    for bit in range(6):
        report(f"bit {bit} sources", f"m={2 ** bit}", unit_gm_id, unit_actual * 2 ** bit,
               "binary weight by m of the unit stack")
    report("steering switches", "w=0.3u l=0.5u", None, None,
           "gate at vss when on, so |vgs| >= 0.79 V and the drop is microvolts, l=0.5u for low leakage")
    report("bit inverter", "p w=0.3u, n w=0.15u, l=0.13u", None, None, "complement of t for the ifn switch")

    full_scale = 63 * unit_actual
    print(f"  full scale {full_scale * 1e6:.3f} uA, range +-{31.5 * 2 * unit_actual * LOAD_RESISTANCE * 1e3:.1f} mV at 45 kOhm")

    area = stack * unit_width * 4.0
    for corner in CORNERS:
        table = Table("pmos", corner, 4.0)
        gm_id = table.gm_id_at(reference_density)
        sigma_vt = AVT["pmos"] / math.sqrt(area)
        sigma_unit = math.hypot(gm_id * sigma_vt, ABETA["pmos"] / math.sqrt(area))
        # the kit scales each mismatch draw by sqrt(m), so a bit with m copies
        # has the spread of that many independent units
        sigma_output = LOAD_RESISTANCE * unit_actual * sigma_unit * math.sqrt(63)
        headroom = VDD[corner] - IF_COMMON_MODE[corner]
        saturation = 4 * thermal_voltage(corner)
        print(f"  {corner}: unit sigma {sigma_unit * 100:.2f} % (gm/ID {gm_id:.1f}), DAC at 100000 "
              f"{sigma_output * 1e3:.3f} mV sigma at the output (Pelgrom estimate, 45 kOhm), "
              f"headroom {headroom:.2f} V against 4 UT = {saturation:.3f} V")


def comparator():
    print("comparator")
    # 4 uA rather than 2 uA: the pair's and the loads' gm double at about the
    # same capacitance, so the gain rises, the output time constant stays and
    # the strongarm's share of the offset falls
    tail_current = 4 * REFERENCE_CURRENT
    side_current = tail_current / 2
    report("preamp tail", "w=16u l=4u ng=2", Table("nmos", "tt", 4.0).gm_id_at(REFERENCE_CURRENT / NMOS_REFERENCE[0]),
           tail_current, "four copies of the vtail diode at its own length")
    print("    the copy runs near 6 uA at tt, 50 % above the ratio, because its drain sits near 0.66 V")
    report("preamp enable", "w=1u l=0.5u", None, tail_current, "series switch on busy, deep triode")

    # 312 um2 for the offset; l=12u rather than 8u lifts vgs and so the pair's drain headroom at ff
    pair_length, pair_width = 12.0, 26.0
    # the longest table is 8 um, which reads the pair's gm/ID a little high
    pair_table = 8.0
    pair_density = side_current / pair_width
    report("preamp pair", f"w={pair_width}u l={pair_length}u ng={fingers(pair_width)}",
           Table("nmos", "tt", pair_table).gm_id_at(pair_density), side_current,
           f"W*L {pair_width * pair_length:.0f} um2 for offset, weak inversion")

    # loads deep in weak inversion keep vsg small, which is the ff headroom
    load_length, load_width = 2.0, 160.0
    load_density = side_current / load_width
    for corner in CORNERS:
        load = Table("pmos", corner, load_length)
        print(f"    {corner}: load vsg {load.gate_voltage(load.gm_id_at(load_density)):.3f} V, "
              f"preamp output near {VDD[corner] - load.gate_voltage(load.gm_id_at(load_density)):.2f} V "
              f"for inputs at {IF_COMMON_MODE[corner]:.2f} V")
    report("preamp loads", f"w={load_width}u l={load_length}u ng={fingers(load_width)}",
           Table("pmos", "tt", load_length).gm_id_at(load_density), side_current,
           "gates on the resistor midpoint, fingers of at most 10 um")

    # the midpoint resistors set the differential gain, ff has the lowest rhigh and gm/ID,
    # and gain 15 there keeps the strongarm share of the offset near 0.2 mV
    resistor_width = 0.5
    ff_pair = Table("nmos", "ff", pair_table)
    ff_gm = ff_pair.gm_id_at(pair_density) * side_current
    # The length was set for gain 15 at ff at 1 uA a side, and kept at twice the
    # current, so that the common-mode loop's resistors and load gates stay.
    length = 570
    # The midpoint resistance is 2.9 times the simulated output resistance at tt at
    # 2 uA a side (the pair's ro, near its vdsat, takes the rest); ss and ff differ by a third.
    ro_share = 2.9
    ff_gain = ff_gm * rhigh_ohms("ff", resistor_width, length) / ro_share
    report("midpoint resistors", f"rhigh w={resistor_width}u l={length}u", None, None,
           f"{rhigh_ohms('tt', resistor_width, length) / 1e6:.2f} MOhm at tt, gain {ff_gain:.1f} at ff "
           "with the pair's ro (18 simulated)")

    report("strongarm tail", "w=1u l=0.13u", None, None, "gate on the self-timed evaluate")
    report("strongarm inputs", "w=4u l=0.5u", None, None,
           "2 um2, divided by the preamp gain, wider for gm/ID; 4 um2 kicked the inputs by 9 mV at ff")
    report("strongarm latch", "n w=8u p w=4u l=1.04u", None, None,
           "8.3 um2 nmos, 4.2 um2 pmos: the cross-coupled pairs set most of the latch's offset")
    report("precharge", "w=0.5u l=0.13u", None, None, "four devices, nodes reset to vdd while not evaluating")
    report("isolating inverters", "p w=0.15u l=1u, n w=0.6u", None, None,
           "first of two per side, switching near 0.4 V, so a common dip of outa and outb passes")
    report("isolating inverters", "p w=0.3u, n w=0.15u", None, None,
           "second of two per side, so the NAND latch does not load outa and outb unequally")
    report("NAND latch", "w=0.3u l=0.13u", None, None, "holds decision between strobes")
    report("evaluation timing", "w=0.3u l=0.13u", None, None,
           "NOR with 0.6u series pmos, two NANDs as a stop latch, a NAND, precharge once decided")
    report("evaluate driver", "p w=1u, n w=0.5u", None, None, "drives the tail switch and four precharge gates")

    strongarm_area = 4.0 * 0.5
    latch_area = 8.0 * 1.04
    for corner in CORNERS:
        pair = Table("nmos", corner, pair_table)
        load = Table("pmos", corner, load_length)
        gm_pair = pair.gm_id_at(pair_density) * side_current
        gm_load = load.gm_id_at(load_density) * side_current
        resistance = rhigh_ohms(corner, resistor_width, length)
        gain = gm_pair * resistance / ro_share
        # AVT is the kit's sigma for one device, so a pair's difference has sqrt(2) of it
        sigma_pair = math.sqrt(2) * AVT["nmos"] / math.sqrt(pair_width * pair_length)
        sigma_load = math.sqrt(2) * AVT["pmos"] / math.sqrt(load_width * load_length) * gm_load / gm_pair
        # The cross-coupled NMOS pair's mismatch reaches the latch input about 1.2 times
        # larger (group runs at ff), not divided by the input pair's gain as once assumed.
        sigma_strongarm = math.hypot(math.sqrt(2) * AVT["nmos"] / math.sqrt(strongarm_area),
                                     1.2 * math.sqrt(2) * AVT["nmos"] / math.sqrt(latch_area)) / gain
        total = math.sqrt(sigma_pair ** 2 + sigma_load ** 2 + sigma_strongarm ** 2)
        print(f"  {corner}: gain {gain:.1f}, offset sigma pair {sigma_pair * 1e3:.2f}, loads {sigma_load * 1e3:.2f}, "
              f"strongarm {sigma_strongarm * 1e3:.2f}, total {total * 1e3:.2f} mV (Pelgrom estimate)")


def main():
    parser = argparse.ArgumentParser(description="print the sizes of lo_buffer, trim_dac and comparator")
    parser.add_argument("block", nargs="?", choices=("lo_buffer", "trim_dac", "comparator"))
    arguments = parser.parse_args()
    blocks = {"lo_buffer": lo_buffer, "trim_dac": trim_dac, "comparator": comparator}
    for name, block in blocks.items():
        if arguments.block in (None, name):
            block()


if __name__ == "__main__":
    main()
