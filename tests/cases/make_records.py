"""Generates the made-up die records record_*.json that tests/cases/records.csv lists, from tests/dies.py.

Each die is the made-up die of tests/dies.py: an LNA current of (24 + code) / 32 of 2.5 mA scaled by
the die's process factor, and a pad that the tester's port sees as exactly 50 Ohm at the die's best
match code.
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tests.dies import Die                                                 # noqa: E402


def die(scale, peak, bias_code):
    return Die(scale=scale, peak=peak).record(bias_code)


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
