#!/usr/bin/env python3
"""Behavioural DCO against the core"""

import sys
import time

import dcobench

BAND = 32
CODES = (0, 128, 255)


def main():
    settings = dcobench.environment()
    started = time.time()

    # run the core and the stand-in at the same codes
    core = [dcobench.point(settings, BAND, code, f"core_c{code}") for code in CODES]
    behavioural = [dcobench.point(settings, BAND, code, f"behavioural_c{code}") for code in CODES]
    print(f"behav_check {settings['corner']}: band {BAND}, codes {CODES}", flush=True)
    dcobench.run_points(settings, core, "Core check", 2)
    dcobench.run_points(settings, behavioural, "Behavioural check", 1, model="dco_behav")
    print(f"behav_check {settings['corner']}: simulated in {time.time() - started:.0f} s", flush=True)

    # compare frequencies
    worst = 0.0
    for transistor, model in zip(core, behavioural):
        f_core = dcobench.frequency_mhz(transistor)
        f_model = dcobench.frequency_mhz(model)
        error = 100.0 * (f_model - f_core) / f_core
        print(f"code {transistor['code']}: core {f_core:.2f} MHz, stand-in {f_model:.2f} MHz, {error:+.3f} %")
        worst = max(worst, abs(error))
    print(f"behav_error_max_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"behav_check: {error}", file=sys.stderr)
        sys.exit(1)
