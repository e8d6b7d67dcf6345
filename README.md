# Bomvey

Bomvey is a second-generation voltage conveyor (VCII) on SKY130, used as a three-range transimpedance amplifier behind the passive mixer of a 2.4 GHz receiver. The mixer current enters the low-impedance Y port, which a regulated common gate holds at 0.45 V. A cascoded PMOS mirror copies the current to the high-impedance X port, where the gain resistor and the channel capacitor turn it into a voltage about mid-rail. A closed-loop class-AB follower with two auxiliary amplifiers copies X to the low-impedance Z port, which drives the ADC. The range pins select 80 kOhm with 5 uA full scale (range H), 40 kOhm with 10 uA (range M) or 20 kOhm with 20 uA (range L) in steps of 6 dB, and keep the channel pole at 1 MHz in every range. The network is a thermometer: an always-on 80 kOhm and capacitor, and sections M and L that each add a resistor and a capacitor, both switched at their vmid ends, and a 15 uA bias unit. The capacitor of an off section is clamped to X, so it holds no charge. A static decoder of en, range_h and range_m drives the sections and the units. With en low the conveyor is powered down: the bias input is shunted to vss, every bias line and output gate is held on the rail that turns it off, X rests at vmid and Z is left high-impedance.

| Range | range_h | range_m | Gain resistance | Channel capacitance | Y and X bias | Full scale |
|---|---|---|---|---|---|---|
| H | 1 | either | 80 kOhm | 2 pF | 15 uA | 5 uA |
| M | 0 | 1 | 40 kOhm | 4 pF | 30 uA | 10 uA |
| L | 0 | 0 | 20 kOhm | 8 pF | 45 uA | 20 uA |

The values are kept once, in `benches/ranges.spice`, which the decks include and `bomvey_measure/ranges.py` reads. An open range_m pin is pulled low, so range_h alone gives the two-range behaviour of H and L.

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

The receiver takes the conveyor twice, as the I/Q pair `bomvey_iq`: two whole conveyors (core and network) that share the supply, the references, the range pins and en, each with its own bias input, drawn mirrored about the vertical axis with the shared pins on straps along it.

```
             vdd  vss  vrefy  vmid  range_h  range_m  en      (shared, on the top edge)
              |    |     |     |       |        |      |
 mixer I --> y_i --+---------------------------------------+-- y_q <-- mixer Q
 ibias_i --> |  bomvey, channel I  |  axis  |  bomvey, channel Q  | <-- ibias_q
   ADC <---- z_i, x_i              |        |           z_q, x_q ----> ADC
```

## Results

The core is drawn by `layout/core.py` and the gain network by `layout/network.py`, and both are signed off on their capacitance-only extraction. The macros `bomvey` (core and network, `layout/top.py`) and `bomvey_iq` (the pair, `layout/iq.py`) are drawn from the two leaves and written with their LEF abstracts into build/lef. Each of the five blocks of the core is also drawn alone by `layout/block.py`, and `make blocks` (part of `make check`) runs Magic DRC, the kit's KLayout deck and netgen LVS of each against its own subcircuit (`layout/blocks/block.toml`, `--only drc,lvs`), which pass. `signoff run signoff/core.toml` passes Magic DRC, the kit's KLayout deck, netgen LVS, its buffer row and its planted layout fault (SIGNOFF PASS). `signoff run signoff/network.toml` passes the same checks, its resistance row and its planted layout fault (SIGNOFF PASS). `signoff run signoff/bomvey.toml` simulates every row on the extracted core and network, fits the Verilog-A model at every corner and catches both planted circuit faults (SIGNOFF PASS), and the table below comes from that run. `signoff run signoff/top.toml` passes DRC, LVS, the LEF check, the extraction, its function row on the drawn macro and its planted layout fault (SIGNOFF PASS), and `signoff run signoff/iq.toml` passes DRC, LVS, the LEF check and the pair's rows on the extracted pair: the function rows at every corner and the I/Q gain and phase mismatch in every one of 30 samples at tt and ss_hot (SIGNOFF PASS). No row, cell or fault of a configuration in `signoff/` stands in `signoff/pending`. The list holds two rows of the crossings (`review/crossings.toml`, run outside CI by `make crossings`) that miss at fs_hot_low_supply, with their reasons: startup_settle and thd_1mhz_h (doc/review_runs.rst).

The model (`model/bomvey.va`, compiled by OpenVAF into `build/model`) is fitted at each corner by the `model` bench, which simulates the extracted core and the network through the decks in `model/decks`, fits every parameter with `bomvey_measure/fit.py`, and runs the fitted model through the same decks. The datasheet lists the fitted parameters at every corner.

The table below is written by `make results` (`doc/results.py`). Its extracted columns come from the last `make check` (`signoff run signoff/bomvey.toml`), and its schematic columns from `signoff sim` of the same benches with `--schematic` at the same corners, on the hand-written cells with junction areas and no wire loads, since the drawn cells lose their estimated wire loads. Each figure is the row's worst over its corners, and a mismatch row gives the spread of its samples at the corner where it comes nearest its limit. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Every bench feeds ibias from 1 uA in parallel with 10 MOhm returned to vdd, so ibias receives about 0.1 uA more than 1 uA. With exactly 1 uA into ibias, |Z_Y| is higher, the output-stage current lower and the distortion at 1 MHz higher than the table gives, and the 1 MHz rows fail in ranges H and L at fs_hot_low_supply and fs_hot_high_supply and reach the limit in range H at ss_hot and ff_hot (doc/review_runs.rst).

<!-- results, written by doc/results.py -->
| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|
| Transimpedance error against the nominal gain resistance of each range, worst range, from power-up, typical | at most 5 % | 1.39 % |  | 1.58 % |  |
| Transimpedance error against the gain network's own resistance at the corner, worst range, from power-up | at most 10 % | 1.28 % | 1.96 % (ss_cold) | 1.42 % | 2.22 % (ss_cold) |
| THD at Z, 100 kHz, 2 pF, 80% of full scale, range H | at most -40 dBc | -53.1 dBc | -48.2 dBc (ss_hot) | -52.8 dBc | -48.2 dBc (ss_hot) |
| THD at Z, 100 kHz, 2 pF, 80% of full scale, range L | at most -40 dBc | -53 dBc | -48.2 dBc (ss_hot) | -52.9 dBc | -48.3 dBc (ss_hot) |
| Voltage-buffer bandwidth from X to Z into 2 pF | at least 5 MHz | 14.5 MHz | 9.86 MHz (ss_cold) | 15.2 MHz | 10.6 MHz (ss_cold) |
| \|Z_Y\| at 100 kHz, range H | at most 500 Ohm | 25.9 Ohm | 36.3 Ohm (ss_hot) | 28.2 Ohm | 39.8 Ohm (ss_hot) |
| Input-referred current noise at 100 kHz, range H, source resistance excluded | at most 10 pA/rtHz | 5.25 pA/rtHz | 5.63 pA/rtHz (ss_hot) | 5.25 pA/rtHz | 5.64 pA/rtHz (ss_hot) |
| Untrimmed DC current-gain error beta-1, mean plus and minus three sigma of the mismatch run | -2 to 2 % | -0.812 to 1.47 % |  | -0.86 to 1.24 % |  |
| Quiescent power, range H | at most 0.25 mW | 0.22 mW |  | 0.22 mW |  |
| Quiescent power, range L | at most 0.5 mW | 0.329 mW |  | 0.329 mW |  |
| Phase margin of the regulated common gate loop, worst range | at least 45 deg | 58.9 deg | 56.6 deg (ff_hot) | 57.8 deg | 55.4 deg (ff_hot) |
| Phase margin of the class-AB follower loop into 2 pF | at least 45 deg | 77.2 deg | 69.1 deg (ff_hot) | 70.7 deg | 63.3 deg (ff_hot) |
| Model against transistors, range-H transimpedance at 100 kHz | at most 0.3 dB |  |  | 0.00194 dB | 0.00574 dB (ff_hot) |
| Range-H dynamic range from 10 kHz to 1 MHz, from the model | at least 55 dB (stretch) |  |  | 56.7 dB | 56.1 dB (ss_hot) |
| Quiescent power, range M | at most 0.5 mW | 0.274 mW |  | 0.274 mW |  |
| Current into vdd with en low and the bias input driven, worst of the four range-pin states | at most 1 uA | 0.0023 uA | 0.0521 uA (ff_hot) | 0.00254 uA | 0.0529 uA (ff_hot) |
| THD at z, 1 MHz, 80% of full scale, range H | at most -40 dBc | -43.3 dBc | -41.7 dBc (ss_hot) | -42.7 dBc | -41.3 dBc (ss_hot) |
| THD at z, 1 MHz, 80% of full scale, range M, with section M switched in | at most -40 dBc | -45.5 dBc | -44.3 dBc (ff_hot) | -44.9 dBc | -43.7 dBc (ff_hot) |
| THD at z, 1 MHz, 80% of full scale, range L, with sections M and L switched in | at most -40 dBc | -44.4 dBc | -42.8 dBc (ff_hot) | -43.8 dBc | -42.2 dBc (ff_hot) |
| Range-L channel pole with x 0.15 V above mid-rail against mid-rail, so the section switches at vmid hold their conductance across the swing | at most 5 % | 0.219 % | 0.285 % (ss_hot) | 0.183 % | 0.245 % (ff_hot) |
| Range-M channel pole with x 0.15 V above mid-rail against mid-rail, so the section-M switch stays closed and the off section L loads x with no voltage-dependent capacitance | at most 5 % | 0.0924 % | 0.158 % (ss_hot) | 0.0929 % | 0.156 % (ss_hot) |
| Range-H channel pole with x 0.15 V above mid-rail against mid-rail, so no off unit loads x with a voltage-dependent capacitance | at most 5 % | 0.178 % | 0.358 % (ss_cold) | 0.0509 % | 0.171 % (ss_cold) |
| Channel pole of each range against 1 MHz, worst range, typical | at most 5 % | 35.6 % |  | 2.17 % |  |
| Time after a 5 us or 1 ms supply ramp or after en rises until z stays within 5 mV of x and x within 1% of its steady swing, every range, signal present | at most 10 us | 4.56 us | 4.88 us (ss_hot) | 4.96 us | 5.28 us (ss_hot) |
| Output-stage quiescent current through vddz, every one of 30 mismatch samples, typical | 6.5 to 26 uA | 11.9 to 15.5 uA |  | 12.2 to 16.5 uA |  |
| Output-stage quiescent current through vddz, every one of 30 mismatch samples, slow and cold | 6.2 to 24.9 uA |  | 10.8 to 15 uA (ss_cold) |  | 10.8 to 15.8 uA (ss_cold) |
| Follower phase margin, worst x position, every one of 30 mismatch samples | at least 45 deg | 74.2 to 79.5 deg | 74.2 to 79.5 deg (tt) | 68 to 73.5 deg | 68 to 73.5 deg (tt) |
| THD at z, 100 kHz, 80% of full scale, range H, every one of 30 mismatch samples | at most -40 dBc |  | -52.6 to -44.1 dBc (ss_hot) |  | -53.4 to -45.1 dBc (ss_cold) |
| THD at z, 100 kHz, 2 pF, 80% of full scale, range M | at most -40 dBc | -53.2 dBc | -48.2 dBc (ss_hot) | -53 dBc | -48.3 dBc (ss_hot) |
| THD at z, 100 kHz, 80% of full scale, range M, every one of 30 mismatch samples | at most -40 dBc |  | -53.4 to -46 dBc (ss_cold) |  | -54.5 to -45.5 dBc (ss_cold) |
| THD at z, 100 kHz, 80% of full scale, range L, every one of 30 mismatch samples | at most -40 dBc |  | -53.8 to -45.6 dBc (ss_cold) |  | -54.7 to -45.5 dBc (ss_cold) |
| THD at z, 100 kHz, 80% of full scale, range H, with 0.75 uA of dc current into and out of y | at most -40 dBc | -51 dBc | -42.6 dBc (ss_hot) | -50.9 dBc | -42.8 dBc (ss_hot) |
| THD at z, 100 kHz, 80% of full scale, range M, with 0.75 uA of dc current into and out of y | at most -40 dBc | -52.1 dBc | -45.7 dBc (ss_hot) | -52.1 dBc | -45.8 dBc (ss_hot) |
| THD at z, 100 kHz, 80% of full scale, range L, with 0.75 uA of dc current into and out of y | at most -40 dBc | -52.5 dBc | -47.1 dBc (ss_hot) | -52.4 dBc | -47.1 dBc (ss_hot) |
| DC offset of z from vmid, range H, mean plus and minus three sigma of 30 mismatch samples | -60 to 60 mV | -55.5 to 63.5 mV |  | -43.2 to 27.6 mV |  |
| Model THD at 1 MHz, 80% of full scale, range H, against the transistors' in the same bench | -3 to 3 dB |  |  | -0.64 dB | -0.64 dB (tt) |
| Model THD at 1 MHz, 80% of full scale, range M, against the transistors' in the same bench | -3 to 3 dB |  |  | -1.03 dB | -2.02 dB (ss_cold) |
| Model THD at 1 MHz, 80% of full scale, range L, against the transistors' in the same bench | -3 to 3 dB |  |  | -0.722 dB | -1.63 dB (ss_cold) |
| Fitted mirror pole in range H; at three times the 1 MHz channel pole the channel's -3 dB frequency stays within 9% of the network's | at least 3 MHz |  |  | 8.08 MHz | 6.9 MHz (ff_hot) |
| Fitted mirror pole in range M, as in range H | at least 3 MHz |  |  | 8.74 MHz | 7.4 MHz (ff_hot) |
| Fitted mirror pole in range L, as in range H | at least 3 MHz |  |  | 8.89 MHz | 7.5 MHz (ff_hot) |
| Lowest fitted mirror pole of the three ranges at tt | at least 7 MHz |  |  | 8.08 MHz |  |
| DC transimpedance with range_m open and range_h low against the gain network's own range-L resistance (range M would read 100%) | at most 5 % | 0.575 % | 0.575 % (tt) | 0.575 % | 0.575 % (tt) |
| Current into vdd while the range pins change with en low, worst state, within the power-down limit | at most 1 uA | 0.00724 uA | 0.0637 uA (ff_hot) | 0.0228 uA | 0.081 uA (ff_hot) |
| Largest movement of x while the range pins change with en low | at most 3 mV | 0.0713 mV | 0.11 mV (ff_hot) | 0.47 mV | 0.544 mV (ff_hot) |
| Transimpedance after en rises, with the pins set to M while powered down, against the gain network's own range-M resistance (ranges H and L would read 100% and 50%) | at most 5 % | 1.28 % | 1.69 % (ss_hot) | 1.38 % | 1.84 % (ss_hot) |
| Current into vdd after a supply ramp with en low, range_h low and range_m open, within the power-down limit | at most 1 uA | 0.00062 uA | 0.0587 uA (ff_hot) | 0.000836 uA | 0.0589 uA (ff_hot) |
| DC transimpedance after en rises from that state with the signal present, against the gain network's own range-L resistance (range M would read 100%) | at most 5 % | 0.575 % | 0.575 % (tt) | 0.575 % | 0.575 % (tt) |
<!-- end of results -->

The rows of the drawn macros come from their own sign-off runs (`signoff run signoff/top.toml` and `signoff run signoff/iq.toml` in the same `make check`), on the extracted macro.

<!-- macro results, written by doc/results.py -->
| Configuration | Row | Limit | Extracted, tt | Extracted, worst |
|---|---|---|---|---|
| top | Transimpedance error of the drawn top cell against 80, 40 and 20 kOhm, worst range, from power-up, typical | at most 5 % | 1.6 % |  |
| iq | Transimpedance error of both channels of the drawn I/Q pair against 80, 40 and 20 kOhm, worst channel and range, from power-up, typical | at most 5 % | 1.63 % |  |
| iq | Transimpedance error of both channels of the drawn I/Q pair against each channel's own gain network at the corner, worst channel and range, from power-up | at most 10 % | 1.46 % | 2.27 % (ss_cold) |
| iq | I/Q gain mismatch at 100 kHz and 1 MHz, worst range, every one of 30 mismatch samples | at most 0.2 dB | 0.0184 to 0.113 dB | 0.0184 to 0.113 dB (tt) |
| iq | I/Q phase mismatch at 1 MHz, worst range, every one of 30 mismatch samples | at most 1 deg | 0.0405 to 0.642 deg | 0.0364 to 0.698 deg (ss_hot) |
<!-- end of macro results -->

The schematic misses two rows. The channel-pole row reads 35.6 % at tt, because the always-on capacitor is trimmed for the capacitance that the drawn core and the top cell's wiring add at X and the schematic carries no wire loads; on the extracted core and network the poles of ranges H, M and L are 1.022 MHz, 1.012 MHz and 1.002 MHz, and on the drawn macro 1.000 MHz, 1.002 MHz and 0.999 MHz (pole bench of signoff/top.toml). The offset row reads -55.5 mV to 63.5 mV at mean and 3 sigma of its 30 samples on the schematic, against -43.2 mV to 27.6 mV on the extraction, which the sign-off judges; the seeds draw onto other devices in the two views, and 30 samples leave the 3-sigma figure uncertain by about 13 %. The model rows exist only on the extracted core, since the model bench fits the model to the core that CI simulates. The rows with 0.75 uA of dc current at Y hold THD with the aimed 3-sigma offset (60 mV at X in range H) in each direction; the larger figure of the two directions is given. The model bench runs the core in ranges H, M and L with en high, so its rows judge all three ranges, and it prints HD2 and HD3 of both views at 1 MHz in each. At 1 MHz HD2 sets the distortion in every range, mostly from the Y port's impedance against the mixer's 10 kOhm and from the mirror pole moving with the signal current. The section switches sit at vmid, and the model carries each as a fixed conductance.

The planted faults are patches in `tests/faults`, each applied to a copy with its build step. `m7_finger_half_width` (one M7 finger typed at half width) fails the function row at every corner, and `mirror_unit_b_on_diode_line` (the gates of mirror unit B on the diode line, which leaves the transfer alone and loads the mirror pole in range H) fails mirror_pole_typical (4.11 MHz against at least 7 MHz at tt, where the healthy mirror reads 8.08 MHz), in `signoff/bomvey.toml`. `cascode_strap_on_neighbour` (a drain strap on the neighbouring finger's net) fails LVS in `signoff/core.toml`.

Outside CI, `make mismatch` runs the follower loop with 300 samples at tt and ss_cold, beta with 300 samples at ss_cold, thd_h with 300 samples at ss_hot, and thd_h and thd_l with 300 samples at ss_cold on the extracted core and network, and lists the worst THD samples with the output-stage current of the same seed. `make review` runs the review decks on the schematic (output-stage current sensitivity, headroom with the X window under the offset, offset sensitivity, follower sweep, mirror pole, operating point with en low), and `make crossings` runs a short bench of each block, the THD benches at 1 MHz, the model bench and the power-down benches at the crossings of the specification's ranges and at the skewed process corners. Their results are recorded in `doc/review_runs.rst`. `make model-records` fits the model at every corner and sweeps its THD in every range, recorded in `doc/model_records.rst`, and `make datasheet` writes the datasheet's curves, parameter table and layout plots. The model records, the datasheet, the 300-sample records, the headroom and mirror-pole review runs, the powered-down operating point and the crossings were run on the current cells. The bias-match record was run on the cells before the fast mirror. `make review` ran the follower sweep, offset sensitivity and current sensitivity decks on the current cells too, but their tables in doc/review_runs.rst were not brought up to date, and the start-up and capacitor-switch records are from earlier cells; none of these has been tabulated again.

## Use

The design needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Magic and netgen, OpenVAF for the Verilog-A model, xschem for the symbols' test, a Python with `klayout.db` for the layout script (`$PYTHON_EXE`, `/opt/eda/bin/python3` by default), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`, which `signoff run` gives while a row stands in `signoff/pending`, is not a sign-off.

On a fresh machine:

```
make          # the GDS and LEF of the leaves and the macros and the compiled model, then the typical-corner characterisation of every bench, side by side
make check    # the tests, DRC and LVS of each block drawn alone, then signoff run on each configuration in signoff/
```

Both make their own Python environment in `build/venv` (numpy, scipy, matplotlib and pytest), the GDS of the core, the network and the two macros in `build/gds` with the macros' LEF in `build/lef`, and the compiled model in `build/model/bomvey.osdi` when these are missing or stale. `make` runs the typical-corner benches side by side, one core and one run folder each under `build/table`, and took 7.6 minutes on 8 cores with the build in place, most of it the model bench. `.ci/run` installs the system tools that are missing, prints the pending list, runs `make check` and prints its duration (1478 s, 25 minutes, on 8 cores in the clean-clone run of 3d36877). One bench at one corner is run with `signoff sim signoff/bomvey.toml thd_h --corner ss_cold`, on the extracted core, or on the schematic with `--schematic`. The noise bench prints a share only for a device group that it finds in that run. Its groups follow schematic device names, so on the extracted core every core device falls in `extracted_core` and the breakdown comes from a `--schematic` run; the total is valid on both.

| Target | Runs |
|---|---|
| `make results` | the schematic run of every bench with a row, then the results table of this page beside the last `make check` |
| `make review` | the design-review decks at tt, ss_cold and ss_hot on the schematic (`doc/review_runs.rst`) |
| `make bias-match` | the two channels' bias currents in the pair, 30 samples at tt, ss_cold and ss_hot on the schematic (`doc/review_runs.rst`) |
| `make mismatch` | the follower loop with 300 samples at tt and ss_cold, beta with 300 samples at ss_cold, thd_h with 300 samples at ss_hot and thd_h and thd_l with 300 samples at ss_cold on the extracted core, with the worst samples |
| `make crossings` | a short bench of each block, THD at 1 MHz, the model bench and power-down at the crossings of the specification's ranges and the skewed corners (`review/crossings.toml`) |
| `make model-records` | the model fitted at every corner, and its THD against frequency and amplitude at tt and ss_hot (`doc/model_records.rst`) |
| `make datasheet` | the model records, a psrr run and a 30-sample offset run at tt, then the datasheet curves, its model-parameter table, the layout plots of the leaves and the macros, the symbol plots and the macros' pin tables |

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block: ycg, xmirror, follower, bias, range, core, network, bomvey, and the pair bomvey_iq |
| symbols/ | xschem symbols of the two macros, bomvey and bomvey_iq |
| benches/ | one ngspice deck per bench, with the range table in ranges.spice, the reference networks of the function benches in networks.spice, the shared bench surroundings in fixture.spice and the THD body in thd.spice, whose conditions each THD deck sets as parameters |
| review/ | decks of the design-review runs, and the configuration of the crossings |
| bomvey_measure/ | measurement code: raw-file reader, range table, THD, loop gain, bandwidth, noise shares, worst case, model fits |
| model/ | the Verilog-A model, the model bench that fits it (bench.py, with its decks in model/decks) and the THD sweeps of the records (sweep.py) |
| layout/ | the layout scheme (devices, rows and channels, SPICE sizes), one script per block, the core and network scripts, the macro scheme (macro.py) with the scripts of the two macros (top.py, iq.py), and the plot |
| tests/ | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the conveyor, the drawn core, the drawn network and the two macros, the locked limits and the pending list |
| doc/ | datasheet, design review table, review runs, model records, design notes, their generators and plots |
