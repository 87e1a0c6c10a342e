"""Sizing of the whole block."""

from artrim import amplifier, ladder, ladderdevices, sizing
from artrim.ladderdevices import TOP_VOLTAGES, LadderError

DECODER_PAIRS = 24  # NAND2 gates, each booked with an inverter, which covers the twelve inverters


def nominal_current(sized, characterised, specification, evaluation):
    """I_L at tt, the nominal supply and the lowest read level, with the string's top where the span puts it."""
    corner = specification.corners[0].name
    operating = evaluation.loops[(corner, specification.supply_nominal, specification.all_hrs.name,
                                  min(specification.read_levels))]
    top = operating.nodes["TAIL"] + sizing.TRIM_BOTTOM + evaluation.span
    return characterised[corner].source_current(sized.ladder.source_width, specification.supply_nominal, top)


def decoder_current(characterised):
    return {corner: DECODER_PAIRS * devices.logic for corner, devices in characterised.items()}


def size_block(specification, tables, folder, report=print):
    """Size the amplifier, then its ladder, then evaluate the amplifier again with the ladder's trim current."""
    corners = sizing.Corners(specification, tables)
    design, evaluation, result = amplifier.size(specification, tables, report, corners=corners)

    # ladder devices at the amplifier's operating points
    lowest = min(specification.read_levels)
    nodes = {corner.name: evaluation.loops[(corner.name, corner.vdd, specification.all_hrs.name, lowest)].nodes
             for corner in specification.corners}
    characterised = ladderdevices.characterise(specification, design, nodes, folder, report)
    first = ladder.size(characterised, specification, ladder.conditions(specification, evaluation), evaluation.span,
                        report)

    # amplifier with the ladder's source
    width = first.ladder.source_width

    # The amplifier's first guesses of S can put the top outside the characterised range. Its converged
    # points lie inside, and the ladder's own headroom constraint holds them there.
    def trim(corner, vdd, top):
        return characterised[corner].source_current(width, vdd, min(max(top, TOP_VOLTAGES[0]), TOP_VOLTAGES[-1]))

    final = amplifier.evaluate(design, corners, specification, trim=trim)
    decoder = decoder_current(characterised)
    current_row = specification.row("quiescent_current")
    for (corner, read), value in final.quiescent.items():
        final.constraints.append(sizing.Constraint("quiescent current with the decoders", f"{corner} {read * 1e3:g} mV",
                                                   (value + decoder[corner]) * 1e6, current_row.max, "max", 1.0, "uA"))
    sized = ladder.evaluate(first.ladder, characterised, specification, ladder.conditions(specification, final),
                            final.span)
    sizing.check_met(final.constraints + sized.constraints,
                     "with the ladder's trim current the design misses these constraints", LadderError)
    return design, final, result, sized, characterised
