"""Generates the made-up die records record_*.json that tests/cases/records.csv lists.

Each die follows a simple model with no noise. The LNA current is (24 + code) / 32 of 2.5 mA,
scaled by the die's process factor. The sum of the EMF gains at 2.40 and 2.48 GHz is a parabola
that peaks at the die's best match code, and the reflection at 2.44 GHz is 0.05 there and grows
by 0.06j a code away from it.
"""
import json
from pathlib import Path


def die(scale, peak, bias_code):
    match = {"bias_code": bias_code, "gain_240_db": [], "gain_244_db": [], "gain_248_db": [],
             "reflection_244_re": [], "reflection_244_im": []}
    for code in range(16):
        drop = 0.25 * ((code - peak) / 9) ** 2
        tilt = 0.04 * (code - 8)
        match["gain_240_db"].append(round(14.0 + tilt - drop / 2, 5))
        match["gain_244_db"].append(round(14.4 - drop, 5))
        match["gain_248_db"].append(round(13.6 - tilt - drop / 2, 5))
        match["reflection_244_re"].append(0.05)
        match["reflection_244_im"].append(round(0.06 * (code - peak), 5))
    currents = [round(2.5 * scale * (24 + code) / 32, 5) for code in range(16)]
    return {"i_lna_ma": currents, "match": match}


def write(name, record):
    match = ",\n".join(f'  "{key}": {json.dumps(value)}' for key, value in record["match"].items())
    text = f'{{\n "i_lna_ma": {json.dumps(record["i_lna_ma"])},\n "match": {{\n{match}\n }}\n}}\n'
    Path(__file__).with_name(name).write_text(text)


# TRIMMED DIES
write("record_typical.json", die(1.003, 9.2, 8))
write("record_weak.json", die(0.82, 15.3, 15))

# REFUSED DIES
write("record_low_current.json", die(0.7, 9.2, 15))
write("record_wrong_bias.json", die(1.003, 9.2, 7))
failed = die(1.003, 9.2, 8)
failed["match"]["gain_248_db"][4] = None
write("record_failed_reading.json", failed)

# UNREADABLE RECORD
short = die(1.003, 9.2, 8)
short["i_lna_ma"].pop()
write("record_short_list.json", short)
