#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots/tables.py    datasheet tables from one sign-off run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from measure.core import MeasureError
from measure.records import plain, significant, table, write_page
from plots.runs import (ATTENUATED, ATTENUATION_BENCH, BENCH_CURRENT, LOOP, REFERENCE, STEP_DB,
                        TYPICAL, attenuator_table, characteristics, combined_range, gain_table,
                        locked_corners, read_attenuation, read_reference_currents,
                        read_responses, read_run_values, run_corners, run_label, same_corners,
                        spanned_characteristics)

GENERATOR            = "plots/tables.py"
EMPTY                = "\\-"
GAIN_CODE_MARK       = ".. gain code table"
REFERENCE_MARK       = ".. reference characteristics table"
REFERENCE_GAIN_MARK  = ".. reference gain table"
CURRENTS_MARK        = ".. reference currents table"
ATTENUATOR_MARK      = ".. attenuator characteristics table"
ATTENUATOR_GAIN_MARK = ".. attenuator gain table"
LOOP_MARK            = ".. offset loop characteristics table"
LOOP_GAIN_MARK       = ".. offset loop gain table"
WITH_REFERENCE       = "with pga_reference on ibias"


def number(value):
    return EMPTY if value is None else significant(value)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def characteristics_table(title, lines, extracted, corners):
    header = ["Row", "Parameter", "Min", f"Typ ({TYPICAL})", "Max", "Unit", "Netlist"]
    body = [[plain(line.row), plain(line.about), number(line.minimum), number(line.typical),
             number(line.maximum), plain(line.unit) or EMPTY, line.kind]
            for line in lines]
    text = table(title, header, body)

    notes = []
    if extracted:
        names = [f"{plain(cell)} (by {plain(tool)})" for cell, tool in extracted.items()]
        cells = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        verb, whose = ("is", "its layout") if len(names) == 1 else ("are", "their layouts")
        notes.append(f"In the rows marked extracted, {cells} {verb} simulated as extracted from "
                     f"{whose} and the other blocks as schematics.")
    if any(line.kind == "schematic" for line in lines):
        notes.append("The rows marked schematic come from benches of schematics alone.")
    if any(line.minimum is None for line in lines):
        notes.append(f"Rows measured at {TYPICAL} alone give the typical value only.")
    narrower = {}
    for line in lines:
        if line.minimum is not None and set(line.corners) != set(corners):
            narrower.setdefault(line.corners, []).append(plain(line.row))
    for where, names in narrower.items():
        ranges = "range of {} is" if len(names) == 1 else "ranges of {} are"
        pronoun = "it is" if len(names) == 1 else "they are"
        notes.append(f"The {ranges.format(' and '.join(names))} taken over {', '.join(where)}, "
                     f"where {pronoun} drawn.")
    return text + [" ".join(notes), ""] if notes else text


def gain_code_table(title, rows):
    header = ["Code", f"Gain at {TYPICAL} (dB)", "Least (dB)", "Most (dB)",
              f"Step to next code at {TYPICAL} (dB)"]
    body = [[str(code), significant(typical), significant(least), significant(most), number(step)]
            for code, typical, least, most, step in rows]
    return table(title, header, body)


def currents_table(title, currents):
    header = ["Corner", "Output current (uA)", "Tail reference (mA)"]
    body = [[plain(corner), significant(output), significant(tail)]
            for corner, (output, tail) in currents.items()]
    return table(title, header, body)


def attenuator_gain_table(title, rows):
    header = ["Code", f"att low at {TYPICAL} (dB)", f"att high at {TYPICAL} (dB)",
              "att high, least (dB)", "att high, most (dB)", f"Loss at {TYPICAL} (dB)",
              "Loss, least (dB)", "Loss, most (dB)"]
    body = [[str(row[0])] + [significant(value) for value in row[1:]] for row in rows]
    return table(title, header, body)


def range_sentence(low, high):
    least, most, steps = combined_range(low, high)

    def state(gain, code, att):
        return f"{significant(gain)} dB (code {code} with att {'high' if att else 'low'})"

    return (f"At {TYPICAL} the gain over the {len(low) + len(high)} states of code and att runs "
            f"from {state(*least)} to {state(*most)}, a range of "
            f"{significant(most[0] - least[0])} dB or {steps} steps of {STEP_DB:g} dB.")


def gains_of(responses):
    return {corner: [code.gain_db for code in codes] for corner, codes in responses.items()}


def page(run, label, made_by, config):
    locked = locked_corners(config)
    corners = run_corners(config)
    values = read_run_values(run)
    lines, extracted = characteristics(run, values, config, locked)
    reference_lines, reference_extracted, span = spanned_characteristics(run, values, config,
                                                                         corners, locked, REFERENCE)
    attenuated_lines, attenuated_extracted, attenuated_span = spanned_characteristics(
        run, values, config, corners, locked, ATTENUATED)
    loop_lines, loop_extracted, loop_span = spanned_characteristics(run, values, config,
                                                                    corners, locked, LOOP)
    responses = read_responses(run, corners)
    reference_responses = read_responses(run, corners, REFERENCE)
    attenuated, losses = read_attenuation(run, corners)
    loop_responses = read_responses(run, corners, LOOP)
    same_corners(run, ("ac", BENCH_CURRENT, responses), ("ac", REFERENCE, reference_responses),
                 (ATTENUATION_BENCH, ATTENUATED, attenuated), ("ac", LOOP, loop_responses))
    currents = read_reference_currents(run, corners)
    low, high = gains_of(responses), gains_of(attenuated)

    text = [f".. Generated by {GENERATOR} through '{made_by}'.",
            f".. Run: {label}.",
            ".. Do not edit by hand. Rerun the make target to update this file.",
            ""]
    text += characteristics_table(
        f"Table 2. Electrical characteristics over {', '.join(locked)}", lines, extracted, locked)

    # The datasheet includes each table by the marker above it
    text += [GAIN_CODE_MARK, ""]
    text += gain_code_table(f"Table 3. Gain at 10 MHz against code, least and most over "
                            f"{', '.join(responses)}", gain_table(low))
    text += [REFERENCE_MARK, ""]
    text += characteristics_table(f"Table 10. Electrical characteristics {WITH_REFERENCE}, "
                                  f"over {', '.join(span)}", reference_lines, reference_extracted,
                                  span)
    text += [REFERENCE_GAIN_MARK, ""]
    text += gain_code_table(f"Table 11. Gain at 10 MHz against code {WITH_REFERENCE}, least and "
                            f"most over {', '.join(reference_responses)}",
                            gain_table(gains_of(reference_responses)))
    text += [CURRENTS_MARK, ""]
    text += currents_table("Table 12. Output current of pga_reference into 0.45 V and settled "
                           "tail reference current of pga_bias, by corner", currents)
    text += [ATTENUATOR_MARK, ""]
    text += characteristics_table(f"Table 14. Electrical characteristics with att high, over "
                                  f"{', '.join(attenuated_span)}", attenuated_lines,
                                  attenuated_extracted, attenuated_span)
    text += [ATTENUATOR_GAIN_MARK, ""]
    text += attenuator_gain_table(f"Table 15. Gain at 10 MHz against code in both attenuator "
                                  f"modes, least and most over {', '.join(attenuated)}",
                                  attenuator_table(low, high, losses))
    text += [range_sentence(low[TYPICAL], high[TYPICAL]), ""]
    text += [LOOP_MARK, ""]
    text += characteristics_table(f"Table 16. Electrical characteristics with dcoc high, over "
                                  f"{', '.join(loop_span)}", loop_lines, loop_extracted,
                                  loop_span)
    text += [LOOP_GAIN_MARK, ""]
    text += gain_code_table(f"Table 17. Gain at 10 MHz against code with dcoc high, least and "
                            f"most over {', '.join(loop_responses)}",
                            gain_table(gains_of(loop_responses)))
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Write the datasheet tables of one sign-off run.")
    parser.add_argument("--run", type=Path, required=True, help="signoff run folder")
    parser.add_argument("--run-name", default="", help="label of the run")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--made-by", required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    return parser.parse_args()


def main():
    options = arguments()
    try:
        label = run_label(options.run, options.run_name)
        write_page(options.output, page(options.run, label, options.made_by, options.config))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{GENERATOR}: wrote {options.output}")


if __name__ == "__main__":
    main()
