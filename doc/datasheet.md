# Bomvey datasheet

Bomvey is a two-range transimpedance amplifier built as a second-generation voltage conveyor on SKY130. It takes the current of a passive mixer at the Y port, converts it to a voltage on the gain network at X and buffers that voltage to Z for the ADC. The core is drawn, and every figure on this page comes from its capacitance-only extraction with the gain network as schematic, through `signoff run signoff/bomvey.toml` (the `make check` run), unless the row names another run.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| vddz | supply | source of the output pull-up M16, joined to vdd in the top cell, so the output-stage current can be measured |
| y | current input | mixer current, held at vrefy |
| x | high-impedance node | gain network, brought out for test |
| z | voltage output | drives the ADC, 2 pF |
| vrefy | input | 0.45 V Y-port reference |
| vmid | input | mid-rail, returns the gain resistor |
| ibias | current input | 1 uA into an NMOS diode |
| range_h | logic input | high selects range H |

## Ranges

| | range H | range L |
|---|---|---|
| range_h | 1 | 0 |
| Gain resistor | 80 kOhm | 20 kOhm |
| Channel capacitance at X, drawn wiring included | 2 pF | 8 pF |
| Full scale, 80 % peak | 5 uA, 4 uA | 20 uA, 16 uA |
| Z swing at 80 % | 0.32 V peak about mid-rail | 0.32 V peak |
| Quiescent power at tt | 0.208 mW | 0.316 mW |

## Performance

| Figure | Condition | tt | Worst corner |
|---|---|---|---|
| Transimpedance error | against 80 kOhm and 20 kOhm, 100 kHz | 1.19 % | |
| Transimpedance error | against the network's own resistance | 1.14 % | 1.75 % (ss_hot) |
| THD at Z, range H | 100 kHz, 80 % of full scale, 2 pF | -53.1 dBc | -48.9 dBc (ss_hot) |
| THD at Z, range L | 100 kHz, 80 % of full scale, 2 pF | -54.6 dBc | -50.5 dBc (ss_hot) |
| THD at Z, range H, 30 mismatch samples | 100 kHz, 80 % of full scale | | -46.8 dBc (ss_cold) |
| THD at Z, range H | 1 MHz, 80 % of full scale (thd_1mhz, signoff sim) | -37.8 dBc | -35.8 dBc (ff_hot) |
| Channel pole | range H, range L, X at mid-rail (pole, signoff sim) | 0.995 MHz, 0.995 MHz | 0.78 MHz (ss_hot, range L) |
| Buffer bandwidth, X to Z | worst of X at mid-rail and at +-0.32 V | 15.9 MHz | 8.9 MHz (ss_cold) |
| Y-port impedance | 100 kHz, range H | 111 Ohm | 126 Ohm (ss_hot) |
| Input-referred current noise | 100 kHz, range H | 5.56 pA/rtHz | 6.08 pA/rtHz (ss_hot) |
| DC current-gain error | 30 mismatch samples, mean and 3 sigma | -0.96 % to 0.74 % | |
| DC offset of Z from vmid, range H | 30 mismatch samples at tt, mean and 3 sigma (offset, signoff sim) | -97 mV to 95 mV | |
| DC offset of Z from vmid, range L | 30 mismatch samples at tt, mean and 3 sigma | -25 mV to 22 mV | |
| Output-stage quiescent current | through vddz, X at mid-rail | 13.0 uA | 12.1 uA (ss_cold) |
| Output-stage quiescent current, 300 mismatch samples | range of the samples at each corner (make mismatch) | 8.9 uA to 19.3 uA | 7.3 uA to 19.8 uA (ss_cold) |
| Phase margin, regulated common gate | worse range | 83.5 deg | 82.8 deg (ff_hot) |
| Phase margin, follower | worst X position | 77.8 deg | 70.8 deg (ff_hot) |
| Phase margin, follower, 300 mismatch samples | lowest sample at each corner (make mismatch) | 68.7 deg | 74.3 deg (ss_cold) |
| Start-up | time from the end of a 5 us or 1 ms supply ramp until Z stays within 5 mV of X | 0.72 us | 1.57 us (ss_cold) |
| Range change with the signal present | peak of X - vmid after the change | 0.32 V | 0.37 V (ss_hot, the signal peak) |
| Range change with the signal present | one-period mean of X within 4 mV of its final value | 0.5 us | 1 us (ss_cold) |

At 1 MHz the second harmonic from the mirror pole dominates, and the third harmonic stays at -55 dBc or below. The offset in range H is the mismatch between the mirror output current and the X sink current times the 80 kOhm gain resistor.

## Model parameters

The Verilog-A model (model/bomvey.va) is fitted at each corner by the model bench, from the extracted core and the schematic network. The table is written by `doc/parameters.py` from the runs of `make datasheet`.

<!-- model parameters, written by doc/parameters.py -->

| Parameter | Range | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| beta0 | H |  | 1.0006 | 0.9999 | 1.0004 | 1.0011 |
| beta0 | L |  | 1.0006 | 0.9999 | 1.0004 | 1.0013 |
| k2, quadratic term of beta | H |  | -4.32e-04 | 1.53e-04 | -3.03e-04 | -1.84e-03 |
| k2, quadratic term of beta | L |  | -4.28e-04 | 1.67e-04 | -3.00e-04 | -1.78e-03 |
| k3, cubic term of beta | H |  | 1.58e-04 | -1.08e-04 | 1.41e-05 | 6.29e-04 |
| k3, cubic term of beta | L |  | 1.50e-04 | -1.17e-04 | -3.28e-06 | 6.84e-04 |
| mirror pole | H | MHz | 4.17 | 5.53 | 3.86 | 3.42 |
| mirror pole | L | MHz | 4.29 | 5.73 | 3.97 | 3.48 |
| k_m, mirror pole shift per i/IB | H |  | -0.447 | -0.449 | -0.488 | -0.483 |
| k_m, mirror pole shift per i/IB | L |  | -0.444 | -0.443 | -0.487 | -0.488 |
| R_Y | H | Ohm | 8.05 | 11.38 | 12.84 | 7.55 |
| R_Y | L | Ohm | 3.28 | 5.17 | 5.95 | 2.95 |
| L_Y | H | uH | 102.3 | 90.4 | 149.3 | 111.1 |
| L_Y | L | uH | 40.0 | 35.9 | 57.2 | 42.8 |
| 1/gm1 | H | Ohm | 2793 | 2498 | 3167 | 3129 |
| 1/gm1 | L | Ohm | 1106 | 998 | 1228 | 1217 |
| C_Y | H | pF | 0.399 | 0.406 | 0.427 | 0.400 |
| C_Y | L | pF | 0.558 | 0.515 | 0.617 | 0.557 |
| exponent of gm1 on the M1 current | H |  | 0.888 | 0.911 | 0.915 | 0.871 |
| exponent of gm1 on the M1 current | L |  | 0.803 | 0.822 | 0.829 | 0.799 |
| r_X | H | MOhm | 16.91 | 16.31 | 17.90 | 15.57 |
| r_X | L | MOhm | 5.49 | 5.27 | 5.79 | 5.22 |
| C_X | H | pF | 0.454 | 0.466 | 0.477 | 0.444 |
| C_X | L | pF | 0.867 | 0.766 | 0.868 | 0.868 |
| gain resistance | H | kOhm | 80.03 | 87.13 | 92.66 | 71.64 |
| gain resistance | L | kOhm | 20.00 | 21.78 | 23.15 | 17.90 |
| network capacitance | H | pF | 1.326 | 1.491 | 1.491 | 1.171 |
| network capacitance | L | pF | 6.847 | 7.669 | 7.669 | 6.067 |
| alpha | H |  | 0.99769 | 0.99790 | 0.99790 | 0.99752 |
| alpha | L |  | 0.99769 | 0.99790 | 0.99790 | 0.99752 |
| R_Z | H | Ohm | 724 | 618 | 830 | 845 |
| R_Z | L | Ohm | 724 | 618 | 830 | 845 |
| L_Z | H | uH | 28.9 | 24.6 | 39.1 | 31.3 |
| L_Z | L | uH | 28.9 | 24.6 | 39.1 | 31.3 |
| R_Z loss above the loop's crossover | H | Ohm | 2291 | 1804 | 2516 | 2675 |
| R_Z loss above the loop's crossover | L | Ohm | 2291 | 1804 | 2516 | 2675 |
| white input noise | H | pA/rtHz | 5.12 | 4.57 | 5.69 | 5.60 |
| white input noise | L | pA/rtHz | 7.36 | 6.72 | 7.92 | 7.92 |
| flicker corner | H | kHz | 21.1 | 26.2 | 18.0 | 17.7 |
| flicker corner | L | kHz | 17.2 | 22.1 | 14.5 | 14.4 |
| quiescent current | H | uA | 115.8 | 110.1 | 114.0 | 120.2 |
| quiescent current | L | uA | 175.8 | 167.7 | 173.4 | 181.6 |

<!-- end of model parameters -->

## Curves

![Transimpedance from the Y current to Z in both ranges at tt, from the pole bench on the extracted core](transimpedance.png)

![Harmonics of Z in range H at tt, from the thd_h bench on the extracted core](thd_spectrum.png)

![Layout of the core, 0.10 mm2, from layout/core.py](core_layout.png)

The two curves are written by `doc/plots.py` and the layout plot by `layout/plot.py`, both through `make plots`.
