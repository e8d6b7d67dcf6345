Design review runs
==================

Four testbenches in ``review/`` check the schematic of the conveyor against
the planned figures of the architecture document (its headroom table and
budgets) and against findings R1, R3, R4, R5, R11 and R20 of the design review. Each is run at
tt (1.8 V, 27 °C) and at ss_cold (1.62 V, −40 °C, high R and C). Every figure
in this document comes from the schematic of the cells as committed with this
document and was produced by

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_follower_sweep --corner tt --schematic
   signoff sim signoff/bomvey.toml review_headroom --corner tt --schematic
   signoff sim signoff/bomvey.toml review_mirror_pole --corner tt --schematic
   signoff sim signoff/bomvey.toml review_offset_sensitivity --corner tt --schematic

and the same four commands with ``--corner ss_cold``. The ``review`` make
target runs all eight and keeps each output in
``build/review/<bench>_<corner>.txt``. All eight runs completed without an
ngspice error. They were run again after the drawn cells lost their estimated
wire loads and the nulling resistors grew to 32 um, again after the
gate-line switch of mirror units B and C was widened, and again after the Y
amplifier was sized for a low offset. The tables below hold the values of the
last run. The follower sweep was unchanged to the digits quoted.

Every deck drives the conveyor from the bench surroundings of the locked
benches. Currents are taken into each port, so a mixer current of
i_Y = −16 µA in range L gives M1 its largest current (about 60 µA, against
28 µA to 29 µA at +16 µA). Vdsat is the BSIM4 operating-point value of the
device named, and PMOS voltages are given as magnitudes.

Follower sweep
--------------

``review/follower_sweep.sp`` instantiates ``core`` and ``network`` with the
follower loop closed (zsense tied to z) and drives X from a voltage source
stacked on the ideal vdd/2 source, from −450 mV to +450 mV in 5 mV steps, in
range H. A pair is counted alive while its tail current is at least half of
its value with X at mid-rail. At DC the output node carries no load, so I16
and I17 are equal at every point.

.. table:: Follower currents and tracking across the X sweep (review_follower_sweep, schematic)

   ==========  =======  =======  =======  =======  =======  =======  =======  =======
   X − vmid    I16, I17 (µA)     Z − X (mV)        N tail (µA)       P tail (µA)
   ----------  ----------------  ----------------  ----------------  ----------------
   (mV)        tt       ss_cold  tt       ss_cold  tt       ss_cold  tt       ss_cold
   ==========  =======  =======  =======  =======  =======  =======  =======  =======
   −450        12.69    11.53    −0.06    −0.98    4.39     0.045    8.79     8.53
   −320        13.01    11.57    0.21     −1.20    7.10     2.22     8.75     8.48
   −160        13.01    12.41    −0.12    −0.43    7.43     6.84     8.71     8.41
   0           13.00    12.44    −0.49    −0.74    7.60     7.17     8.65     8.29
   +160        12.99    12.32    −0.86    −0.92    7.75     7.36     8.58     7.36
   +320        12.98    11.81    −1.22    −0.65    7.88     7.53     8.46     1.43
   +450        12.92    12.62    −1.44    −1.65    7.99     7.65     7.99     0.046
   ==========  =======  =======  =======  =======  =======  =======  =======  =======

.. table:: Follower figures against the plan (review_follower_sweep, schematic)

   ==========================================  ===========================  ==================  ==================
   figure                                      plan                         tt                  ss_cold
   ==========================================  ===========================  ==================  ==================
   ``i16_min_ua``, ``i17_min_ua``              never off, floor 2 to 5 µA   12.69 µA            11.34 µA
   ``tracking_min_mv``, ``tracking_max_mv``                                 −1.22 to +0.21 mV   −1.20 to −0.39 mV
   ``n_pair_alive_from_v``                     about 0.69 V                 0.450 V or less     0.518 V
   ``p_pair_alive_to_v``                       about 0.78 V                 1.35 V or more      1.058 V
   ``pair_overlap_mv``                         at least 50 mV (about 90)    900 mV or more      541 mV
   ==========================================  ===========================  ==================  ==================

The tracking figures are the extremes of Z − X with X within ±320 mV of vmid.

Neither output device turns off anywhere in the sweep. I16 and I17 stay at
the balanced current set by the replica references (about 11.3 µA to
13.0 µA), including the ss_cold points where one pair has dropped out, well
above the planned floor. At ss_cold the N pair is alive from 0.518 V and the
P pair up to 1.058 V, both beyond the planned 0.69 V and 0.78 V, and the two
overlap by 541 mV, so the native N pair named as the fall-back is not needed.
At tt both pairs are still alive at the ends of the sweep: the N pair holds
4.39 µA of its 7.60 µA at −450 mV and the P pair 7.99 µA of its 8.65 µA at
+450 mV. Both edges and the overlap at tt are therefore bounds.

Headroom
--------

``review/headroom.sp`` takes operating points of ``bomvey`` at rest and with a
DC mixer current at the 80 % peaks (±4 µA in range H, ±16 µA in range L). With
80 kΩ and 20 kΩ the peaks place X at +319 mV and −318 mV from vmid in range H
and at +319 mV and −321 mV in range L at tt. At ss_cold the high-R network
moves them to +335 mV and −357 mV in range H and to +345 mV and −354 mV in
range L. The output resistance at X is taken on a separate ``core`` instance
with the network removed, rtap and ctap loaded with 1 fF, and X held at vdd/2
by a source with 1 V of AC, as r_x = 1/\|I(x)\| at 1 kHz. A figure named
without its h\_ or l\_ prefix is the worse of the two ranges, except that the
``ysink_...`` figures are those of range H at rest. The range-L Y sink figures
of the same run differ from them by less than 1 mV.

.. table:: Headroom against the plan (review_headroom, schematic)

   =============================================  ======================================  ============  ======  =======
   row                                            figure                                  plan          tt      ss_cold
   =============================================  ======================================  ============  ======  =======
   Y sink, V(y) less both Vdsat                   ``ysink_margin_v``                      0.2 V         0.116   0.184
   Y sink device, Vds − Vdsat                     ``ysink_device_margin_v``               positive      0.0113  0.0263
   Y sink cascode, Vds − Vdsat                    ``ysink_cascode_margin_v``              positive      0.105   0.158
   gate of M1 at the range-L peak                 ``l_peak_g1_v``                         1.2 V         1.171   1.234
   folded-cascode output limit                    ``l_peak_g1_limit_v``                   1.32 V        1.457   1.358
   gate of M1, margin in range L                  ``l_peak_g1_margin_v``                  0.12 V        0.286   0.124
   gate of M1, margin in range H                  ``h_peak_g1_margin_v``                  0.12 V        0.339   0.170
   Vsg6 at the range-L peak                       ``l_peak_vsg6_v``                       1.02 V        0.639   0.818
   Vds1 at the range-L peak                       ``l_peak_vds1_v``                       0.15 V        0.709   0.351
   Vdsat1 at the range-L peak                     ``l_peak_vdsat1_v``                     about 0.1 V   0.068   0.054
   drain of M1, Vds1 − Vdsat1                     ``l_peak_vds1_margin_v``                0.05 V        0.641   0.297
   X top, vdd − X less both Vsdsat, range H       ``h_x_top_margin_v``                    0.26 V        0.288   0.241
   X top, vdd − X less both Vsdsat, range L       ``l_x_top_margin_v``                    0.26 V        0.277   0.225
   M7, Vsd − Vsdsat                               ``x_top_m7_margin_v``                   positive      0.137   0.120
   M7 cascode, Vsd − Vsdsat                       ``x_top_m7_cascode_margin_v``           positive      0.140   0.105
   X bottom, X less both Vdsat, range H           ``h_x_bottom_margin_v``                 0.11 V        0.247   0.191
   X bottom, X less both Vdsat, range L           ``l_x_bottom_margin_v``                 0.11 V        0.245   0.191
   X sink device, Vds − Vdsat                     ``x_bottom_sink_margin_v``              positive      0.0125  0.0264
   X sink cascode, Vds − Vdsat                    ``x_bottom_cascode_margin_v``           positive      0.232   0.164
   Z top, vdd − Z − Vsdsat16                      ``z_top_margin_v``                      0.25 V        0.466   0.374
   Z bottom, Z − Vdsat17                          ``z_bottom_margin_v``                   0.25 V        0.475   0.376
   resistor switch, nfet overdrive                ``switch_r_nfet_overdrive_v``           0.06 V        0.230   0.029
   resistor switch, pfet overdrive                ``switch_r_pfet_overdrive_v``           0.06 V        0.386   0.071
   resistor switch, on resistance (Ω)             ``switch_r_on_ohm``                                   81      355
   capacitor switch, nfet overdrive               ``switch_c_nfet_overdrive_v``           0.06 V        0.231   0.032
   capacitor switch, pfet overdrive               ``switch_c_pfet_overdrive_v``           0.06 V        0.385   0.068
   capacitor switch, on resistance (Ω)            ``switch_c_on_ohm``                                   69      294
   r_x at 1 kHz, range H (MΩ)                     ``r_x_h_mohm``                          8 MΩ          17.4    16.3
   r_x at 1 kHz, range L (MΩ)                     ``r_x_l_mohm``                                        5.80    5.42
   =============================================  ======================================  ============  ======  =======

The figures are in volts unless the row says otherwise. The plan column holds
the estimated margin of the headroom table at ss_cold, the 50 mV drain margin
below which the plan moves M1 to an isolated p-well or grows the mirror unit,
and the 8 MΩ of r_x that the THD budget assumes. The switch rows hold the
lower end of the planned overdrive range (0.06 V to 0.16 V).

The drain of M1 keeps 0.297 V at the range-L peak at ss_cold, far above the
50 mV threshold, so neither fall-back for M1 is needed. Vsg6 is 0.2 V lower
than the plan assumed, mainly because the lvt PMOS threshold at ss_cold is
lower than estimated (see below).

The following margins are below the plan.

* The Y sink has 0.116 V (tt) and 0.184 V (ss_cold) of headroom over both
  Vdsat, against 0.2 V. Note that the sink device under the cascode sits
  only 11.3 mV (tt) and 26.3 mV (ss_cold) above its Vdsat, because the ncas
  line places sink_a at 0.246 V and 0.213 V. The plan names no fall-back
  for this row.
* The X sink device shares the ncas line and the same split. It sits 12.5 mV
  (tt) and 26.4 mV (ss_cold) above its Vdsat, although the X bottom row as a
  whole keeps 0.188 V against the planned 0.11 V. The plan names no
  fall-back.
* At ss_cold the X top keeps 0.241 V in range H and 0.225 V in range L,
  against 0.26 V, because the cascode of M7 takes its own Vsdsat. M7 and its
  cascode each stay at least 0.105 V from the edge of saturation. The plan
  names no fall-back.
* At ss_cold the nfet of the resistor switch has 29 mV of overdrive and
  that of the capacitor switch 32 mV, below the planned 0.06 V. Their pfets
  have 71 mV and 68 mV. The on resistance reaches 355 Ω in series with the
  26.7 kΩ and 294 Ω at X. The plan sizes these devices near a W/L of 100
  and names no fall-back.

Device thresholds
~~~~~~~~~~~~~~~~~

The same run reads ``@m...[vth]`` of the devices in the circuit and of four
reference devices (W = 7 µm, L = 8 µm, zero body bias, \|Vds\| = 0.1 V). The
plan starts from the kit's ss values at 27 °C and adds 70 mV to 130 mV for
−40 °C.

.. table:: Thresholds in volts (review_headroom, schematic)

   ===========================  ====================================  =====  =======  ===============
   device                       figure                                tt     ss_cold  plan, ss 27 °C
   ===========================  ====================================  =====  =======  ===============
   reference nfet_01v8          ``vth_nfet_01v8_ref_v``               0.526  0.610    0.56
   reference nfet_01v8_lvt      ``vth_nfet_01v8_lvt_ref_v``           0.428  0.503    0.45
   reference pfet_01v8          ``vth_pfet_01v8_ref_v``               1.056  1.165    1.08
   reference pfet_01v8_lvt      ``vth_pfet_01v8_lvt_ref_v``           0.460  0.683    0.74
   M1 (source at Y)             ``vth_m1_v``                          0.718  0.792
   M6                           ``vth_m6_v``                          0.453  0.674
   M7 cascode                   ``vth_m7_cascode_v``                  0.558  0.759
   X sink unit                  ``vth_x_sink_v``                      0.531  0.615
   Y amplifier input pair       ``vth_y_pair_v``                      0.647  0.791
   follower N pair (MN1)        ``vth_mn1_v``                         0.583  0.638
   follower P pair (MP1)        ``vth_mp1_v``                         0.536  0.714
   M16                          ``vth_m16_v``                         0.472  0.689
   M17                          ``vth_m17_v``                         0.489  0.569
   ===========================  ====================================  =====  =======  ===============

At ss_cold the nfet_01v8 and nfet_01v8_lvt references come out about 20 mV
below the low end of the plan's cold estimate (0.63 V and 0.52 V), and the
pfet_01v8 reference lies inside it (1.15 V to 1.21 V). The pfet_01v8_lvt
reference is 0.683 V, below even the plan's 27 °C figure and 0.13 V to 0.19 V
below its cold estimate. This device type sets M6, M7, M16 and the follower P
pair, which is why Vsg6 and the P-pair range both come out better than
planned.

Mirror pole
-----------

``review/mirror_pole.sp`` holds X at vdd/2 through an ammeter on a ``core``
instance with the network removed and drives an AC current into the mixer
node. A second ammeter in series with Y gives the current that enters the
port. The pole is the frequency at which \|I(X)/I(Y)\| has fallen 3 dB from
its value at 1 kHz.

.. table:: Current gain from Y to X (review_mirror_pole, schematic)

   ===============================  ========  ===========  ===========
   figure                           plan      tt           ss_cold
   ===============================  ========  ===========  ===========
   ``mirror_pole_h_hz``             5 MHz     5.73 MHz     7.64 MHz
   ``mirror_pole_l_hz``             5 MHz     5.73 MHz     7.64 MHz
   ``gain_1khz_h``                            1.0006       0.9999
   ``gain_1khz_l``                            1.0007       0.9999
   ``peaking_h_db``, ``_l_db``                0            below 0.001
   ===============================  ========  ===========  ===========

The pole is above the 5 MHz of the THD budget at both corners and is nearly
the same in both ranges, as the unit mirror intends. The response shows no
peaking. Note that ss_hot, the corner that bounds bandwidth, is outside this
run. The model bench fits a first-order pole to the same transfer on the
extracted core at every corner (mirror_pole_h and mirror_pole_l, own rows of at
least 3 MHz); that fit spans 10 kHz to 3 MHz and reads lower than the -3 dB
point here, 4.2 MHz at tt and 3.4 MHz at ff_hot, because the cascode and
Y-port poles above it add phase inside the band.

Follower under mismatch
-----------------------

The output-stage current is read through an ammeter on vddz, the source of M16,
so the same bench runs on the extracted core. ``make mismatch`` runs
``loop_follower`` with 300 fixed-seed samples at tt and at ss_cold on the
extracted core and lists the samples (sample N runs with ngspice seed N) with the lowest current, the lowest phase
margin and the highest current. The nominal currents without mismatch are
13.0 µA at tt and 12.1 µA at ss_cold (12.4 µA on the schematic, which set the
windows of the own rows).

.. table:: Output-stage current and follower phase margin over 300 samples (make mismatch, extracted core)

   =======  ===================  ===========================  ==================  =========================
   Corner   Current (µA)         Lowest-current samples       Phase margin (deg)  Lowest-margin samples
   =======  ===================  ===========================  ==================  =========================
   tt       7.75 to 18.92        143 (7.75), 89, 74           64.9 to 85.8        143 (64.9), 89, 74
   ss_cold  5.99 to 19.71        143 (5.99), 89, 74           69.3 to 92.3        143 (69.3), 89, 74
   =======  ===================  ===========================  ==================  =========================

This run followed the widening of the gate-line switch of mirror units B and C,
which renumbers the extracted devices, so each seed draws its mismatch onto
other devices than in the earlier run (8.92 µA to 19.27 µA at tt, 7.32 µA to
19.83 µA at ss_cold). At tt every sample lies within ×0.60 to ×1.46 of the
nominal current. At ss_cold one sample of 300 misses the window of the own row:
sample 143 carries 5.99 µA, ×0.48 of the 12.4 µA that set the window, against
the floor of 6.2 µA, and sample 89 carries 6.20 µA, on the floor. ``make
mismatch`` therefore ends with an error and keeps its listing. The phase margin
of sample 143 is 69.3 deg, so the hazard that the window stands for, too
little margin at half the current, does not arise, and the follower is
unchanged. The 30-sample rows in CI use seeds 1 to 30 and are met. The highest
currents come from samples 24, 62 and 134 at both corners. The lowest margin
belongs to the lowest currents, as R14 predicts, and stays above 64 deg.

The resize of the Y amplifier for a low offset renumbered the extracted
devices again, and the 300-sample run above comes from the layout before it.
With the new numbering the 30-sample rows read 8.20 µA to 16.76 µA at tt and
6.49 µA to 16.86 µA at ss_cold (sample 6, 0.29 µA above the floor), with at
least 66.3 deg of margin.

The case of exactly half the current is run on the schematic by
``review_follower_skew``, which shifts the threshold of one input device of the
n pair (BSIM4 ``delvto``) from −30 mV to +40 mV in 10 mV steps and measures the
loop at each step with X at mid-rail.

.. table:: Follower margin against an offset between the OTAs (review_follower_skew, schematic, 32 um nulling resistors)

   ===========  ==============================  ==============================
   Shift (mV)   tt: current (µA), margin (deg)  ss_cold: current (µA), margin
   ===========  ==============================  ==============================
   −20          20.9, 98.3                      22.4, 105.0
   0            13.0, 88.6                      12.4, 98.4
   +20          7.2, 73.1                       5.8, 78.1
   +30          5.0, 62.0                       3.7, 61.5
   +40          3.3, 47.5                       2.1, 38.0
   ===========  ==============================  ==============================

With 8 um nulling resistors the margin at ss_cold and +20 mV (5.8 µA) was
45.3 deg, and the extracted core lost another 7 to 10 deg (see the design
notes).

Start-up
--------

``startup`` ramps the supply from 0 V in 5 µs and in 1 ms, in each range,
with the mixer signal at 80 % of full scale, and prints the time after the end
of the ramp from which Z stays within 5 mV of X, and the largest |Z − X| over
the last two periods. The own row startup_settle holds the time to 10 µs at
every corner. On the extracted core the worst time is given in the README's
table. The tracking error over the last two periods is 3.2 mV at tt,
3.6 mV at ss_cold, 4.5 mV at ss_hot and 2.5 mV at ff_hot (extracted core),
which is the 100 kHz tracking error of the follower loop at full swing. The
5 mV band therefore leaves little room at ss_hot. With the 1 ms ramp, Z is already within 5 mV of X
before the ramp ends in every case.

Crossings
---------

``make crossings`` runs ``review/crossings.toml`` with ``--only spec``: one
short bench for each block, on the extracted core, at the crossings that the
specification's ranges allow. Each row holds the specification's limit, or the
own row's limit for pole_switch and startup_settle. All nine rows were met at
all four crossings, so no block was changed. The table is from the run after the
Y amplifier was sized for a low offset (design notes).

.. table:: Crossings (make crossings, extracted core)

   ====================  ============================  ===========================  ===================================  ====================================
   Figure                ss, −40 °C, 1.98 V, high R C   ff, 85 °C, 1.62 V, low R C   ss, 27 °C, 1.8 V, low R C            ff, 27 °C, 1.8 V, high R C
   ====================  ============================  ===========================  ===================================  ====================================
   \|Z_Y\| (Ohm)         39.8                          60.6                         45.8                                 56.9
   pm_ycg (deg)          71.9                          68.6                         69.4                                 71.2
   beta error (%)        0.009                         0.016                        −0.005                               0.047
   buffer (MHz)          21.5                          14.7                         17.5                                 14.3
   pm_follower (deg)     84.7                          70.0                         69.4                                 84.7
   pole_switch (%)       0.37                          0.83                         0.08                                 0.19
   thd_h (dBc)           −56.8                         −50.7                        −54.3                                −52.8
   thd_l (dBc)           −61.1                         −50.4                        −56.0                                −53.4
   startup_settle (µs)   0.83                          0.79                         0.69                                 0.96
   ====================  ============================  ===========================  ===================================  ====================================

The thin margins of R18 (sink devices 11 mV to 26 mV above their saturation
voltage, 0.116 V across the Y sink, 29 mV to 32 mV of overdrive on the nfet
halves of the range switches at ss_cold) break no row at these crossings, at
the four locked corners, or in the 30-sample THD run at ss_cold
(thd_h_mismatch). The fast and hot corner at 1.62 V is the worst crossing for
THD in both ranges (−50.7 dBc and −50.4 dBc).

Offset of Z
-----------

``offset`` prints Z − vmid from an operating point in each range with no
signal. It is run with 30 fixed-seed samples at tt
(``signoff sim signoff/bomvey.toml offset --corner tt --samples 30``), and the
last table of the next section holds its figures on the schematic and on the
extracted core, before and after the Y amplifier was sized for a low offset.
On the extracted core the range-H offset now stays inside the ±60 mV aim at
3σ. At ss_cold an offset of that size (56 mV) takes a quarter of the 0.23 V
left between the top of the X swing and the limit of M7, and the 30-sample THD run there (thd_h_mismatch,
extracted core) stays at −45.7 dBc or better (−44.5 dBc before the change).
Every change of the drawn core renumbers the extracted devices, so each seed
draws its mismatch onto other devices than before, and the extracted samples
before and after are not the same samples.

Offset sensitivity
------------------

``review/offset_sensitivity.sp`` holds ``bomvey`` at rest in the surroundings
of the offset bench, with the mixer's 10 kΩ and 1 pF to vrefy and no signal.
For each matched device in turn it adds the device's own one-sigma threshold
mismatch to its ``delvto``, takes an operating point and prints the change of
Z − vmid, first in range H and then in range L. The sigma is A_Vt/√(W·L), with
W the width of all fingers and A_Vt the kit's matching constant of the device
type (``sw_mm_vth0_*`` in ``combined/continuous/models_global.spice``), which
is 3.356 mV·µm for nfet_01v8, 5.456 mV·µm for nfet_01v8_lvt, 5.856 mV·µm for
pfet_01v8 and 10.89 mV·µm for pfet_01v8_lvt. The kit also scales the
nfet_01v8 draw by the size terms of its model (by at most 12 % here), and the
deck applies them too. Every finger of M6 and M7 is an instance with a draw of
its own and is shifted alone. The deck prints every device, the root sum of
squares (RSS) of each group and the RSS of all devices, which is the σ of the
offset as long as the shifts add linearly. It is run with

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_offset_sensitivity --corner tt --schematic

"Before" is the Y amplifier with input devices of 20 µm² (w=20 l=1) and a
top mirror of w=20 l=1. "After" is the amplifier as committed with this
document, whose sizes the design notes give.

.. table:: Contribution to Z − vmid in mV, RSS of each group (review_offset_sensitivity, schematic, tt)

   ===========================  ===============  ========  =======  ========  =======
   Group                        Devices          H before  H after  L before  L after
   ===========================  ===============  ========  =======  ========  =======
   Y amplifier input pair       XMY1, XMY2       24.65     11.26    6.20      2.83
   Y amplifier top mirror       XMY7, XMY8       21.93     4.40     5.51      1.11
   Y amplifier top cascodes     XMY9, XMY10      1.42      0.40     0.36      0.10
   Y amplifier folded cascodes  XMY5, XMY6       1.21      1.07     0.30      0.27
   Y amplifier folding sinks    XMY3, XMY4       3.36      2.65     0.85      0.67
   Y amplifier tail             XMYT             0.03      0.00     0.00      0.00
   M6 and M7, unit A            XM6a1 to XM7a4   6.30      6.29     1.58      1.58
   M6 and M7, units B and C     XM6b1 to XM7c4   0.00      0.00     2.23      2.23
   M6 and M7 cascodes           XM6Ca to XM7Cc   0.20      0.20     0.09      0.09
   Y sink units                 XMS1 to XMS3     2.42      2.42     1.05      1.05
   Y sink cascodes              XMSC1 to XMSC3   0.53      0.53     0.23      0.23
   X sink units                 XMX1 to XMX3     2.43      2.43     1.06      1.06
   X sink cascodes              XMXC1 to XMXC3   0.50      0.50     0.22      0.22
   follower n pair              XMN1, XMN2       1.02      1.02     1.02      1.02
   follower p pair              XMP1, XMP2       1.24      1.24     1.24      1.24
   follower n-pair load         XMN3, XMN4       1.24      1.24     1.24      1.24
   follower p-pair load         XMP3, XMP4       1.87      1.87     1.87      1.87
   RSS of all devices                            34.10     14.63    9.34      5.21
   ===========================  ===============  ========  =======  ========  =======

Before the change the Y amplifier gave 33.2 mV of the 34.1 mV in range H,
its input pair and top mirror about equally. A shift at the input pair moves
Z by 7.3 mV per mV in range H (7.2 mV before), so the amplifier's offset referred to its
input was 4.6 mV σ before and is 1.7 mV σ after, of which the pair gives
1.54 mV. The folding sinks and folded cascodes fell with no change of their
own, because the larger pair has more transconductance to refer them to.
Every group outside the Y amplifier gives 7.7 mV in range H, unchanged. The
RSS totals agree with the 30-sample runs below within the scatter of a
30-sample σ (about 13 %).

.. table:: DC offset of Z from vmid in mV, 30 samples at tt (offset)

   =========  ===========  ======  ====  ===============  ======  ====  ===============
   View       Y amplifier  H mean  H σ   H mean ± 3σ      L mean  L σ   L mean ± 3σ
   =========  ===========  ======  ====  ===============  ======  ====  ===============
   schematic  before       6.8     32.9  −92.0 to 105.6   0.9     8.7   −25.1 to 27.0
   schematic  after        −0.9    14.3  −43.7 to 42.0    −0.9    4.9   −15.5 to 13.8
   extracted  before       5.8     31.4  −88.4 to 100.0   −0.7    8.9   −27.3 to 25.9
   extracted  after        −5.6    16.8  −55.9 to 44.7    −2.7    5.4   −19.0 to 13.6
   =========  ===========  ======  ====  ===============  ======  ====  ===============
