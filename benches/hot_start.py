# ==============================================================================
# hot_start.py - HBT-off starts and stepping counts for operating points
# ==============================================================================

import re

HOT_LIMIT = 60.0                       # corners above this start every HBT off

STEPPING = re.compile(r"starting (dynamic gmin|true gmin|source) stepping|"
                      r"(dynamic gmin|true gmin|source) stepping (completed|failed)", re.IGNORECASE)
FIRST_STEP = re.compile(r"starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)


def hot(temperature):
    return temperature > HOT_LIMIT


# ngspice starts an HBT that is not marked off at VBE = Vcrit, which at 105 C
# with self-heating meets a NaN in the temperature limiter. reset drops every
# alter, so these lines follow each reset and precede each analysis.
def hbt_off_lines(devices):
    return [f"alter @q.{name}.qnpn13g2[off]=1" for name, model, _ in devices if model == "npn13g2"]


def hbt_off_for(instances):
    return [f"alter @q.{name}.qnpn13g2[off]=1" for name in instances]


# One stepped point is one run of stepping notes: a fallback chain from
# dynamic gmin to true gmin to source stepping counts once.
def stepped_points(log):
    count = 0
    chained = False
    for line in log.splitlines():
        if FIRST_STEP.search(line):
            if not chained:
                count += 1
            chained = True
        elif re.search(r"stepping completed", line, re.IGNORECASE):
            chained = False
    return count
