# Bomvey datasheet

Bomvey is a two-range transimpedance amplifier built as a second-generation voltage conveyor on SKY130. It takes the current of a passive mixer at the Y port, converts it to a voltage on the gain network at X and buffers that voltage to Z for the ADC. All figures on this page come from the schematic (hand-written netlists with junction areas and estimated wire loads) through `signoff run signoff/bomvey.toml`, unless a plot names another run.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |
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
| Channel capacitance at X | 2 pF | 8 pF |
| Full scale, 80 % peak | 5 uA, 4 uA | 20 uA, 16 uA |
| Z swing at 80 % | 0.32 V peak about mid-rail | 0.32 V peak |
| Quiescent power at tt | 0.208 mW | 0.316 mW |

## Performance

| Figure | Condition | tt | Worst corner |
|---|---|---|---|
| Transimpedance error | against 80 kOhm and 20 kOhm, 100 kHz | 1.18 % | |
| Transimpedance error | against the network's own resistance | 1.14 % | 1.77 % (ss_hot) |
| THD at Z, range H | 100 kHz, 80 % of full scale, 2 pF | -53.9 dBc | -49.4 dBc (ss_hot) |
| THD at Z, range L | 100 kHz, 80 % of full scale, 2 pF | -55.1 dBc | -50.7 dBc (ss_hot) |
| THD at Z, range H | 1 MHz, 80 % of full scale (thd_1mhz, signoff sim) | -38.3 dBc | -36.2 dBc (ff_hot) |
| Channel pole | range H, range L, X at mid-rail | 1.01 MHz, 0.94 MHz | 0.73 MHz (ss_hot, range L) |
| Buffer bandwidth, X to Z | worst of X at mid-rail and at +-0.32 V | 19.7 MHz | 12.1 MHz (ss_cold) |
| Y-port impedance | 100 kHz, range H | 109 Ohm | 120 Ohm (ss_hot) |
| Input-referred current noise | 100 kHz, range H | 5.6 pA/rtHz | 6.1 pA/rtHz (ss_hot) |
| DC current-gain error | 30 mismatch samples, mean and 3 sigma | -1.04 % to 0.91 % | |
| Phase margin, regulated common gate | worse range | 84.7 deg | 84.1 deg (ff_hot) |
| Phase margin, follower | worst X position | 58.7 deg | 55.7 deg (ff_hot) |
| Range change with the signal present | peak of X - vmid after the change | 0.32 V | 0.37 V (ss_hot, the signal peak) |
| Range change with the signal present | one-period mean of X within 4 mV of its final value | 0.5 us | 1 us (ss_cold, ss_hot) |

The channel pole and 1 MHz rows come from the pole and thd_1mhz benches run with `signoff sim` at each corner. At 1 MHz the second harmonic from the mirror pole dominates, and the third harmonic stays at -54 dBc or below.

## Curves

![Transimpedance from the Y current to Z in both ranges at tt, from the pole bench on the schematic](transimpedance.png)

![Harmonics of Z in range H at tt, from the thd_h bench on the schematic](thd_spectrum.png)

Both plots are written by `doc/plots.py` through `make plots`.
