# Bomvey datasheet

Bomvey is a three-range transimpedance amplifier with a power-down mode, built as a second-generation voltage conveyor on SKY130. It takes the current of a passive mixer at the Y port, converts it to a voltage on the gain network at X and buffers that voltage to Z for the ADC. The core and the gain network are drawn, and so are the two macros built of them: `bomvey`, the single conveyor, and `bomvey_iq`, the I/Q pair, each with a LEF abstract and an xschem symbol (see Macros and I/Q pair). The figures on this page come from the capacitance-only extraction of the core and the network, unless a row names the model, the schematic or a drawn macro. The performance table is from `signoff run signoff/bomvey.toml` (the `make check` run); the other figures, the model parameters and the curves are from `make datasheet`, which runs the same benches through `signoff sim` on the same extraction.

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
| range_m | logic input | with range_h low, high selects range M and low selects range L; pulled low when left open |
| en | logic input | high enables the conveyor, low powers it down |

## Ranges

The range pins switch sections of a thermometer network and bias units of 15 uA together, so every range keeps the channel pole at 1 MHz and the same 0.32 V swing at Z. Each step of 6 dB in gain adds a resistor and a capacitor, each switched at its vmid end, and one unit of the Y sink, the X sink and the mirror. The capacitor of an off section is clamped to X, so it holds no charge. A range change made on a peak of the 80 % signal settles within 1.2 us at every corner (function, extracted core and network); a change elsewhere on the waveform can take longer.

| | range H | range M | range L |
|---|---|---|---|
| range_h, range_m | 1, either | 0, 1 | 0, 0 |
| Gain resistance | 80 kOhm | 40 kOhm (80 ∥ 80 kOhm) | 20 kOhm (80 ∥ 80 ∥ 40 kOhm) |
| Channel capacitance at X, drawn wiring included | 2 pF | 4 pF | 8 pF |
| Bias of the Y sink, the X sink and the mirror | 15 uA | 30 uA | 45 uA |
| Full scale, 80 % peak | 5 uA, 4 uA | 10 uA, 8 uA | 20 uA, 16 uA |
| Z swing at 80 % | 0.32 V peak about mid-rail | 0.32 V peak | 0.32 V peak |

## Power-down

With en low the bias input is shunted to vss, every bias line is held on the rail that turns its devices off, the gate of M1 and the output gates are held off, X rests at vmid through the always-on 80 kOhm and Z is left high-impedance. A range pin that changes while en is low changes nothing until en rises, and range_m enters the decoder through a gate with en, so an open or mid-level pin draws no current while en is low. The supply current with en low is at most 0.059 uA at the four corners (ff_hot) and 0.168 uA at the hot fs corners of the crossings, where the off M7 units leak most. When en rises with the supply present, X first falls toward vss, because the X sink wakes before the mirror, and then settles onto its waveform.

## Performance

Limits are the specification's, or the project's own where the row says so. tt is 1.8 V and 27 C. The worst of ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C) is given with its corner. Every row of this table is from a whole `signoff run signoff/bomvey.toml` (the CI run of `make check`) on the extracted core and network unless it names another run. Every bench feeds ibias from 1 uA in parallel with 10 MOhm returned to vdd, so ibias receives about 0.1 uA more than 1 uA. With exactly 1 uA into ibias, |Z_Y| is higher, the output-stage current lower and the distortion at 1 MHz higher than the tables give.

| Figure | Condition | Limit | tt | Worst corner |
|---|---|---|---|---|
| Transimpedance error | against 80, 40 and 20 kOhm, from power-up, worst range | at most 5 % (tt) | 1.58 % | |
| Transimpedance error | against the network's own resistance, worst range | at most 10 % | 1.42 % | 2.22 % (ss_cold) |
| THD at Z, range H | 100 kHz, 80 % of full scale, 2 pF | at most -40 dBc | -52.8 dBc | -48.2 dBc (ss_hot) |
| THD at Z, range M | 100 kHz, 80 % of full scale, 2 pF | at most -40 dBc (own) | -53.0 dBc | -48.3 dBc (ss_hot) |
| THD at Z, range L | 100 kHz, 80 % of full scale, 2 pF | at most -40 dBc | -52.9 dBc | -48.3 dBc (ss_hot) |
| THD at Z, range H, 0.75 uA dc at Y | 100 kHz, 80 % of full scale, worse direction | at most -40 dBc (own) | -50.9 dBc | -42.8 dBc (ss_hot) |
| THD at Z, range M, 0.75 uA dc at Y | 100 kHz, 80 % of full scale, worse direction | at most -40 dBc (own) | -52.1 dBc | -45.8 dBc (ss_hot) |
| THD at Z, range L, 0.75 uA dc at Y | 100 kHz, 80 % of full scale, worse direction | at most -40 dBc (own) | -52.4 dBc | -47.1 dBc (ss_hot) |
| THD at Z, 30 mismatch samples | 100 kHz, 80 % of full scale, ss_cold and ss_hot, worst sample | at most -40 dBc (own) | | -45.1 dBc (H), -45.5 dBc (M), -45.5 dBc (L), all at ss_cold |
| THD at Z, range H | 1 MHz, 80 % of full scale | at most -40 dBc (own) | -42.7 dBc | -41.3 dBc (ss_hot) |
| THD at Z, range M | 1 MHz, 80 % of full scale | at most -40 dBc (own) | -44.9 dBc | -43.7 dBc (ff_hot) |
| THD at Z, range L | 1 MHz, 80 % of full scale | at most -40 dBc (own) | -43.8 dBc | -42.2 dBc (ff_hot) |
| Channel pole | ranges H, M and L, X at mid-rail (pole bench), core and network without the top cell's wiring | within 5 % of 1 MHz (own, tt) | 1.022, 1.012, 1.002 MHz | 0.814, 0.787, 0.773 MHz (ss_hot) |
| Channel pole shift | X 0.15 V above mid-rail, worst range | at most 5 % (own) | 0.18 % | 0.25 % (ff_hot) |
| Buffer bandwidth, X to Z | into 2 pF, worst of X at mid-rail and at +-0.32 V | at least 5 MHz | 15.2 MHz | 10.6 MHz (ss_cold) |
| Y-port impedance | 100 kHz, range H | at most 500 Ohm | 28.2 Ohm | 39.8 Ohm (ss_hot) |
| Input-referred current noise | 100 kHz, range H, source excluded | at most 10 pA/rtHz | 5.25 pA/rtHz | 5.64 pA/rtHz (ss_hot) |
| DC current-gain error | 30 mismatch samples at tt, mean and 3 sigma, x held at vmid, slope over +-80 % of full scale | within 2 % | -0.86 % to 1.24 % | |
| DC offset of Z from vmid, range H | 30 mismatch samples at tt, mean and 3 sigma | within 60 mV (own) | -43.2 mV to 27.6 mV | |
| Quiescent power, ranges H, M and L | from a transient | at most 0.25, 0.5 (own) and 0.5 mW (tt) | 0.220, 0.274, 0.329 mW | |
| Current into vdd with en low | bias input driven, worst of the four range-pin states (power bench) | at most 1 uA (own) | 0.0025 uA | 0.053 uA (ff_hot) |
| Current into vdd with en low and range_m open | after a supply ramp (powerdown_open bench) | at most 1 uA (own) | 0.0008 uA | 0.059 uA (ff_hot) |
| Range after en rises from that state | error against the range-L network (powerdown_open bench) | at most 5 % (own) | 0.58 % | |
| Current into vdd while the range pins move with en low | powerdown_pins bench, pin edges included | at most 1 uA (own) | 0.023 uA | 0.081 uA (ff_hot) |
| Movement of X while the range pins move with en low | | at most 3 mV (own) | 0.47 mV | 0.54 mV (ff_hot) |
| Range seen after en rises | error against range M, set while en was low | at most 5 % (own) | 1.4 % | 1.8 % (ss_hot) |
| Range L with range_m open | dc transimpedance against the range-L network | at most 5 % (own) | 0.58 % | |
| Phase margin, regulated common gate | worst range | at least 45 deg | 57.8 deg | 55.4 deg (ff_hot) |
| Phase margin, follower | worst X position | at least 45 deg | 70.7 deg | 63.3 deg (ff_hot) |
| Phase margin, follower, 30 mismatch samples | tt and ss_cold | at least 45 deg (own) | 68.0 deg | |
| Output-stage quiescent current, 30 mismatch samples | range of the samples | x0.5 to x2 of nominal (own) | 12.2 uA to 16.5 uA | 10.8 uA to 15.8 uA (ss_cold) |
| Start-up and wake-up | from a 5 us or 1 ms supply ramp or en rising until Z stays within 5 mV of X and X within 1 % of its swing, every range | at most 10 us (own) | 4.96 us | 5.28 us (ss_hot) |
| Range change with the signal present | highest and lowest X - vmid after any change (function bench) | | 0.316 V, -0.336 V | 0.362 V (ss_hot), -0.378 V (ss_hot, L to H) |
| Range change with the signal present | X within 1 % of its swing, slowest change (H to L), each change on a peak of the 80 % signal (function bench); a change elsewhere on the waveform can take longer | | 1.04 us | 1.16 us (ss_hot) |
| Wake-up | lowest X - vmid after en rises | | -0.80 V (range H) | -0.82 V (ff_hot, range H) |
| Model against transistors | range-H transimpedance at 100 kHz (model bench) | at most 0.3 dB | 0.002 dB | 0.006 dB (ff_hot) |
| Model THD at 1 MHz against the transistors' | range H, model minus transistors | within 3 dB (own) | -0.64 dB | |
| Model THD at 1 MHz against the transistors' | range L, model minus transistors | within 3 dB (own) | -0.72 dB | -1.63 dB (ss_cold) |
| Model THD at 1 MHz against the transistors' | range M, model minus transistors | within 3 dB (own) | -1.03 dB | -2.02 dB (ss_cold) |
| Fitted mirror pole | range H, range L | at least 3 MHz (own) | 8.08 MHz, 8.89 MHz | 6.90 MHz, 7.50 MHz (ff_hot) |
| Fitted mirror pole | range M | at least 3 MHz (own) | 8.74 MHz | 7.40 MHz (ff_hot) |
| Fitted mirror pole, lowest range | tt | at least 7 MHz (own, tt) | 8.08 MHz | |
| Dynamic range, range H | 10 kHz to 1 MHz, model | at least 55 dB (stretch) | 56.7 dB | 56.1 dB (ss_hot) |

At 1 MHz HD2 sets the distortion in every range. A large part of it is the signal current lost into the mixer's 10 kOhm through the Y port, whose impedance at 1 MHz follows the current of M1, and the rest is the mirror pole moving with the signal current and r_X. HD3 is at most -60.1 dBc on the transistors at the four corners (range L, ff_hot). With the bench's bias current the 1 MHz rows hold at the four corners, and at the crossings range H misses at fs_hot_low_supply (signoff/pending). With exactly 1 uA into ibias the rows fail in ranges H and L at fs_hot_low_supply and fs_hot_high_supply (crossings), and range H reaches the limit at ss_hot and ff_hot (doc/review_runs.rst, Crossings). The section switches sit at vmid and add no distortion of their own. The model carries each switch as a fixed conductance and matches the transistors' THD at 1 MHz within 2.02 dB in every range at every corner (range M at ss_cold, where the model reads low). The fitted mirror pole is printed with the capacitance at X of the core alone (C_X below), and the pole bench prints the whole capacitance at X in range H, capacitors included (1.95 pF at tt on the core and network, 1.99 pF on the drawn top cell).

The dynamic range is 20 log10 of the largest range-H input, up to full scale, whose THD at 100 kHz stays within -40 dBc, in rms, over the model's input-referred noise integrated from 10 kHz to 1 MHz. At every corner the full-scale input (5 uA peak) meets -40 dBc in the model, so the figure is set by the noise.

## Port impedances, offset, supply

These figures come from the runs of `make datasheet` on the extracted core and network at tt, and from the model's parameters fitted to them where the row says so. The curves below come from the same run.

| Figure | Condition | Range H | Range M | Range L |
|---|---|---|---|---|
| Y port | R_Y + sL_Y in parallel with 1/gm1 and C_Y (model fit, tt) | 4.3 Ohm, 46 uH, 3.65 kOhm, 1.41 pF | 2.4 Ohm, 25 uH, 1.86 kOhm, none resolved | 1.8 Ohm, 18 uH, 1.36 kOhm, none resolved |
| Z port | R_Z + (sL_Z in parallel with R_Z loss), model fit, tt | 872 Ohm, 29.5 uH, 2.54 kOhm | same | same |
| X port with the network removed | r_X in parallel with C_X, model fit, tt | 9.0 MOhm, 0.64 pF | 4.6 MOhm, 0.57 pF | 2.9 MOhm, 0.51 pF |
| DC offset of Z from vmid | 30 mismatch samples at tt, mean and 3 sigma (offset bench) | -43.2 mV to 27.6 mV | -22.6 mV to 12.0 mV | -14.0 mV to 8.7 mV |
| Quiescent current | model bench, from a transient, tt | 122.1 uA | 152.4 uA | 182.7 uA |
| Supply rejection, vdd to Z | 100 kHz, 1 MHz, bias source on vdd (psrr bench, tt) | 30.5 dB, 16.4 dB | 34.5 dB, 21.5 dB | 38.0 dB, 25.3 dB |

The range-H offset comes mostly from the input offset of the Y amplifier (1.7 mV sigma), which drives the offset over 10 kOhm through the mixer's source resistance into the conveyor and appears about 7 times larger at Z. The mirror, the sink units and the follower add about 8 mV sigma together (review_offset_sensitivity, schematic, run on the two-range design). The closed-loop output resistance of Z is near 0.9 kOhm at low frequency, which is set by the open-loop output resistance of the class-AB stage over its loop gain. It rose from 0.7 kOhm when the OTA gain resistors were halved for the output-stage current spread. It is fine for the 2 pF ADC input and would need a buffer for a resistive load. Supply rejection is taken with vrefy and vmid quiet and with the 1 uA bias source and its 10 MOhm returned to vdd, as a bias generator on the same supply would be. It falls with frequency, and it is lowest in range H.

Over 300 mismatch samples (make mismatch, extracted core and network) the output-stage current spans 10.8 uA to 16.5 uA at tt and 9.4 uA to 15.8 uA at ss_cold, with at least 66.4 deg of follower margin. THD at 100 kHz spans -52.9 dBc to -43.7 dBc in range H at ss_hot, and -54.4 dBc to -43.8 dBc in range H and -56.5 dBc to -44.2 dBc in range L at ss_cold, and beta at ss_cold reads -1.82 % to +1.48 % at mean and 3 sigma (doc/review_runs.rst). The table and the curves of this section and the model parameters come from a `make datasheet` run on the current cells, and the 300-sample figures from a `make mismatch` run on the same cells. Against the first mirror, the mean offset in range H moved from -0.2 mV to -7.8 mV, and the supply rejection at 1 MHz rose by 0.7 dB in range H and fell by 0.1 dB and 0.5 dB in ranges M and L. With the faster Y loop the model's fit of the Y port resolves no capacitance in ranges M and L at tt (C_Y above), and the model's rows hold without it.

## Noise breakdown

The share of each device group in the output noise power at 100 kHz in range H comes from the noise bench run on the schematic (`signoff sim signoff/bomvey.toml noise --schematic`), because the groups are named by schematic device names and the extracted core renumbers its devices. The totals of the two views agree within 0.02 pA/rtHz at tt and ss_hot.

| Group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Total, input-referred | 5.25 pA/rtHz | 4.81 pA/rtHz | 5.63 pA/rtHz | 5.60 pA/rtHz |
| Y amplifier (pair, folding sinks, top mirror, cascodes) | 37.4 % | 31.7 % | 41.7 % | 40.7 % |
| Y sink units and cascodes | 23.8 % | 26.3 % | 21.9 % | 22.2 % |
| X sink units and cascodes | 23.9 % | 26.5 % | 21.9 % | 22.2 % |
| Mirror M6, M7 and cascodes | 13.6 % | 14.5 % | 13.4 % | 13.0 % |
| Bias lines | 0.3 % | 0.2 % | 0.3 % | 0.6 % |
| Gain network | 0.7 % | 0.6 % | 0.7 % | 0.9 % |
| Follower | 0.2 % | 0.2 % | 0.2 % | 0.3 % |

## Model parameters

The Verilog-A model (model/bomvey.va) is fitted at each corner by the model bench, from the extracted core and network. Its Y port is M1 as a transconductor whose gm follows its own current, driven by the Y amplifier, so small-signal it is R_Y + sL_Y in parallel with 1/gm1. The current transfer is beta0 i (1 + k2 i/IB + k3 (i/IB)^2) through a first-order mirror pole that moves by k_m i/IB, r_X follows the current through M7, and the buffer is alpha (1 + s tz)/(1 + s t1 + s^2 t1 t2) with the Z-port impedance below. The input noise is S_w (1 + f_c/f) at Y. Each range has its own parameter set, and the sets are blended by weights decoded from range_h, range_m and en as the core decodes them. With en low the model draws no supply current, the Y port takes no signal current and Z is left high-impedance. The table is written by `doc/parameters.py`, normally from the runs of `make datasheet`. The table below is from the `make datasheet` run on the extracted core and network.

<!-- model parameters, written by doc/parameters.py -->

| Parameter | Range | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| beta0 | H |  | 1.0027 | 0.9991 | 1.0016 | 1.0057 |
| beta0 | M |  | 1.0027 | 0.9991 | 1.0016 | 1.0057 |
| beta0 | L |  | 1.0027 | 0.9991 | 1.0016 | 1.0057 |
| k2, quadratic term of beta | H |  | -1.65e-03 | 1.61e-03 | -7.04e-04 | -4.73e-03 |
| k2, quadratic term of beta | M |  | -1.63e-03 | 1.64e-03 | -6.84e-04 | -4.70e-03 |
| k2, quadratic term of beta | L |  | -1.56e-03 | 1.68e-03 | -6.20e-04 | -4.63e-03 |
| k3, cubic term of beta | H |  | -5.10e-05 | -1.06e-03 | -4.27e-04 | 4.01e-04 |
| k3, cubic term of beta | M |  | -6.80e-05 | -1.08e-03 | -4.46e-04 | 3.94e-04 |
| k3, cubic term of beta | L |  | -1.04e-04 | -1.09e-03 | -4.78e-04 | 2.77e-04 |
| mirror pole | H | MHz | 8.08 | 10.22 | 7.50 | 6.90 |
| mirror pole | M | MHz | 8.74 | 11.23 | 8.13 | 7.40 |
| mirror pole | L | MHz | 8.89 | 11.47 | 8.28 | 7.50 |
| k_m, mirror pole shift per i/IB | H |  | -0.371 | -0.360 | -0.396 | -0.377 |
| k_m, mirror pole shift per i/IB | M |  | -0.354 | -0.326 | -0.371 | -0.358 |
| k_m, mirror pole shift per i/IB | L |  | -0.345 | -0.326 | -0.374 | -0.360 |
| R_Y | H | Ohm | 4.32 | 5.91 | 6.48 | 4.21 |
| R_Y | M | Ohm | 2.41 | 3.52 | 3.87 | 2.28 |
| R_Y | L | Ohm | 1.75 | 2.69 | 3.00 | 1.63 |
| L_Y | H | uH | 45.6 | 41.0 | 64.5 | 48.6 |
| L_Y | M | uH | 25.4 | 23.2 | 34.8 | 26.2 |
| L_Y | L | uH | 18.3 | 16.8 | 25.2 | 18.7 |
| 1/gm1 | H | Ohm | 3650 | 3336 | 4036 | 4042 |
| 1/gm1 | M | Ohm | 1864 | 1731 | 2194 | 2199 |
| 1/gm1 | L | Ohm | 1356 | 1262 | 1472 | 1566 |
| C_Y | H | pF | 1.408 | 1.407 | 1.256 | 1.399 |
| C_Y | M | pF | 0.000 | 0.000 | 1.871 | 2.153 |
| C_Y | L | pF | 0.000 | 0.000 | 0.000 | 2.807 |
| exponent of gm1 on the M1 current | H |  | 0.869 | 0.896 | 0.901 | 0.848 |
| exponent of gm1 on the M1 current | M |  | 0.775 | 0.853 | 0.855 | 0.810 |
| exponent of gm1 on the M1 current | L |  | 0.788 | 0.814 | 0.780 | 0.773 |
| r_X | H | MOhm | 9.00 | 7.24 | 9.68 | 9.97 |
| r_X | M | MOhm | 4.57 | 3.65 | 4.90 | 5.06 |
| r_X | L | MOhm | 2.95 | 2.37 | 3.15 | 3.26 |
| C_X | H | pF | 0.635 | 0.655 | 0.661 | 0.609 |
| C_X | M | pF | 0.567 | 0.592 | 0.594 | 0.542 |
| C_X | L | pF | 0.510 | 0.543 | 0.539 | 0.487 |
| gain resistance | H | kOhm | 80.00 | 87.16 | 92.49 | 71.58 |
| gain resistance | M | kOhm | 40.00 | 43.58 | 46.25 | 35.79 |
| gain resistance | L | kOhm | 20.00 | 21.79 | 23.12 | 17.90 |
| network capacitance | H | pF | 1.234 | 1.368 | 1.368 | 1.107 |
| network capacitance | M | pF | 3.325 | 3.706 | 3.706 | 2.964 |
| network capacitance | L | pF | 7.412 | 8.268 | 8.268 | 6.600 |
| alpha | H |  | 0.99609 | 0.99609 | 0.99611 | 0.99603 |
| alpha | M |  | 0.99609 | 0.99609 | 0.99611 | 0.99603 |
| alpha | L |  | 0.99609 | 0.99609 | 0.99611 | 0.99603 |
| R_Z | H | Ohm | 872 | 779 | 1011 | 979 |
| R_Z | M | Ohm | 872 | 779 | 1011 | 979 |
| R_Z | L | Ohm | 872 | 779 | 1011 | 979 |
| L_Z | H | uH | 29.5 | 23.7 | 39.5 | 33.9 |
| L_Z | M | uH | 29.5 | 23.7 | 39.5 | 33.9 |
| L_Z | L | uH | 29.5 | 23.7 | 39.5 | 33.9 |
| R_Z loss above the loop's crossover | H | Ohm | 2543 | 2032 | 2780 | 2922 |
| R_Z loss above the loop's crossover | M | Ohm | 2543 | 2032 | 2780 | 2922 |
| R_Z loss above the loop's crossover | L | Ohm | 2543 | 2031 | 2780 | 2922 |
| white input noise | H | pA/rtHz | 5.03 | 4.53 | 5.47 | 5.42 |
| white input noise | M | pA/rtHz | 6.44 | 5.88 | 6.90 | 6.89 |
| white input noise | L | pA/rtHz | 7.65 | 7.02 | 8.13 | 8.17 |
| flicker corner | H | kHz | 12.3 | 16.6 | 9.6 | 9.9 |
| flicker corner | M | kHz | 11.8 | 16.0 | 9.2 | 9.4 |
| flicker corner | L | kHz | 11.5 | 15.7 | 9.0 | 9.2 |
| quiescent current | H | uA | 122.1 | 115.5 | 119.7 | 127.0 |
| quiescent current | M | uA | 152.4 | 144.3 | 149.5 | 158.4 |
| quiescent current | L | uA | 182.7 | 173.1 | 179.3 | 189.7 |

<!-- end of model parameters -->

## Curves

![Transimpedance from the mixer current to Z in each range at tt, extracted core and model](transimpedance.png)

![THD against frequency at 80 % of full scale, model at tt and ss_hot, with the extracted core's figures at 100 kHz and 1 MHz](thd_frequency.png)

![Model THD at 100 kHz against input amplitude, tt and ss_hot](thd_amplitude.png)

![Input-referred current noise in each range at tt, extracted core and model](noise.png)

![Y-port impedance in each range at tt, extracted core and model](zy.png)

![Layout of the core, 414.65 um by 318.05 um (0.132 mm2), from layout/core.py](core_layout.png)

![Layout of the gain network, 99.82 um by 88.38 um (0.0088 mm2), from layout/network.py](network_layout.png)

The gain network is a drawn leaf of its own. Its resistors are rows of 20.115 um res_high_po segments, the always-on and section-M resistors interleaved segment by segment, and its capacitors are MIMs with the top plate toward X. The curves are written by `doc/plots.py` and the layout plots by `layout/plot.py`, all through `make datasheet`. The THD sweeps behind the second and third curves are tabled in model_records.rst.

## Macros

Two macros are delivered, each as GDS with a LEF abstract and an xschem symbol: `bomvey`, the single conveyor (core and network), and `bomvey_iq`, the I/Q pair. The GDS and the LEF are written by `make gds` into build/gds and build/lef and are not kept in the project. Each LEF pin is a rectangle on the metal of its port at the macro's edge, and the rest of li1 to met4 is one obstruction, with a clear strip along each edge where the pins enter. met5 is left free for the receiver's routing.

![Layout of bomvey, 520.47 um by 324.65 um (0.169 mm2), from layout/top.py](bomvey_layout.png)

`bomvey` places the core, mirrored so that its spine faces the network, beside the network with a 2 um gap. x, vss, vmid and the section taps join core and network on met4 wires 3.2 um apart, and vddz is joined to vdd in the spine. The pins of one channel (x, ibias, z, y) are on the right edge, each leaving its spine line where that line already runs; the shared pins (vdd, vss, vrefy, vmid, range_h, range_m, en) are on the left edge above the core. The wiring adds about 20 fF at x, which the always-on capacitor is trimmed for, so the poles of the drawn macro read 0.9992 MHz, 1.0019 MHz and 1.0035 MHz in ranges H, M and L at tt (`signoff sim signoff/top.toml pole`, extracted macro).

<!-- pins of bomvey, written by doc/pins.py -->
`bomvey`, 520.47 um by 324.65 um (0.169 mm2), from build/lef/bomvey.lef:

| Pin | Direction | Use | Layer | Edge | Centre x, y (um) |
|---|---|---|---|---|---|
| vdd | inout | power | met4 | left | 1.00, 319.55 |
| vss | inout | ground | met4 | left | 1.00, 320.35 |
| y | input | signal | met4 | right | 519.47, 150.30 |
| x | inout | signal | met4 | right | 519.47, 273.15 |
| z | output | signal | met4 | right | 519.47, 241.50 |
| vrefy | input | signal | met4 | left | 1.00, 321.15 |
| vmid | input | signal | met4 | left | 1.00, 321.95 |
| ibias | input | signal | met4 | right | 519.47, 92.38 |
| range_h | input | signal | met4 | left | 1.00, 322.75 |
| range_m | input | signal | met4 | left | 1.00, 323.55 |
| en | input | signal | met4 | left | 1.00, 324.35 |
<!-- end of pins of bomvey -->

![Layout of bomvey_iq, 1048.94 um by 326.65 um (0.343 mm2), from layout/iq.py](bomvey_iq_layout.png)

`bomvey_iq` places channel I as `bomvey` mirrored about the vertical axis and channel Q unmirrored, 8 um apart, so that the shared pins of both face the axis. The shared pins are joined by met4 straps across the axis and rise on met3 to pins on the top edge; each channel's own pins are on its outer edge.

<!-- pins of bomvey_iq, written by doc/pins.py -->
`bomvey_iq`, 1048.94 um by 326.65 um (0.343 mm2), from build/lef/bomvey_iq.lef:

| Pin | Direction | Use | Layer | Edge | Centre x, y (um) |
|---|---|---|---|---|---|
| vdd | inout | power | met3 | top | 522.07, 325.65 |
| vss | inout | ground | met3 | top | 522.87, 325.65 |
| y_i | input | signal | met4 | left | 1.00, 150.30 |
| y_q | input | signal | met4 | right | 1047.94, 150.30 |
| x_i | inout | signal | met4 | left | 1.00, 273.15 |
| x_q | inout | signal | met4 | right | 1047.94, 273.15 |
| z_i | output | signal | met4 | left | 1.00, 241.50 |
| z_q | output | signal | met4 | right | 1047.94, 241.50 |
| ibias_i | input | signal | met4 | left | 1.00, 92.38 |
| ibias_q | input | signal | met4 | right | 1047.94, 92.38 |
| vrefy | input | signal | met3 | top | 523.67, 325.65 |
| vmid | input | signal | met3 | top | 524.47, 325.65 |
| range_h | input | signal | met3 | top | 525.27, 325.65 |
| range_m | input | signal | met3 | top | 526.07, 325.65 |
| en | input | signal | met3 | top | 526.87, 325.65 |
<!-- end of pins of bomvey_iq -->

The symbols are symbols/bomvey.sym and symbols/bomvey_iq.sym, with their pins in the order of the subcircuits in cells/bomvey.spice and cells/bomvey_iq.spice; `tests/test_symbols.py` netlists a small schematic of each with xschem in batch mode and runs it through a deck at tt.

![xschem symbol of bomvey](symbol_bomvey.png)

![xschem symbol of bomvey_iq](symbol_bomvey_iq.png)

## I/Q pair

`bomvey_iq` holds two conveyors, I and Q, for the quadrature outputs of the mixer. They share the supply, the references, the range pins and en; each keeps its own bias input, so no bias line is shared.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | as the single conveyor |
| y_i, y_q | current input | mixer currents of the I and Q branches |
| x_i, x_q | high-impedance node | gain networks, brought out for test |
| z_i, z_q | voltage output | to the I and Q ADCs, 2 pF each |
| ibias_i, ibias_q | current input | 1 uA each |
| vrefy, vmid | input | shared references |
| range_h, range_m | logic input | one range for both channels |
| en | logic input | enables both channels |

The matching figures take each channel's transfer as (Z - vmid)/i_Y at the pins, with the shared references fed through 100 Ohm as in every bench. The gain mismatch is 20 log10 |H_I/H_Q| at 100 kHz and 1 MHz, the phase mismatch the difference of their phases at 1 MHz, and the crosstalk Z_Q - vmid against Z_I - vmid with only I driven. The figures below are from the iq_match runs of `signoff run signoff/iq.toml` on the extracted pair, 30 samples at each corner, worst of the samples (absolute value for the mismatch, highest for the crosstalk), and the same run holds the two mismatch rows over those samples.

| Figure | Range | tt | ss_hot | Limit |
|---|---|---|---|---|
| gain mismatch, 100 kHz and 1 MHz | H | 0.113 dB | 0.112 dB | at most 0.2 dB |
| gain mismatch, 100 kHz and 1 MHz | M | 0.091 dB | 0.085 dB | at most 0.2 dB |
| gain mismatch, 100 kHz and 1 MHz | L | 0.070 dB | 0.070 dB | at most 0.2 dB |
| phase mismatch, 1 MHz | H | 0.642 deg | 0.698 deg | at most 1 deg |
| phase mismatch, 1 MHz | M | 0.525 deg | 0.585 deg | at most 1 deg |
| phase mismatch, 1 MHz | L | 0.508 deg | 0.520 deg | at most 1 deg |
| crosstalk I to Q, 100 kHz | H, M, L | -73.3, -73.2, -72.5 dB | -72.1, -71.9, -71.3 dB | none |
| crosstalk I to Q, 1 MHz | H, M, L | -55.6, -54.3, -53.0 dB | -54.8, -53.2, -51.7 dB | none |
| quiescent power of the pair | H, M, L | 0.447, 0.557, 0.667 mW | 0.394, 0.491, 0.588 mW | none |
| current into vdd with en low | worst pin state | 0.74 nA | 2.70 nA | none |

The worst samples are sample 19 for the gain mismatch and sample 6 for the phase mismatch at both corners (seeds of the sign-off run). With the section capacitors switched at x, about 0.25 deg of the range-L phase mismatch was systematic: the capacitors returned to vss and only the resistors to vmid, so the other channel's current on the shared 100 Ohm vmid feed reached X through the resistors alone. Both now return to vmid, and the range-L crosstalk at 1 MHz reads -53.0 dB at tt against -45.5 dB before, and the range-L phase mismatch 0.51 deg against 0.64 deg (iq_match, 30 samples, extracted pair). No run without mismatch has been made on the current pair to split the systematic part again. The power figures are the highest of the 30 samples from an operating point in each range, and the en-low current is an operating point with the bias inputs driven. The channels' bias currents, which set the mirror pole and so the phase at 1 MHz, match to 1.0 % at 1 sigma (`make bias-match`, schematic, tt).

The function rows of the pair (function_pair_typical and function_pair) power both channels up from a supply ramp with a sine into I and a cosine into Q, each through the mixer model, with 2 pF on each Z, and measure each range in both channels: 1.40 % and 1.24 % at tt on the extracted pair (`signoff sim signoff/iq.toml iq_function --corner tt`).

