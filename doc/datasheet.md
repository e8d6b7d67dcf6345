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

## Curves

![Transimpedance from the Y current to Z in both ranges at tt, from the pole bench on the extracted core](transimpedance.png)

![Harmonics of Z in range H at tt, from the thd_h bench on the extracted core](thd_spectrum.png)

![Layout of the core, 0.10 mm2, from layout/core.py](core_layout.png)

The two curves are written by `doc/plots.py` and the layout plot by `layout/plot.py`, both through `make plots`.
