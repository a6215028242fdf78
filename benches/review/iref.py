"""LNA current over the reference current, with the codes of one trim at 10 uA kept."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.review.session_values import set_and_check                      # noqa: E402
from benches.tester.trimmed import (GAIN_DROP_DB, TEST_TEMP, TEST_VDD,      # noqa: E402
                                    run_bench, show, start)
from trim import procedure as trim                                           # noqa: E402

NOMINAL_UA = 10.0
IREF_UA = (8.0, 9.0, 10.0, 11.0, 12.0, 0.0)      # 0 is the open pin


def label(iref_ua):
    return "open" if iref_ua == 0 else f"{iref_ua:g}ua"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    tester = start(folder, "iref")

    # The reference is set after every reset, since reset may restore the deck's 10 uA.
    def set_die(cond_vdd, cond_temp, bias, match, iref_ua):
        tester.set(cond_vdd, cond_temp, bias, match)
        set_and_check(tester.session, f"alter @iref[dc] = {iref_ua * 1e-6!r}", "@iref[dc]", iref_ua * 1e-6)

    def measurements(iref_ua):
        def measure_current(code):
            set_die(TEST_VDD, TEST_TEMP, code, trim.NOMINAL_CODE, iref_ua)
            return tester.currents()[0]

        def measure_match(bias, match):
            set_die(TEST_VDD, TEST_TEMP, bias, match, iref_ua)
            return tester.match_reading()

        return measure_current, measure_match

    # TRIM AT 10 UA
    result = trim.trim_die(*measurements(NOMINAL_UA), GAIN_DROP_DB)
    for flag in result.flags:
        print(f"flag: {flag}", flush=True)
    show("bias_code", result.bias_code)
    show("match_code", result.match_code)
    show("trim_current_ma", result.current_ma)

    # KEPT CODES OVER THE REFERENCE, AT THE CORNER
    for iref_ua in IREF_UA:
        set_die(vdd, temp, result.bias_code, result.match_code, iref_ua)
        i_lna, i_vdd = tester.currents()
        gain, s11, nf = tester.receive()
        name = label(iref_ua)
        show(f"i_lna_{name}_ma", i_lna)
        show(f"i_vdd_{name}_ma", i_vdd)
        show(f"gain_{name}_db", gain)
        show(f"s11_{name}_db", s11)

    # TRIM OF A DIE WITH NO REFERENCE
    # A refusal is the expected outcome; a die that trims prints open_refused = 0.
    try:
        open_result = trim.trim_die(*measurements(0.0), GAIN_DROP_DB)
    except trim.DieRefused as refusal:
        print(f"open trim refused: {refusal}", flush=True)
        show("open_refused", 1)
    else:
        print(f"open trim kept bias code {open_result.bias_code}, match code {open_result.match_code}",
              flush=True)
        show("open_refused", 0)
    return 0


if __name__ == "__main__":
    run_bench(main)
