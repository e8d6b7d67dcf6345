Design review runs
==================

Three testbenches in ``review/`` check the schematic of the conveyor against
the planned figures of the architecture document (its headroom table and
budgets) and against findings R1, R3, R4, R5 and R11 of the design review. Each is run at
tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, high R and C) and ss_hot
(1.62 V, 85 °C, high R and C). Every figure
in this document comes from the schematic of the cells as committed with this
document and was produced by

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_follower_sweep --corner tt --schematic
   signoff sim signoff/bomvey.toml review_headroom --corner tt --schematic
   signoff sim signoff/bomvey.toml review_mirror_pole --corner tt --schematic

and the same three commands with ``--corner ss_cold`` and ``--corner ss_hot``.
The ``review`` make target runs all nine and keeps each output in
``build/review/<bench>_<corner>.txt``. All nine runs completed without an
ngspice error. The tables hold tt and ss_cold, and the headroom and mirror
pole tables hold ss_hot as well. The figures are from the runs after the sink
line and the mirror cascodes were resized for the X window (design notes).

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
   −450        12.75    11.59    0.04     −0.90    4.39     0.045    8.79     8.53
   −320        13.06    11.60    0.29     −1.15    7.10     2.22     8.75     8.48
   −160        13.05    12.44    −0.05    −0.40    7.43     6.84     8.71     8.41
   0           13.04    12.47    −0.42    −0.71    7.60     7.17     8.65     8.29
   +160        13.03    12.34    −0.79    −0.89    7.75     7.36     8.58     7.36
   +320        13.02    11.82    −1.16    −0.61    7.88     7.53     8.46     1.43
   +450        12.96    12.62    −1.38    −1.60    7.99     7.65     7.99     0.046
   ==========  =======  =======  =======  =======  =======  =======  =======  =======

.. table:: Follower figures against the plan (review_follower_sweep, schematic)

   ==========================================  ===========================  ==================  ==================
   figure                                      plan                         tt                  ss_cold
   ==========================================  ===========================  ==================  ==================
   ``i16_min_ua``, ``i17_min_ua``              never off, floor 2 to 5 µA   12.75 µA            11.38 µA
   ``tracking_min_mv``, ``tracking_max_mv``                                 −1.16 to +0.29 mV   −1.15 to −0.35 mV
   ``n_pair_alive_from_v``                     about 0.69 V                 0.450 V or less     0.518 V
   ``p_pair_alive_to_v``                       about 0.78 V                 1.35 V or more      1.058 V
   ``pair_overlap_mv``                         at least 50 mV (about 90)    900 mV or more      541 mV
   ==========================================  ===========================  ==================  ==================

The tracking figures are the extremes of Z − X with X within ±320 mV of vmid.

Neither output device turns off anywhere in the sweep. I16 and I17 stay at
the balanced current set by the replica references (about 11.4 µA to
13.1 µA), including the ss_cold points where one pair has dropped out, well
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
80 kΩ and 20 kΩ the peaks place X at +320 mV and −316 mV from vmid in range H
and at +319 mV and −320 mV in range L at tt. The high-R network moves them to
+333 mV and −356 mV in range H and to +344 mV and −353 mV in range L at
ss_cold, and to +365 mV and −370 mV in range H and +368 mV and −372 mV in
range L at ss_hot. The output resistance at X is taken on a separate ``core``
instance with the network removed, rtap and ctap loaded with 1 fF, and X held
at vdd/2 by a source with 1 V of AC, as r_x = 1/\|I(x)\| at 1 kHz. A figure
named without its h\_ or l\_ prefix is the worse of the two ranges, except
that the ``ysink_...`` and ``fold_...`` figures are those of range H at rest.
The range-L Y sink figures of the same run differ from them by less than 1 mV.

.. table:: Headroom against the plan (review_headroom, schematic)

   =============================================  ======================================  ============  ======  =======  ======
   row                                            figure                                  plan          tt      ss_cold  ss_hot
   =============================================  ======================================  ============  ======  =======  ======
   Y sink, V(y) less both Vdsat                   ``ysink_margin_v``                      0.2 V         0.203   0.255    0.155
   Y sink device, Vds − Vdsat                     ``ysink_device_margin_v``               positive      0.0431  0.0494   0.0441
   Y sink cascode, Vds − Vdsat                    ``ysink_cascode_margin_v``              positive      0.160   0.206    0.111
   folding sinks, Vds − Vdsat                     ``fold_a_sink_margin_v``, ``fold_b_``   positive      0.0309  0.0330   0.0299
   gate of M1 at the range-L peak                 ``l_peak_g1_v``                         1.2 V         1.172   1.233    1.156
   folded-cascode output limit                    ``l_peak_g1_limit_v``                   1.32 V        1.472   1.371    1.271
   gate of M1, margin in range L                  ``l_peak_g1_margin_v``                  0.12 V        0.301   0.137    0.115
   gate of M1, margin in range H                  ``h_peak_g1_margin_v``                  0.12 V        0.355   0.184    0.176
   Vsg6 at the range-L peak                       ``l_peak_vsg6_v``                       1.02 V        0.641   0.819    0.628
   Vds1 at the range-L peak                       ``l_peak_vds1_v``                       0.15 V        0.707   0.351    0.540
   Vdsat1 at the range-L peak                     ``l_peak_vdsat1_v``                     about 0.1 V   0.068   0.054    0.082
   drain of M1, Vds1 − Vdsat1                     ``l_peak_vds1_margin_v``                0.05 V        0.639   0.297    0.458
   X top, vdd − X less both Vsdsat, range H       ``h_x_top_margin_v``                    0.26 V        0.338   0.290    0.178
   X top, vdd − X less both Vsdsat, range L       ``l_x_top_margin_v``                    0.26 V        0.331   0.273    0.167
   M7, Vsd − Vsdsat                               ``x_top_m7_margin_v``                   positive      0.073   0.062    0.069
   M7 cascode, Vsd − Vsdsat                       ``x_top_m7_cascode_margin_v``           positive      0.257   0.211    0.098
   X bottom, X less both Vdsat, range H           ``h_x_bottom_margin_v``                 0.11 V        0.336   0.259    0.145
   X bottom, X less both Vdsat, range L           ``l_x_bottom_margin_v``                 0.11 V        0.332   0.261    0.142
   X sink device, Vds − Vdsat                     ``x_bottom_sink_margin_v``              positive      0.0440  0.0494   0.0439
   X sink cascode, Vds − Vdsat                    ``x_bottom_cascode_margin_v``           positive      0.288   0.210    0.098
   Z top, vdd − Z − Vsdsat16                      ``z_top_margin_v``                      0.25 V        0.465   0.377    0.315
   Z bottom, Z − Vdsat17                          ``z_bottom_margin_v``                   0.25 V        0.476   0.373    0.315
   resistor switch, nfet overdrive                ``switch_r_nfet_overdrive_v``           0.06 V        0.230   0.029    0.153
   resistor switch, pfet overdrive                ``switch_r_pfet_overdrive_v``           0.06 V        0.386   0.071    0.309
   resistor switch, on resistance (Ω)             ``switch_r_on_ohm``                                   81      355      207
   capacitor switch, nfet overdrive               ``switch_c_nfet_overdrive_v``           0.06 V        0.230   0.033    0.154
   capacitor switch, pfet overdrive               ``switch_c_pfet_overdrive_v``           0.06 V        0.387   0.067    0.308
   capacitor switch, on resistance (Ω)            ``switch_c_on_ohm``                                   69      292      163
   r_x at 1 kHz, range H (MΩ)                     ``r_x_h_mohm``                          8 MΩ          13.6    10.6     14.4
   r_x at 1 kHz, range L (MΩ)                     ``r_x_l_mohm``                                        4.56    3.50     4.79
   =============================================  ======================================  ============  ======  =======  ======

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

* At ss_hot the Y sink has 0.155 V of headroom over both Vdsat, against
  0.2 V, because the sink Vdsat is 0.202 V there against 0.169 V at tt. The
  ncas line places sink_a at 0.213 V (tt), 0.182 V (ss_cold) and 0.246 V
  (ss_hot), so every sink device sits 43 mV to 49 mV above its Vdsat, and so
  do the X sink devices, which share the line.
* At ss_hot the X top keeps 0.178 V in range H and 0.167 V in range L over
  both Vsdsat, against the 0.26 V planned for ss_cold. The high-R network
  swings X furthest at this corner, while the devices have their highest
  saturation voltages. M7 and the two cascodes still keep at least 62 mV at
  the plain 80 % peaks and the sinks at least 43 mV, and the next section
  adds the offset.
* The folding sinks of the Y amplifier sit 30 mV to 33 mV above their Vdsat.
  Their drains (fold_a, fold_b) follow the ncas line through the folding
  cascodes, at 0.201 V (tt), 0.165 V (ss_cold) and 0.232 V (ss_hot).
* At ss_cold the nfet of the resistor switch has 29 mV of overdrive and
  that of the capacitor switch 33 mV, below the planned 0.06 V. Their pfets
  have 71 mV and 67 mV. The on resistance reaches 355 Ω in series with the
  26.7 kΩ and 292 Ω at X. The plan sizes these devices near a W/L of 100
  and names no fall-back.

X window with the offset
~~~~~~~~~~~~~~~~~~~~~~~~

The offset at X is aimed at 60 mV at 3σ in range H, which is 0.75 µA of DC
current at Y. The same run repeats each 80 % peak with that current added to
it (i_Y = ±4.75 µA in range H, ±16.75 µA in range L) and taken from it
(±3.25 µA, ±15.25 µA), and prints Vds − Vdsat of M7, its cascode, the X
sink and its cascode of unit A in each case
(``h_x_top_offset_m7_margin_v``, ``h_x_bottom_offset_sink_cascode_margin_v``
and so on, with ``offset_against`` for the second case). The rule of the
plan is at least 25 mV on every one of these devices at ss_hot and ss_cold.
The run was made at every corner with

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_headroom --corner ff_hot --schematic

and the ``review`` target for the other three corners.

.. table:: X-path margins at the 80 % peak plus the 0.75 µA offset (review_headroom, schematic, V)

   ============================  =================================================  ======  =======  ======  ======
   end, device                   figure                                             tt      ss_cold  ss_hot  ff_hot
   ============================  =================================================  ======  =======  ======  ======
   range H, X at the top         ``h_x_top_offset_v``                               1.280   1.207    1.241   1.343
   range H top, M7               ``h_x_top_offset_m7_margin_v``                     0.075   0.064    0.069   0.080
   range H top, M7 cascode       ``h_x_top_offset_m7_cascode_margin_v``             0.199   0.159    0.037   0.262
   range H, X at the bottom      ``h_x_bottom_offset_v``                            0.523   0.388    0.371   0.663
   range H bottom, X sink        ``h_x_bottom_offset_sink_margin_v``                0.044   0.049    0.042   0.036
   range H bottom, sink cascode  ``h_x_bottom_offset_sink_cascode_margin_v``        0.232   0.145    0.033   0.335
   range L, X at the top         ``l_x_top_offset_v``                               1.236   1.171    1.196   1.295
   range L top, M7               ``l_x_top_offset_m7_margin_v``                     0.071   0.061    0.067   0.076
   range L top, M7 cascode       ``l_x_top_offset_m7_cascode_margin_v``             0.244   0.195    0.081   0.310
   range L, X at the bottom      ``l_x_bottom_offset_v``                            0.564   0.439    0.419   0.692
   range L bottom, X sink        ``l_x_bottom_offset_sink_margin_v``                0.044   0.049    0.044   0.036
   range L bottom, sink cascode  ``l_x_bottom_offset_sink_cascode_margin_v``        0.273   0.195    0.081   0.364
   ============================  =================================================  ======  =======  ======  ======

Every X-path device keeps at least 33 mV at ss_hot and ss_cold, and the
least margins are those of the two cascodes at ss_hot (37 mV at the top and
33 mV at the bottom in range H). M7 and the X sink hold their margin across
the corners, because pcasx and ncas come from diodes of the same device types
as they are. The X sink carries its 15 µA at every point of the swing, so its
margin is the one that ncas sets at each corner. With the offset taken from
the peak the cascodes gain about 0.13 V at ss_hot and M7 about 17 mV.

A scratch copy of ``thd_h`` and ``thd_l`` with a DC source of 0.75 µA added
from vrefy into y (``Iinject vrefy y dc 0.75u``, which moves X down, and the
opposite sign) gives the THD of each range with the offset in each direction,
on the schematic (sch.) and on the extracted core (ext.). Every case meets the
−45 dBc aim with at least 2.3 dB to spare.

.. table:: THD with 0.75 µA of DC current injected at Y (dBc)

   ======  =======  ==============  ==============  ==============  ==============
   range   corner   X down, sch.    X up, sch.      X down, ext.    X up, ext.
   ======  =======  ==============  ==============  ==============  ==============
   H       ss_hot   −48.4           −47.6           −47.8           −47.5
   H       ss_cold  −47.4           −49.4           −47.3           −49.5
   L       ss_hot   −50.6           −50.4           −50.3           −50.2
   L       ss_cold  −49.8           −50.0           −50.1           −50.2
   ======  =======  ==============  ==============  ==============  ==============

Before the sink line and the mirror cascodes were resized (design notes), the
same schematic runs gave −46.4 dBc and −42.9 dBc in range H at ss_hot, with the
M7 cascode and the X sink out of saturation at the offset peaks.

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
   M7 cascode                   ``vth_m7_cascode_v``                  0.541  0.743
   X sink unit                  ``vth_x_sink_v``                      0.526  0.613
   Y amplifier input pair       ``vth_y_pair_v``                      0.630  0.775
   follower N pair (MN1)        ``vth_mn1_v``                         0.584  0.638
   follower P pair (MP1)        ``vth_mp1_v``                         0.535  0.715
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

   ===============================  ========  ===========  ===========  ===========
   figure                           plan      tt           ss_cold      ss_hot
   ===============================  ========  ===========  ===========  ===========
   ``mirror_pole_h_hz``             5 MHz     5.41 MHz     7.11 MHz     5.08 MHz
   ``mirror_pole_l_hz``             5 MHz     5.58 MHz     7.37 MHz     5.25 MHz
   ``gain_1khz_h``                            1.0019       0.9998       1.0013
   ``gain_1khz_l``                            1.0019       0.9998       1.0013
   ``peaking_h_db``, ``_l_db``                0            0            0
   ===============================  ========  ===========  ===========  ===========

The pole is above the 5 MHz of the THD budget at all three corners, lowest at
ss_hot, and is nearly the same in both ranges, as the unit mirror intends. The
response shows no peaking. The model bench fits a first-order pole to the same transfer on the
extracted core at every corner (mirror_pole_h and mirror_pole_l, own rows of at
least 3 MHz); that fit spans 10 kHz to 3 MHz and reads lower than the -3 dB
point here, 4.0 MHz at tt and 3.3 MHz at ff_hot, because the cascode and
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
3.6 mV at ss_cold, 4.4 mV at ss_hot and 2.6 mV at ff_hot (extracted core),
which is the 100 kHz tracking error of the follower loop at full swing. The
5 mV band therefore leaves little room at ss_hot. With the 1 ms ramp, Z is already within 5 mV of X
before the ramp ends in every case.

Crossings
---------

``make crossings`` runs ``review/crossings.toml`` with ``--only spec``: one
short bench for each block, on the extracted core, at the crossings that the
specification's ranges allow. Each row holds the specification's limit, or the
own row's limit for pole_switch and startup_settle. All nine rows were met at
all four crossings, so no block was changed. The table is from the run after
the sink line and the mirror cascodes were resized for the X window (design
notes).

.. table:: Crossings (make crossings, extracted core)

   ====================  ============================  ===========================  ===================================  ====================================
   Figure                ss, −40 °C, 1.98 V, high R C   ff, 85 °C, 1.62 V, low R C   ss, 27 °C, 1.8 V, low R C            ff, 27 °C, 1.8 V, high R C
   ====================  ============================  ===========================  ===================================  ====================================
   \|Z_Y\| (Ohm)         49.4                          79.2                         58.2                                 72.5
   pm_ycg (deg)          82.3                          82.2                         81.7                                 83.1
   beta error (%)        0.078                         0.110                        0.043                                0.159
   buffer (MHz)          21.6                          14.7                         17.5                                 14.3
   pm_follower (deg)     84.7                          70.1                         69.4                                 84.8
   pole_switch (%)       0.30                          0.76                         0.09                                 0.24
   thd_h (dBc)           −53.6                         −50.9                        −53.5                                −52.1
   thd_l (dBc)           −54.7                         −50.9                        −54.8                                −52.4
   startup_settle (µs)   1.63                          1.59                         1.50                                 1.70
   ====================  ============================  ===========================  ===================================  ====================================

The margins of R18 (sink devices 43 mV to 49 mV above their saturation
voltage, 0.155 V across the Y sink at ss_hot, 29 mV to 33 mV of overdrive on
the nfet halves of the range switches at ss_cold) break no row at these
crossings, at the four locked corners, or in the 30-sample THD run at ss_cold
(thd_h_mismatch). The fast and hot corner at 1.62 V is the worst crossing for
THD in both ranges (−50.9 dBc in each). Start-up takes 1.5 µs to 1.7 µs at the
crossings, against 0.6 µs to 0.9 µs before the resize.

Offset of Z
-----------

``offset`` prints Z − vmid from an operating point in each range with no
signal. Over 30 fixed-seed samples at tt on the extracted core
(``signoff sim signoff/bomvey.toml offset --corner tt --samples 30``):

.. table:: DC offset of Z from vmid (offset, 30 samples, tt, extracted core)

   =======  =========  =========  ===================
   Range    Mean (mV)  σ (mV)     Mean ± 3σ (mV)
   =======  =========  =========  ===================
   H        2.3        31.5       −92.1 to 96.7
   L        −0.6       9.1        −27.9 to 26.8
   =======  =========  =========  ===================

The range-H figure is three times the plan's estimate of 30 mV at 3σ. It is
the mismatch between the mirror output current and the X sink current
(σ about 0.4 µA of 15 µA) times the 80 kOhm gain resistor. At ss_cold it
takes up to 0.1 V of the 0.27 V left between the top of the X swing and the
limits of M7 and its cascode, and the 30-sample THD run there (thd_h_mismatch,
extracted core) stays at −43.8 dBc or better. At ss_hot, where the swing is
largest, 30 samples of thd_h on the extracted core read −50.5 dBc to −46.0 dBc
(σ 0.96 dB) with
``signoff sim signoff/bomvey.toml thd_h --corner ss_hot --samples 30``.
The table is from a run after the sink line and the mirror cascodes were
resized for the X window. That change renumbers the extracted devices, so each
seed now draws its mismatch onto other devices than before, and the samples
are not the same samples as in earlier runs.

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
