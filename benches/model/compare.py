"""Agreement of the model with the transistors, code by code."""

import math
import re

from measure.wrdata import MeasureError

CODES = 16
LOAD = 50.0
OFF_FLOOR_DB = 35.0

# A zero amplitude is given this power, far below the transistors' numerical floor.
ZERO_DBM = -200.0

OUTPUTS = ["out_amplitude_v", "drain_amplitude_v", "vdd_current_a", "vdrain_current_a", "vbias_current_a"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(r"code (\d+) " + " ".join(rf"{name}=({NUMBER})" for name in OUTPUTS) + r"\s*$")


def amplitude_dbm(amplitude, resistance=LOAD):
    """Return the power of a peak amplitude into a resistance, in dBm, with zero at ZERO_DBM."""
    if not math.isfinite(amplitude) or amplitude < 0:
        raise MeasureError(f"amplitude {amplitude!r} is not a finite peak")
    if amplitude == 0:
        return ZERO_DBM
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def code_errors(model_dbm, tran_dbm):
    """Return each code's |model - transistors| in dB, with code 0 at 0 when both lie OFF_FLOOR_DB under their code 15."""
    for name, powers in (("model", model_dbm), ("transistor", tran_dbm)):
        if len(powers) != CODES or not all(math.isfinite(power) for power in powers):
            raise MeasureError(f"need {CODES} finite {name} code powers")
    errors = [abs(model - tran) for model, tran in zip(model_dbm, tran_dbm)]
    if all(powers[0] <= powers[15] - OFF_FLOOR_DB for powers in (model_dbm, tran_dbm)):
        errors[0] = 0.0
    return errors


def error_db(model_dbm, tran_dbm):
    """Return the largest code error in dB and the code where it lies."""
    errors = code_errors(model_dbm, tran_dbm)
    worst = max(range(CODES), key=lambda code: errors[code])
    return errors[worst], worst


def read_model(text):
    """Return {code: {output: value}} from the model bench's Icarus output, codes 0 to 15 each once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("code"):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed model line: {line!r}")
        code = int(match[1])
        if code in found or code >= CODES:
            raise MeasureError(f"model code {code} repeated or out of range")
        values = [float(value) for value in match.groups()[1:]]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"model code {code}: value that is not finite")
        found[code] = dict(zip(OUTPUTS, values))
    if sorted(found) != list(range(CODES)):
        raise MeasureError(f"model printed codes {sorted(found)}, not 0 to {CODES - 1}")
    return found
