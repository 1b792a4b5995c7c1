# gcmeasure

`gcmeasure` reads the waveforms that an ngspice deck writes with `wrdata` and prints its figures as `name = number` lines. Both layouts of `wrdata` are read: one time column before each vector, or a single time column under `set wr_singlescale`. A header line of vector names (`set wr_vecnames`) is skipped. Vectors are counted from 0 in the order they were written.

From the repository root:

```
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
cmake --build build/cmake -j2
build/cmake/measure/gcmeasure freq out.txt --col 0 --from 1e-6
```

## Commands

Every command takes `--from T` and `--to T` in seconds to limit the window. Edges are the threshold crossings, placed by linear interpolation between samples. Without `--threshold`, each vector is cut midway between its lowest and highest value in the window.

| Command | Options | Prints |
|---|---|---|
| `freq FILE` | `[--col K] [--threshold V]` | `freq_mhz`, `period_ps` from the mean period of the rising edges, and `cycles` |
| `duty FILE` | `[--col K] [--threshold V]` | `duty_min_pct`, `duty_max_pct`, `duty_mean_pct` over the cycles from one rising edge to the next |
| `count FILE` | `--ref-col A --col B [--threshold V]` | `count_min`, `count_max` of the rising edges of B in each period of A, `periods`, and `count_total`, the edges of B over all those periods |
| `phase FILE` | `--ref-col A --col B [--threshold V]` | `phase_mean_ps`, `phase_pp_ps` and `phase_drift_ps` of the rising edges of B against those of A, and `cycles` |
| `dj FILE` | `--col K [--threshold V]` | `dj_pp_ps`, the peak-to-peak time-interval error of the rising edges against their least-squares line, and `tie_rms_ps` |
| `spur FILE` | `--col K --fref HZ` | `carrier_mhz` and `ref_spur_dbc`, the larger sideband at the carrier plus or minus `fref` |
| `power FILE` | `--col K --vdd V` | `power_mw`, the time average of -V·I of a supply source current |
| `runs FILE` | `--clock-col A --col B [--threshold V]` | `longest_run` of equal values of B sampled at the rising edges of A, `samples` and `ones` |
| `codestep FILE` | `--at T [--col K] [--threshold V]` | `f_before_hz` from the 20 rising edges before the step at T, `f_after_hz` from the edges in the second half of the window after it, and the lag behind an instant step as `lag_cycles` and `lag_s`. The window must hold T, so one run with several steps is read one step at a time |

A missing file, a line that does not parse, too few edges or an empty window ends the command with exit status 2 and a message on stderr, and nothing is printed on stdout.

## Phase

Each rising edge of the reference A in the window is paired with the rising edge of B nearest to it, and the phase of that cycle is t(B) - t(A). A feedback that arrives late therefore reads positive. Because only the nearest edge is used, B can be the divided feedback or the oscillator itself. The feedback edges are searched over the whole file and not only the window, because a leading feedback edge can fall just before `--from`.

| Figure | Meaning |
|---|---|
| `phase_mean_ps` | Mean phase over the cycles |
| `phase_pp_ps` | Largest minus smallest phase |
| `phase_drift_ps` | Slope of the least-squares line of phase against reference cycle number, times the number of cycles less one, positive when B slips later |
| `cycles` | Reference edges used |

At least 8 reference edges are needed. Every reference edge must have a B edge within half the mean reference period, otherwise the command fails. A missing feedback edge or a feedback that stops inside the window is therefore reported and never averaged away.

## Reference spur

The spectrum is taken over the whole reference periods that fit in the window, counted from its start, and at least 16 are needed. The signal is resampled uniformly by linear interpolation, at four times the number of simulator points in that span or more, rounded up to a power of two. Because the span holds a whole number of reference periods, the bins are `fref` divided by that number apart, and a carrier at N·`fref` and both of its reference sidebands fall exactly on bins. A four-term Blackman-Harris taper keeps a carrier that is slightly off a bin from leaking into the sideband bins. Each tone's power is summed over its main lobe (four bins each side), so a tone between two bins reads the same as one on a bin. The carrier is the strongest lobe above twice `fref`.

## Power

ngspice gives the current of a voltage source as the current flowing into its positive terminal, so a supply that delivers power has a negative current and `power_mw` is positive. The mean is a time average by trapezoids, because simulator steps are uneven.

## Tests

```
ctest --test-dir build/cmake -R '^measure\.' --output-on-failure
```

Every measurement is tested on a synthetic signal with a known answer, and the command-line tests run the built tool on the small files in `tests/cases/measure/` and on waveforms they write into the build directory.
