import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.bench import corner, figure, run
from trim.core import VOUT_TARGET, Core
from trim.measure import error_pct
from trim.procedure import THRESHOLD_TARGET, TRIM_SUPPLY, judge, trim


def main():
    here = corner()
    core = Core(here.workdir, TRIM_SUPPLY, here.vdd18)
    result = trim(core)
    for note in result.notes:
        print(f"note: {note}")
    figure("vout_code", result.vout_code)
    figure("detector_code", result.detector_code)
    figure("vout_before_trim_pct", error_pct(result.vout_nominal, VOUT_TARGET))
    figure("vout_after_trim_pct", error_pct(result.vout_trimmed, VOUT_TARGET))
    figure("threshold_before_trim_ma", (result.assert_nominal - THRESHOLD_TARGET) * 1e3)
    figure("threshold_after_trim_ma", (result.assert_trimmed - THRESHOLD_TARGET) * 1e3)

    judged = judge(core, result, here.temperature)
    figure("vout_error_pct", judged.vout_error_pct)
    figure("vout_untrimmed_pct", judged.vout_untrimmed_pct)
    for asserted, hysteresis in zip(judged.asserted, judged.hysteresis):
        figure("assert_ma", asserted * 1e3)
        figure("hysteresis_ma", hysteresis * 1e3)

    # a fallback to true gmin stepping cost about a second of one core a point at tt
    figure("gmin_stepped_points", core.session.count("Starting dynamic gmin stepping"))
    figure("true_gmin_fallbacks", core.session.count("Dynamic gmin stepping failed"))


run(main)
