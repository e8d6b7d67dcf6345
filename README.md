# Bomvey

Bomvey is a second-generation voltage conveyor (VCII) on SKY130, used as a two-range transimpedance amplifier behind the passive mixer of a 2.4 GHz receiver. The mixer current enters the low-impedance Y port, which a regulated common gate holds at 0.45 V. A cascoded PMOS mirror copies the current to the high-impedance X port, where the gain resistor and the channel capacitor turn it into a voltage about mid-rail. A closed-loop class-AB follower with two auxiliary amplifiers copies X to the low-impedance Z port, which drives the ADC. The range pin selects 80 kOhm with 5 uA full scale (range H) or 20 kOhm with 20 uA full scale (range L), and keeps the channel pole near 1 MHz in both ranges.

```
                 vdd                  vdd                                vdd
                  |                    |                                  |
                  |            M6 + cascode  M7 + cascode       OTA_N --> M16
                  |                 |   mirror  |                 |       |
 mixer --> y -----+-- M1 -----------+           +--- x ---+-- follower ---+--- z --> ADC (2 pF)
          |          gate <- Y amplifier                  |  (x to z)     |
          |                (folded cascode)            network            |
       IB_Y sink                         IB_X sink    R || C to vmid  OTA_P --> M17
```

With currents taken into each port, i_X = beta i_Y and v_Z = alpha v_X, so V_Z - V_MID = -alpha beta R i_Y.

## Results

The core (every block but the gain network) is drawn by `layout/core.py` and signed off on its capacitance-only extraction. `signoff run signoff/core.toml` passes Magic DRC, the kit's KLayout deck, netgen LVS and its buffer row (SIGNOFF PASS). `signoff run signoff/bomvey.toml` simulates every row on the extracted core with the gain network as schematic, fits the Verilog-A model at every corner, and catches both planted circuit faults (SIGNOFF PASS). signoff labels these rows "met on the schematic", because one listed cell (the network) is simulated from its netlist. The core in every one of those runs is the extraction (`build/signoff/bomvey/netlists/core.spice`). `signoff/pending` is empty.

The model (`model/bomvey.va`, compiled by OpenVAF into `build/model`) is fitted at each corner by the `model` bench, which simulates the extracted core and the network through the decks in `model/decks`, fits every parameter with `bomvey_measure/fit.py`, and runs the fitted model through the same decks. The datasheet lists the fitted parameters at every corner.

The extracted figures come from `make check` (`signoff run signoff/bomvey.toml`). The schematic figures come from `signoff sim signoff/bomvey.toml BENCH --schematic` at the same corners, on the hand-written cells with junction areas and no wire loads, since the drawn cells lose their estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|
| Transimpedance error against 80 kOhm and 20 kOhm, from power-up (tt only) | at most 5 % | 1.00 % | | 1.15 % | |
| Transimpedance error against the network's own resistance | at most 10 % | 0.96 % | 1.48 % (ss_hot) | 1.10 % | 1.67 % (ss_hot) |
| THD at Z, 100 kHz, 80 % of full scale, range H | at most -40 dBc | -54.6 dBc | -49.8 dBc (ss_hot) | -53.6 dBc | -49.4 dBc (ss_hot) |
| THD at Z, 100 kHz, 80 % of full scale, range L | at most -40 dBc | -55.5 dBc | -50.8 dBc (ss_hot) | -54.9 dBc | -50.6 dBc (ss_hot) |
| Buffer bandwidth from X to Z into 2 pF, worst X position | at least 5 MHz | 13.2 MHz | 7.9 MHz (ss_cold) | 15.9 MHz | 8.9 MHz (ss_cold) |
| \|Z_Y\| at 100 kHz, range H | at most 500 Ohm | 47.7 Ohm | 66.3 Ohm (ss_hot) | 51.1 Ohm | 72.4 Ohm (ss_hot) |
| Input-referred current noise at 100 kHz, range H | at most 10 pA/rtHz | 4.78 pA/rtHz | 5.11 pA/rtHz (ss_hot) | 4.78 pA/rtHz | 5.11 pA/rtHz (ss_hot) |
| DC current-gain error, mean and 3 sigma of 30 samples (tt) | within 2 % | -1.00 % to 0.95 % | | -1.07 % to 0.98 % | |
| Quiescent power, range H (tt only) | at most 0.25 mW | 0.208 mW | | 0.208 mW | |
| Quiescent power, range L (tt only) | at most 0.5 mW | 0.316 mW | | 0.316 mW | |
| Phase margin, regulated common gate, worse range | at least 45 deg | 71.4 deg | 68.6 deg (ff_hot) | 70.4 deg | 67.8 deg (ff_hot) |
| Phase margin, follower loop, worst X position | at least 45 deg | 88.3 deg | 79.8 deg (ff_hot) | 77.8 deg | 70.8 deg (ff_hot) |
| Model against transistors, range-H transimpedance at 100 kHz | at most 0.3 dB | | | 0.002 dB | 0.004 dB (ss_cold) |
| Range-H dynamic range from the model (stretch) | at least 55 dB | | | 57.6 dB | 56.9 dB (ss_hot) |
| Own: range-L pole moved by X 0.15 V above mid-rail | at most 5 % | 0.19 % | 0.97 % (ss_cold) | 0.18 % | 0.94 % (ss_cold) |
| Own: range-H pole moved by X 0.15 V above mid-rail | at most 5 % | 0.41 % | 0.96 % (ff_hot) | 0.35 % | 0.78 % (ff_hot) |
| Own: start-up, time until Z stays within 5 mV of X after the supply ramp | at most 10 us | 0.67 us | 1.43 us (ss_cold) | 0.80 us | 1.59 us (ss_cold) |
| Own: output-stage current through vddz, 30 samples, tt | 6.5 uA to 26 uA | 9.0 uA to 16.0 uA | | 8.2 uA to 16.8 uA | |
| Own: output-stage current through vddz, 30 samples, ss_cold | 6.2 uA to 24.9 uA | | 7.6 uA to 16.2 uA (ss_cold) | | 6.5 uA to 16.9 uA (ss_cold) |
| Own: follower phase margin, 30 samples at tt and ss_cold | at least 45 deg | | 78.8 deg (tt) | | 66.3 deg (tt) |
| Own: THD in range H, 30 samples at ss_cold | at most -40 dBc | | -46.1 dBc (ss_cold) | | -45.7 dBc (ss_cold) |
| Own: model THD at 1 MHz minus the transistors', range H | within 3 dB | | | -0.27 dB | -0.51 dB (ss_hot) |
| Own: model THD at 1 MHz minus the transistors', range L | within 3 dB | | | -0.50 dB | -2.41 dB (ss_cold) |
| Own: fitted mirror pole, range H | at least 3 MHz | | | 4.16 MHz | 3.40 MHz (ff_hot) |
| Own: fitted mirror pole, range L | at least 3 MHz | | | 4.29 MHz | 3.47 MHz (ff_hot) |
| Core: buffer bandwidth on the drawn core (signoff/core.toml) | at least 5 MHz | | | 15.9 MHz | 8.9 MHz (ss_cold) |

The model rows exist only on the extracted core, since the model bench fits the model to the core that CI simulates. The schematic columns were run again after the gate-line switch of mirror units B and C was widened and the Y-port bench was referred to vrefy, and both views again after the Y amplifier was sized for a low offset.

The planted faults are patches in `tests/faults`, each applied to a copy with its build step. `m7_finger_half_width` (one M7 finger typed at half width) fails the function row and `mirror_unit_b_on_diode_line` (the gates of mirror unit B on the diode line, which leaves the transfer alone and loads the mirror pole in range H) fails mirror_pole_h, both at every corner, in `signoff/bomvey.toml`. `cascode_strap_on_neighbour` (a drain strap on the neighbouring finger's net) fails LVS in `signoff/core.toml`.

Outside CI, `make mismatch` runs the follower loop with 300 samples at tt and ss_cold on the extracted core, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges. Their results are recorded in `doc/review_runs.rst`. Every crossing met its row. In the 300-sample run one sample at ss_cold carries 5.99 uA, below the 6.2 uA floor of the own current window, with 69.3 deg of phase margin; the record gives the reason it was left as it is. `make model-records` fits the model at every corner and sweeps its THD, recorded in `doc/model_records.rst`.

## Use

The design needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Magic and netgen, OpenVAF for the Verilog-A model, a Python with `klayout.db` for the layout script (`$PYTHON_EXE`, `/opt/eda/bin/python3` by default), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`, which `signoff run` gives while a row stands in `signoff/pending`, is not a sign-off.

On a fresh machine:

```
make          # the core's GDS and the compiled model, then the typical-corner characterisation of every bench
make check    # the tests, then signoff run on each configuration in signoff/
```

Both make their own Python environment in `build/venv` (numpy, scipy, matplotlib and pytest), the GDS in `build/gds/core.gds` and the compiled model in `build/model/bomvey.osdi` when these are missing or stale. `.ci/run` installs the system tools that are missing, prints the pending list, runs `make check` and prints its duration (about 6 minutes on 8 cores). One bench at one corner is run with `signoff sim signoff/bomvey.toml thd_h --corner ss_cold`, on the extracted core, or on the schematic with `--schematic`. The noise bench's device shares name groups of schematic devices, so they mean something only in a `--schematic` run; its total is valid on both.

| Target | Runs |
|---|---|
| `make review` | the design-review decks at tt and ss_cold on the schematic (`doc/review_runs.rst`) |
| `make mismatch` | the follower loop with 300 samples at tt and ss_cold on the extracted core, with the worst samples |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`review/crossings.toml`) |
| `make model-records` | the model fitted at every corner, and its THD against frequency and amplitude at tt and ss_hot (`doc/model_records.rst`) |
| `make datasheet` | the model records, a psrr run and a 30-sample offset run at tt, then the datasheet curves, its model-parameter table and `doc/core_layout.png` |
| `make layout-trial` | the trial cell of the layout scheme through `signoff run` |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block: ycg, xmirror, follower, bias, range, core, network, bomvey |
| benches/ | one ngspice deck per bench, with the shared bench surroundings in fixture.spice |
| review/ | decks of the design-review runs, and the configuration of the crossings |
| bomvey_measure/ | measurement code: raw-file reader, THD, loop gain, bandwidth, noise shares, worst case, model fits |
| model/ | the Verilog-A model, the model bench that fits it (bench.py, with its decks in model/decks) and the THD sweeps of the records (sweep.py) |
| layout/ | the layout scheme (devices, rows and channels, SPICE sizes), one script per block, the core script, the plot and the trial cell |
| tests/ | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the conveyor and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review table, review runs, model records, design notes, their generators and plots |
