"""Decisions and flag counts printed by the model's testbench"""

import re

DECISION = re.compile(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FALSE_TRIPS = re.compile(r"^false_trips\s*=\s*(\d+)\s*$", re.MULTILINE)


class DecisionError(Exception):
    """Testbench output that gives no figure."""


def parse_decisions(text):
    """Each decision line as (latch instant in ns, rail there in V, high)."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("decision"):
            continue
        found = DECISION.match(line)
        if not found:
            raise DecisionError(f"line {number}: cannot read '{line.strip()}'")
        instant, rail, high, _ = found.groups()
        if high not in ("0", "1"):
            raise DecisionError(f"line {number}: decision '{high}' is not 0 or 1")
        try:
            result.append((float(instant), float(rail), high == "1"))
        except ValueError:
            raise DecisionError(f"line {number}: not a number in '{line.strip()}'") from None
    if not result:
        raise DecisionError("the testbench printed no decision")
    return result


def falling_trip(decisions):
    """Rail at the first low decision of a falling ramp, whose first decision must be high."""
    if not decisions[0][2]:
        raise DecisionError("the first decision of the ramp is already low: the trip point lies above its start")
    for _, rail, high in decisions:
        if not high:
            return rail
    raise DecisionError("no low decision on the ramp")


def false_trips(text):
    """Flag assertions that the ripple testbench counted."""
    found = FALSE_TRIPS.findall(text)
    if len(found) != 1:
        raise DecisionError("the testbench did not print one false_trips line")
    return int(found[0])
