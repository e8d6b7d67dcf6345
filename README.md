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

Every figure below was made by `signoff run signoff/bomvey.toml` on the schematic (hand-written netlists with junction areas and estimated wire loads, no layout extracted). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| Transimpedance error against 80 kOhm and 20 kOhm, from power-up | at most 5 % | 1.18 % | 1.18 % | tt only |
| Transimpedance error against the network's own resistance | at most 10 % | 1.14 % | 1.77 % | ss_hot |
| THD at Z, 100 kHz, 80 % of full scale, range H | at most -40 dBc | -53.9 dBc | -49.4 dBc | ss_hot |
| THD at Z, 100 kHz, 80 % of full scale, range L | at most -40 dBc | -55.1 dBc | -50.7 dBc | ss_hot |
| Buffer bandwidth from X to Z into 2 pF | at least 5 MHz | 19.7 MHz | 12.1 MHz | ss_cold |
| \|Z_Y\| at 100 kHz, range H | at most 500 Ohm | 109 Ohm | 120 Ohm | ss_hot |
| Input-referred current noise at 100 kHz, range H | at most 10 pA/rtHz | 5.6 pA/rtHz | 6.1 pA/rtHz | ss_hot |
| DC current-gain error, mean and 3 sigma of 30 samples | within 2 % | -1.04 % to 0.91 % | -1.04 % | tt |
| Quiescent power, range H | at most 0.25 mW | 0.208 mW | | tt only |
| Quiescent power, range L | at most 0.5 mW | 0.316 mW | | tt only |
| Phase margin, regulated common gate, worse range | at least 45 deg | 84.7 deg | 84.1 deg | ff_hot |
| Phase margin, follower loop, worst X position | at least 45 deg | 58.7 deg | 55.7 deg | ff_hot |
| Range-L pole moved by X 0.15 V above mid-rail (own row) | at most 5 % | 0.18 % | 0.84 % | ff_hot |
| Range-H pole moved by X 0.15 V above mid-rail (own row) | at most 5 % | 0.42 % | 0.92 % | ff_hot |
| Model against transistors, range-H transimpedance | at most 0.3 dB | not built | | |
| Range-H dynamic range from the model (stretch) | at least 55 dB | not built | | |

The Verilog-A model, the layout of the core and the planted faults are not built yet. They stand in `signoff/pending`, which CI prints.

## Use

The design needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`, which is not a sign-off.

On a fresh machine:

```
make          # typical-corner characterisation of every bench, one line each
make check    # the measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` makes a Python environment in `build/venv`, prints the pending list and runs `make check`. One bench at one corner is run with `signoff sim signoff/bomvey.toml thd_h --corner ss_cold`. The design-review runs are `make review` (results in `doc/review_runs.rst`).

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block: ycg, xmirror, follower, bias, range, core, network, bomvey |
| benches/ | one ngspice deck per bench, with the shared bench surroundings in fixture.spice |
| review/ | decks of the design-review runs |
| bomvey_measure/ | measurement code: raw-file reader, THD, loop gain, bandwidth, noise shares, worst case |
| layout/ | layout drawing module (devices, rows and channels, SPICE sizes) and its trial cell |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, review runs and design notes |
