#!/usr/bin/env python3
# Datasheet from a sign-off run

import argparse
import tomllib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

CORNERS = results_table.CORNERS

INTRODUCTION = """\
gatherclock datasheet
=====================

gatherclock is an integer-N bang-bang digital PLL for the PHY of a wide memory interface, on SKY130. It multiplies a 62.5 MHz reference by N = 13 to 19 and delivers 812.5 to 1187.5 MHz into 50 fF, from one 1.8 V supply (1.71 to 1.89 V) at -40 to 105 °C. A three-stage current-starved ring with 64 switched MIM-capacitor bands and an 8-bit current DAC is locked by a TSPC bang-bang phase detector and a proportional-integral filter in synthesisable logic clocked by the reference. The ring's core is drawn by a script and checked, and the logic goes through the kit's OpenROAD flow.

This file is written by ``scripts/datasheet.py`` from a sign-off run; do not edit it by hand. {run}

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Direction
     - What it carries
   * - ``ref``
     - in
     - 62.5 MHz reference, CMOS levels
   * - ``out``
     - out
     - 812.5 to 1187.5 MHz output, into up to 50 fF
   * - ``en``
     - in
     - enable, synchronised into ``clk_ref`` by two flops; low holds the logic in ``RESET`` and stops the ring
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, released on ``clk_ref``
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[4:0]``, ``pwdata[31:0]``
     - in
     - APB bus, on ``clk_ref``, the reference as the phase detector passes it on
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB bus; ``pready`` is always high
   * - ``locked``, ``cal_fail``, ``range_limit``
     - out
     - status, also in STATUS
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V, 5 % either way

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 17 55 20

   * - Address
     - Name
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - [4:0] ``ndiv``, 13 to 19; [11:8] ``prop_w``, the tracking proportional weight in eighths of a fine LSB, 1 to 15; [13:12] ``ki_track``, the tracking Ki of 1/32 LSB shifted down by 0 to 3; [23:16] ``bias_wait``, 0 to 255 units of 64 reference cycles, 0 for a bias that has been running
     - 0x00032213
   * - 0x04
     - PRESET
     - [5:0] band; [15:8] fine code; [18:16] gear, 0 for the relock from stored codes, 1 to 3 for the later acquisition gears and 4 for the last tracking gear
     - band 32, code 128, gear 0
   * - 0x08
     - PRESET_INTEGRAL
     - [17:0] integral, 8 integer and 10 fraction bits of a fine LSB
     - 128.0
   * - 0x0C
     - COMMAND
     - [0] ``load``: write 1 to load the presets
     - reads 0
   * - 0x10
     - STATUS
     - [0] ``locked``; [1] ``cal_fail``; [2] ``range_limit``; [3] ``refused``, write 1 to clear; [6:4] state; [13:8] band; [23:16] fine code
     - read only but for ``refused``
   * - 0x14
     - INTEGRAL
     - [17:0] the integral
     - read only

A write with a field out of range is refused whole: the register keeps its value, ``pslverr`` is high in the access cycle and STATUS.``refused`` is set.

Operating modes
---------------

With ``en`` and ``rst_n`` high the logic waits ``bias_wait`` units of 64 cycles (3.07 µs at reset) for the bias to start and its filters to charge. Its output ``fast_charge`` closes the switches across the filter resistors of the bias and the DCO core in reset and through every unit of the wait but the last, so that the filters charge directly once the supply is up and settle through the last unit. It then searches the 64 bands and then the fine code with 256-cycle counts of the feedback, and acquires in four gears (Kp = 16 to 2 LSB). Tracking starts at 1 LSB and Ki 1/32 LSB and halves both, in tracking gears, down to ``prop_w`` and ``ki_track``. ``locked`` rises when the last gear's 64 decisions hold at least 4 sign changes and the feedback count is 63 to 65 in 64 cycles, and falls at two cycle slips of the feedback against the reference. A loss of lock returns to the last acquisition gear, and every entry to acquisition has a 512-cycle timeout that restarts the band search.

A write of the presets and COMMAND.``load`` with ``en`` high skips the searches and starts in the chosen gear: this is the relock from stored codes. A load written during the bias wait is held until the wait ends. For this relock, load gear 0 (the reset value), as the ``relock_time`` figure does. After ``en`` has been low, a preset into gear 3 can take longer than 10 µs, and one into gear 4 does not pull in the phase and is sent back to the band search by the 512-cycle timeout. Stored codes serve a relock near the temperature at which they were read. After a large change of temperature the stored band can lie out of the fine code's reach, and the relock then goes through the band search. A fine code held within 4 LSB of a rail for 256 cycles in lock steps the band toward it and searches the fine code again, or at an end band sets ``range_limit`` and keeps tracking. A target that no band reaches sets ``cal_fail`` and holds the codes.

Figures
-------

Each figure gives its corner (tt: 1.8 V, 27 °C, N = 19; ss: 1.71 V, 105 °C, N = 19; ff: 1.89 V, -40 °C, N = 13) and where it comes from: the C++ loop model, the transistor loop, the extracted layout (the DCO core as drawn) or the schematic. Random jitter and bandwidth are estimates from the ring's simulated sensitivities and device noise and from ``.noise`` of the bias path over its measured frequency gains; jitter read from a noiseless run is deterministic jitter only.

"""

PLOTS = """
Plots
-----

.. image:: img/dco_tuning.png

DCO tuning curves at tt, ss and ff: every band from code 0 to 255, from the DCO bench on the extracted core.

.. image:: img/lock_transient.png

Lock transient from the presets: the phase of the feedback against the reference and the codes, reference cycle by reference cycle.

.. image:: img/phase_noise_by_source.png

Phase noise of the ring by source, an estimate from the delay-line relation.

.. image:: img/dco_core_layout.png

The drawn DCO core.
"""


def source(row, drawn):
    # Every transistor row of the specification holds the DCO core, which is drawn once the configuration
    # gives its extraction; the project's own rows say in their text what they hold
    about = row.get("about", "")
    bench = row.get("figure", "").split(".")[0]
    if bench in ("logic", "reset"):
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if about.startswith("model against"):
        return "model against the transistor loop, extracted DCO core" if drawn else "model against the transistor loop"
    if "(model" in about:
        return "model"
    if "loop run" in about:
        return "transistor loop, extracted DCO core" if drawn else "transistor loop, schematic"
    if "extracted" in about or ("(transistors" in about and drawn):
        return "extracted layout"
    return "schematic"


def drawn_cells(config):
    # Cells that the configuration simulates from an extraction
    data = tomllib.loads(config.read_text())
    cells = [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]
    if "layout" in data.get("library", {}):
        cells += data["library"].get("cells", [])
    return cells


def figures_table(configs, runs):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 38 10 10 10 14", "",
             "   * - Figure", "     - What it is", "     - tt", "     - ss", "     - ff", "     - Limit"]
    for config, run in zip(configs, runs):
        values = results_table.values_of(run)
        drawn = bool(drawn_cells(config))
        for row in results_table.rows_of(config):
            cells = results_table.corner_cells(row, values.get(row["name"], {}), run, "-")
            about = row.get("about", "")
            lines += [f"   * - ``{row['name']}``", f"     - {about}; {source(row, drawn)}"]
            lines += [f"     - {text}" for text in cells]
            lines.append(f"     - {results_table.limit(row) or 'printed'}")
    return "\n".join(lines) + "\n"




def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=RUN")
    parser.add_argument("--label", required=True, help="the run's name, as the datasheet should give it")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    arguments = parser.parse_args()

    configs, runs = results_table.split_pairs(arguments.pairs, "datasheet")
    text = INTRODUCTION.format(run=f"Run: {arguments.label}.") + figures_table(configs, runs) + PLOTS
    arguments.out.write_text(text)
    print(f"datasheet: wrote {arguments.out} from {', '.join(map(str, runs))}")


if __name__ == "__main__":
    main()
