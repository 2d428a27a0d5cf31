"""Sizes of bias, gilbert_core and gilbert_load from the gm/ID tables."""

import math

from gmid import CORNERS, Table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# rhigh as the kit models it: the width loses 0.08 um and each head adds 80 ohm um / w
RHIGH_SHEET = {"tt": 1360.0, "ss": 1700.0, "ff": 1020.0}
RHIGH_TC1 = -2300e-6
RHIGH_HEAD = 80e-6
RHIGH_WIDTH_LOSS = 0.08e-6
RHIGH_MIN_LENGTH = 0.96e-6
CMIM_AREA = 1.5e-15 / 1e-12
CMIM_PERIMETER = 40e-18 / 1e-6
CMIM_CORNER = {"tt": 1.0, "ss": 1.1, "ff": 0.9}

REFERENCE_CURRENT = 1e-6
NMOS_REFERENCE = (4e-6, 4e-6)
PMOS_REFERENCE = (8e-6, 4e-6)

TAIL_CURRENT = 16e-6
BLEED_WIDTHS = 4
LOAD_DROP_TT = 0.20
IF_POLE_TT = 380e3
EXTERNAL_LOAD = 2e-12
IF_FREQUENCY = 100e3
SOURCE_RESISTANCE = 10e3

PAIR_LENGTH = 1.0
PAIR_WIDTH = 100.0
QUAD_LENGTH = 1.0
QUAD_WIDTH = 1.2
DEGENERATION = 0.08
LOAD_SEGMENTS = 4
LOAD_WIDTH = 2e-6

# channel-length modulation at L=4u, read from the core bench operating point at tt:
# the tail (drain 0.43 V against the diode's 0.26 V) carries 1.08 times its ratio,
# the bias copy (drain 0.75 V) 1.22 times, and the bleed (source-drain 0.48 V against 0.45 V) 0.96 times
TAIL_EXCESS = 1.08
COPY_EXCESS = 1.22
BLEED_EXCESS = 0.96


def rhigh_scale(corner):
    return RHIGH_SHEET[corner] / RHIGH_SHEET["tt"] * (1 + RHIGH_TC1 * (CORNERS[corner][0] - 27))


def rhigh_resistance(width, length):
    return RHIGH_SHEET["tt"] * length / (width - RHIGH_WIDTH_LOSS) + 2 * RHIGH_HEAD / width


def rhigh_length(resistance, width):
    return (resistance - 2 * RHIGH_HEAD / width) * (width - RHIGH_WIDTH_LOSS) / RHIGH_SHEET["tt"]


def cmim_side(capacitance):
    """Side of a square cap_cmim of this value."""
    side = math.sqrt(capacitance / CMIM_AREA)
    for _ in range(20):
        side = math.sqrt((capacitance - 4 * side * CMIM_PERIMETER) / CMIM_AREA)
    return side


def show(name, text):
    print(f"  {name:<10} {text}")


def main():
    nmos_long = Table("nmos", "tt", 4.0)
    pmos_long = Table("pmos", "tt", 4.0)
    nmos_density = REFERENCE_CURRENT / (NMOS_REFERENCE[0] * 1e6)
    pmos_density = REFERENCE_CURRENT / (PMOS_REFERENCE[0] * 1e6)
    nmos_gm_id = nmos_long.gm_id_at(nmos_density)
    pmos_gm_id = pmos_long.gm_id_at(pmos_density)

    # bias
    print("bias")
    show("xdiode", f"nmos w=4u l=4u, 1 uA, gm/ID {nmos_gm_id:.1f}, vgs {nmos_long.gate_voltage(nmos_gm_id):.3f} V, "
         "fixed reference")
    filter_resistance = 11e3
    show("xrfilter", f"rhigh w=0.5u l={rhigh_length(filter_resistance, 0.5e-6) * 1e6:.2f}u, "
         f"{filter_resistance / 1e3:g} kohm from the diode drain to vtail, no dc current")
    copy_width = NMOS_REFERENCE[0] / COPY_EXCESS
    show("xcopy", f"nmos w={copy_width * 1e6:.1f}u l=4u, 1 uA into the pmos reference, "
         f"4u divided by {COPY_EXCESS} for its higher drain voltage")
    show("xpref", f"pmos w=8u l=4u, 1 uA, gm/ID {pmos_gm_id:.1f}, "
         f"vsg {pmos_long.gate_voltage(pmos_gm_id):.3f} V, fixed reference")
    show("supply", f"{2 * REFERENCE_CURRENT * 1e6:g} uA including the bench current")

    # tail, bleed
    print("gilbert_core")
    fingers = round(TAIL_CURRENT / REFERENCE_CURRENT / TAIL_EXCESS)
    show("xtail", f"nmos w={fingers * 4}u l=4u ng={fingers}, {fingers * REFERENCE_CURRENT * TAIL_EXCESS * 1e6:.1f} uA, "
         f"gm/ID {nmos_gm_id:.1f}, {fingers} reference fingers times {TAIL_EXCESS} for the drain voltage")
    pair_current = TAIL_CURRENT / 2
    bleed_current = BLEED_WIDTHS * REFERENCE_CURRENT * BLEED_EXCESS
    load_current = pair_current - bleed_current
    show("xbleed", f"pmos w={BLEED_WIDTHS * 8}u l=4u ng=4, {bleed_current * 1e6:.2f} uA each, "
         f"{bleed_current / pair_current:.0%} of the pair current, gm/ID {pmos_gm_id:.1f}")

    # input pair
    pair = {}
    for corner in CORNERS:
        table = Table("nmos", corner, PAIR_LENGTH)
        gm_id = table.gm_id_at(pair_current / PAIR_WIDTH)
        pair[corner] = (gm_id * pair_current, table.slope_factor(CORNERS[corner][0]), table.intrinsic_gain(gm_id), gm_id)
    gm, slope, _, gm_id = pair["tt"]
    show("xin", f"nmos w={PAIR_WIDTH:g}u l={PAIR_LENGTH:g}u ng=10, W*L {PAIR_WIDTH * PAIR_LENGTH:g} um2, "
         f"{pair_current * 1e6:g} uA, gm/ID {gm_id:.1f} "
         f"({gm_id / Table('nmos', 'tt', PAIR_LENGTH).weak_limit:.0%} of the plateau), gm {gm * 1e6:.0f} uS, n {slope:.2f}")
    for corner in ("ss", "ff"):
        show("", f"at {corner}: gm/ID {pair[corner][3]:.1f}, gm {pair[corner][0] * 1e6:.0f} uS, n {pair[corner][1]:.2f}")

    # quad
    quad = {}
    for corner in CORNERS:
        table = Table("nmos", corner, QUAD_LENGTH)
        quad_gm_id = table.gm_id_at(load_current / QUAD_WIDTH)
        quad[corner] = (quad_gm_id * load_current, table.slope_factor(CORNERS[corner][0]))
    quad_table = Table("nmos", "tt", QUAD_LENGTH)
    quad_gm_id = quad_table.gm_id_at(load_current / QUAD_WIDTH)
    show("xquad", f"nmos w={QUAD_WIDTH:g}u l={QUAD_LENGTH:g}u, {load_current * 1e6:.2f} uA when on, "
         f"gm/ID {quad_gm_id:.1f}, vgs {quad_table.gate_voltage(quad_gm_id):.3f} V before body effect, "
         f"source impedance {1 / (quad['tt'][1] * quad['tt'][0]) / 1e3:.0f} kohm")

    # degeneration
    degeneration = DEGENERATION / (slope * gm)
    degeneration_width = 6e-6
    degeneration_length = max(rhigh_length(degeneration, degeneration_width), RHIGH_MIN_LENGTH)
    show("xrdeg", f"rhigh w={degeneration_width * 1e6:g}u l={degeneration_length * 1e6:.2f}u, "
         f"{rhigh_resistance(degeneration_width, degeneration_length):.0f} ohm per side, n*gm*Rs {DEGENERATION}, "
         "kept small because the pair drain conductance already costs gain")

    # loads and if pole
    print("gilbert_load")
    load_resistance = LOAD_DROP_TT / load_current
    segment_length = rhigh_length(load_resistance / LOAD_SEGMENTS, LOAD_WIDTH)
    show("xr", f"{LOAD_SEGMENTS} x rhigh w={LOAD_WIDTH * 1e6:g}u l={segment_length * 1e6:.2f}u in series per side, "
         f"{load_resistance / 1e3:.1f} kohm for {LOAD_DROP_TT} V at {load_current * 1e6:.2f} uA, "
         f"area {LOAD_SEGMENTS * LOAD_WIDTH * segment_length * 1e12:.0f} um2")
    total = 1 / (2 * math.pi * load_resistance * IF_POLE_TT)
    across = (total - EXTERNAL_LOAD) / 2
    side = cmim_side(across / 2)
    show("xcif", f"2 x cap_cmim w=l={side * 1e6:.1f}u antiparallel, {across * 1e12:.2f} pF across ifp-ifn "
         f"for {IF_POLE_TT / 1e3:g} kHz with {EXTERNAL_LOAD * 1e12:g} pF per side")

    # corners
    print("predicted figures (the drain loss is the pair output conductance into the quad source impedance)")
    print(f"  {'corner':<8}{'R_L kohm':>10}{'drop V':>8}{'pole kHz':>10}{'Rs ohm':>8}{'drain loss':>12}{'gain dB':>9}")
    degeneration = rhigh_resistance(degeneration_width, degeneration_length)
    for corner in CORNERS:
        scale = rhigh_scale(corner)
        resistance = load_resistance * scale
        pole = 1 / (2 * math.pi * resistance * (EXTERNAL_LOAD + 2 * across * CMIM_CORNER[corner]))
        pole_loss = 10 * math.log10(1 + (IF_FREQUENCY / pole) ** 2)
        gm, slope, intrinsic, _ = pair[corner]
        source = degeneration * scale
        output = intrinsic / gm * (1 + slope * gm * source)
        quad_gm, quad_slope = quad[corner]
        drain_loss = 1 / (1 + 1 / (quad_slope * quad_gm * output))
        gain = 20 * math.log10(2 / math.pi * gm * resistance * drain_loss / (1 + slope * gm * source)) - pole_loss
        print(f"  {corner:<8}{resistance / 1e3:10.1f}{load_current * resistance:8.3f}{pole / 1e3:10.0f}"
              f"{source:8.0f}{20 * math.log10(drain_loss):10.2f}dB{gain:9.1f}")

    # noise
    print("input-referred thermal noise, held LO, nV/rtHz")
    print(f"  {'corner':<8}{'source':>8}{'pair':>8}{'bleed':>8}{'loads':>8}{'Rs':>8}{'total':>8}")
    for corner in CORNERS:
        temperature = CORNERS[corner][0] + 273.15
        gm, slope, _, _ = pair[corner]
        scale = rhigh_scale(corner)
        source = degeneration * scale
        effective = gm / (1 + slope * gm * source)
        bleed_table = Table("pmos", corner, 4.0)
        bleed_gm = bleed_table.gm_id_at(pmos_density) * bleed_current
        bleed_noise = 2 * bleed_table.slope_factor(CORNERS[corner][0]) * BOLTZMANN * temperature * bleed_gm
        parts = [
            math.sqrt(4 * BOLTZMANN * temperature * 2 * SOURCE_RESISTANCE),
            math.sqrt(2 * 2 * CHARGE * pair_current) / effective,
            math.sqrt(2 * bleed_noise) / effective,
            math.sqrt(2 * 4 * BOLTZMANN * temperature / (load_resistance * scale)) / effective,
            math.sqrt(2 * 4 * BOLTZMANN * temperature * source),
        ]
        total = math.sqrt(sum(part * part for part in parts))
        print(f"  {corner:<8}" + "".join(f"{part * 1e9:8.1f}" for part in parts) + f"{total * 1e9:8.1f}")


if __name__ == "__main__":
    main()
