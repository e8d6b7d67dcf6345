Design review runs
==================

Four testbenches in ``review/`` check the schematic of the conveyor against
the design's own headroom targets and budgets and against findings R1, R3, R4,
R5 and R11 of the design review. Each is run at tt (1.8 V, 27 °C), ss_cold
(1.62 V, −40 °C, high R and C) and ss_hot (1.62 V, 85 °C, high R and C).
The sections "Headroom", "Mirror pole", "Powered-down operating point" and
"Crossings" were run on the cells committed with this document, as were
"Follower under mismatch", "THD under mismatch" and "Bias currents of the
pair" where they say so. The follower sweep, offset sensitivity and
output-stage current sensitivity decks were run again by ``make review`` on
these cells, but their tables below were not brought up to date and remain
records of the earlier cells named in each section. The section "Start-up" was run on the two-range design and "Capacitor
switches of the thermometer" on the three-range cells before the section
capacitors were returned to vmid, and neither has been run again. The review
figures were produced on the schematic by

.. code-block:: sh

   make review

which runs

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_follower_sweep --corner tt --schematic
   signoff sim signoff/bomvey.toml review_headroom --corner tt --schematic
   signoff sim signoff/bomvey.toml review_mirror_pole --corner tt --schematic
   signoff sim signoff/bomvey.toml review_offset_sensitivity --corner tt --schematic

and the same four commands with ``--corner ss_cold`` and ``--corner ss_hot``,
and keeps each output in ``build/review/<bench>_<corner>.txt``. All twelve
runs completed without an ngspice error. The follower sweep table holds tt
and ss_cold, and the follower figures, headroom and mirror pole tables hold
ss_hot as well. The later sections name their own command and view.

Every deck drives the conveyor from the bench surroundings of the locked
benches. Currents are taken into each port, so a mixer current of
i_Y = −16 µA in range L gives M1 its largest current (about 61 µA, against
28 µA to 30 µA at +16 µA). Vdsat is the BSIM4 operating-point value of the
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
   +450        12.96    12.62    −1.38    −1.60    7.99     7.65     7.99     0.045
   ==========  =======  =======  =======  =======  =======  =======  =======  =======

.. table:: Follower figures against target (review_follower_sweep, schematic)

   ==========================================  ===========================  ==================  ==================  ==================
   figure                                      target                       tt                  ss_cold             ss_hot
   ==========================================  ===========================  ==================  ==================  ==================
   ``i16_min_ua``, ``i17_min_ua``              never off, floor 2 to 5 µA   12.75 µA            11.38 µA            12.17 µA
   ``tracking_min_mv``, ``tracking_max_mv``                                 −1.16 to +0.29 mV   −1.15 to −0.35 mV   −1.22 to −0.15 mV
   ``n_pair_alive_from_v``                     about 0.69 V                 0.450 V or less     0.518 V             0.417 V
   ``p_pair_alive_to_v``                       about 0.78 V                 1.35 V or more      1.058 V             1.26 V or more
   ``pair_overlap_mv``                         at least 50 mV (about 90)    900 mV or more      541 mV              843 mV or more
   ==========================================  ===========================  ==================  ==================  ==================

The tracking figures are the extremes of Z − X with X within ±320 mV of vmid.

Neither output device turns off anywhere in the sweep. I16 and I17 stay at
the balanced current set by the replica references (about 11.4 µA to
13.1 µA), including the ss_cold points where one pair has dropped out, well
above the floor of the target. At ss_cold the N pair is alive from 0.518 V and
the P pair up to 1.058 V, both beyond the 0.69 V and 0.78 V targets, and the
two overlap by 541 mV, so the native N pair named as the fall-back is not
needed. At tt both pairs are still alive at the ends of the sweep. The N pair
holds 4.39 µA of its 7.60 µA at −450 mV and the P pair 7.99 µA of its 8.65 µA
at +450 mV, so both edges and the overlap at tt are bounds. At ss_hot the P
pair still holds 6.14 µA of its 8.58 µA at +450 mV, so its edge and the
overlap are bounds there too.

Headroom
--------

``review/headroom.sp`` takes operating points of ``bomvey`` at rest and with a
DC mixer current at the 80 % peaks (±4 µA in range H, ±16 µA in range L). With
80 kΩ and 20 kΩ the peaks place X at +318 mV and −319 mV from vmid in range H
and at +319 mV and −320 mV in range L at tt. The high-R network moves them to
+337 mV and −353 mV in range H and to +345 mV and −352 mV in range L at
ss_cold, and to +364 mV and −371 mV in range H and +368 mV and −372 mV in
range L at ss_hot. The output resistance at X is taken on a separate ``core``
instance with the network removed, rtap and ctap loaded with 1 fF, and X held
at vdd/2 by a source with 1 V of AC, as r_x = 1/\|I(x)\| at 1 kHz. A figure
named without its h\_ or l\_ prefix is the worse of the two ranges, except
that the ``ysink_...`` and ``fold_...`` figures are those of range H at rest.
The range-L Y sink figures of the same run differ from them by less than 1 mV.

.. table:: Headroom against target (review_headroom, schematic)

   =============================================  ======================================  ============  ======  =======  ======
   row                                            figure                                  target        tt      ss_cold  ss_hot
   =============================================  ======================================  ============  ======  =======  ======
   Y sink, V(y) less both Vdsat                   ``ysink_margin_v``                      0.2 V         0.202   0.256    0.157
   Y sink device, Vds − Vdsat                     ``ysink_device_margin_v``               positive      0.0430  0.0499   0.0454
   Y sink cascode, Vds − Vdsat                    ``ysink_cascode_margin_v``              positive      0.159   0.207    0.111
   folding sinks, Vds − Vdsat                     ``fold_a_sink_margin_v``, ``fold_b_``   positive      0.0312  0.0337   0.0312
   gate of M1 at the range-L peak                 ``l_peak_g1_v``                         1.2 V         1.172   1.234    1.156
   folded-cascode output limit                    ``l_peak_g1_limit_v``                   1.32 V        1.456   1.357    1.255
   gate of M1, margin in range L                  ``l_peak_g1_margin_v``                  0.12 V        0.284   0.123    0.100
   gate of M1, margin in range H                  ``h_peak_g1_margin_v``                  0.12 V        0.338   0.169    0.160
   Vsg6 at the range-L peak                       ``l_peak_vsg6_v``                       1.02 V        0.689   0.857    0.678
   Vds1 at the range-L peak                       ``l_peak_vds1_v``                       0.15 V        0.660   0.312    0.490
   Vdsat1 at the range-L peak                     ``l_peak_vdsat1_v``                     about 0.1 V   0.068   0.054    0.082
   drain of M1, Vds1 − Vdsat1                     ``l_peak_vds1_margin_v``                0.05 V        0.592   0.258    0.408
   X top, vdd − X less both Vsdsat, range H       ``h_x_top_margin_v``                    0.26 V        0.297   0.254    0.136
   X top, vdd − X less both Vsdsat, range L       ``l_x_top_margin_v``                    0.26 V        0.287   0.238    0.122
   M7, Vsd − Vsdsat                               ``x_top_m7_margin_v``                   positive      0.037   0.033    0.032
   M7 cascode, Vsd − Vsdsat                       ``x_top_m7_cascode_margin_v``           positive      0.250   0.204    0.090
   X bottom, X less both Vdsat, range H           ``h_x_bottom_margin_v``                 0.11 V        0.334   0.264    0.147
   X bottom, X less both Vdsat, range L           ``l_x_bottom_margin_v``                 0.11 V        0.331   0.263    0.144
   X sink device, Vds − Vdsat                     ``x_bottom_sink_margin_v``              positive      0.0440  0.0499   0.0452
   X sink cascode, Vds − Vdsat                    ``x_bottom_cascode_margin_v``           positive      0.287   0.213    0.099
   Z top, vdd − Z − Vsdsat16                      ``z_top_margin_v``                      0.25 V        0.463   0.376    0.315
   Z bottom, Z − Vdsat17                          ``z_bottom_margin_v``                   0.25 V        0.476   0.376    0.315
   resistor switch, nfet overdrive                ``switch_r_nfet_overdrive_v``           0.06 V        0.230   0.029    0.152
   resistor switch, pfet overdrive                ``switch_r_pfet_overdrive_v``           0.06 V        0.386   0.071    0.309
   resistor switch, on resistance (Ω)             ``switch_r_on_ohm``                                   122     535      311
   capacitor switch, nfet overdrive               ``switch_c_nfet_overdrive_v``           0.06 V        0.230   0.028    0.152
   capacitor switch, pfet overdrive               ``switch_c_pfet_overdrive_v``           0.06 V        0.386   0.070    0.308
   capacitor switch, on resistance (Ω)            ``switch_c_on_ohm``                                   244     1084     625
   r_x at 1 kHz, range H (MΩ)                     ``r_x_h_mohm``                          8 MΩ          9.6     7.6      10.2
   r_x at 1 kHz, range L (MΩ)                     ``r_x_l_mohm``                                        3.20    2.51     3.41
   =============================================  ======================================  ============  ======  =======  ======

The figures are in volts unless the row says otherwise. The target column
holds the margin targeted at ss_cold, the 50 mV drain margin below which M1
would move to an isolated p-well or the mirror unit would grow, and the 8 MΩ
of r_x that the THD budget assumes. The switch rows hold the lower end of the
0.06 V to 0.16 V overdrive target.

The drain of M1 keeps 0.258 V at the range-L peak at ss_cold, far above the
50 mV threshold, so neither fall-back for M1 is needed. Vsg6 is 0.16 V below
its 1.02 V budget, mainly because the lvt PMOS threshold at ss_cold is lower
than estimated (see below). M6 keeps 38 mV to 48 mV over its Vsdsat at the
peaks of both ranges at all three corners (``h_peak_m6_a_margin_v``,
``l_peak_m6_a_margin_v``, ``l_peak_m6_c_margin_v``), and its cascode at least
0.31 V.

The following margins are below target.

* At ss_hot the Y sink has 0.157 V of headroom over both Vdsat, against
  0.2 V, because the sink Vdsat is 0.201 V there against 0.169 V at tt. The
  ncas line places sink_a at 0.213 V (tt), 0.182 V (ss_cold) and 0.246 V
  (ss_hot), so every sink device sits 43 mV to 49 mV above its Vdsat, and so
  do the X sink devices, which share the line.
* At ss_hot the X top keeps 0.136 V in range H and 0.122 V in range L over
  both Vsdsat, against the 0.26 V targeted at ss_cold, and at ss_cold 0.254 V
  and 0.238 V. The high-R network swings X furthest at ss_hot, while the
  devices have their highest saturation voltages, and the mirror units now
  run at a higher overdrive for their pole (doc/design_notes.rst). M7 keeps
  at least 32 mV and its cascode at least 90 mV at the plain 80 % peaks, the
  sinks at least 43 mV, and the next section adds the offset.
* At ss_hot the gate of M1 reaches 1.156 V at the range-L peak, 0.100 V below
  the 1.255 V output limit of the folded cascode, against the 0.12 V targeted
  at ss_cold. At ss_cold it keeps 0.123 V.
* The folding sinks of the Y amplifier sit 31 mV to 37 mV above their Vdsat.
  Their drains (fold_a, fold_b) follow the ncas line through the folding
  cascodes, at 0.201 V (tt), 0.165 V (ss_cold) and 0.232 V (ss_hot).
* At ss_cold the nfet of the range-L resistor switch has 29 mV of overdrive and
  that of the range-L capacitor switch 28 mV, below the 0.06 V target. Their
  pfets have 71 mV and 70 mV. Both switches sit at vmid. The on resistance
  reaches 535 Ω in series with the 26.7 kΩ and 1084 Ω in series with the
  4 pF capacitor, whose zero then lies near 37 MHz.

X window with the offset
~~~~~~~~~~~~~~~~~~~~~~~~

The offset at X is targeted at 60 mV at 3σ in range H, which is 0.75 µA of DC
current at Y. The same run repeats each 80 % peak with that current added to
it (i_Y = ±4.75 µA in range H, ±16.75 µA in range L) and taken from it
(±3.25 µA, ±15.25 µA), and prints Vds − Vdsat of M7, its cascode, the X
sink and its cascode of unit A in each case
(``h_x_top_offset_m7_margin_v``, ``h_x_bottom_offset_sink_cascode_margin_v``
and so on, with ``offset_against`` for the second case). The target is at
least 25 mV on every one of these devices at ss_hot and ss_cold. The ff_hot
column comes from

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_headroom --corner ff_hot --schematic

and the other three from the ``review`` target.

.. table:: X-path margins at the 80 % peak plus the 0.75 µA offset (review_headroom, schematic, V)

   ============================  =================================================  ======  =======  ======  ======
   end, device                   figure                                             tt      ss_cold  ss_hot  ff_hot
   ============================  =================================================  ======  =======  ======  ======
   range H, X at the top         ``h_x_top_offset_v``                               1.276   1.207    1.235   1.334
   range H top, M7               ``h_x_top_offset_m7_margin_v``                     0.040   0.036    0.033   0.039
   range H top, M7 cascode       ``h_x_top_offset_m7_cascode_margin_v``             0.193   0.151    0.032   0.259
   range H, X at the bottom      ``h_x_bottom_offset_v``                            0.522   0.392    0.372   0.655
   range H bottom, X sink        ``h_x_bottom_offset_sink_margin_v``                0.044   0.049    0.043   0.035
   range H bottom, sink cascode  ``h_x_bottom_offset_sink_cascode_margin_v``        0.231   0.150    0.034   0.327
   range L, X at the top         ``l_x_top_offset_v``                               1.234   1.170    1.193   1.293
   range L top, M7               ``l_x_top_offset_m7_margin_v``                     0.035   0.031    0.030   0.033
   range L top, M7 cascode       ``l_x_top_offset_m7_cascode_margin_v``             0.236   0.189    0.074   0.300
   range L, X at the bottom      ``l_x_bottom_offset_v``                            0.563   0.440    0.420   0.690
   range L bottom, X sink        ``l_x_bottom_offset_sink_margin_v``                0.044   0.050    0.045   0.035
   range L bottom, sink cascode  ``l_x_bottom_offset_sink_cascode_margin_v``        0.272   0.197    0.082   0.361
   ============================  =================================================  ======  =======  ======  ======

Every X-path device keeps at least 29.7 mV at ss_hot and 31.4 mV at ss_cold.
The least margins are those of M7 in range L at ss_hot (29.7 mV) and of the
M7 cascode and the sink cascode in range H at ss_hot (32.3 mV and 34.0 mV).
The pcasx diode splits the top of the window evenly between M7 and its
cascode at ss_hot. M7 and the X sink hold their margin across the corners,
because pcasx and ncas come from diodes of the same device types as they are.
The X sink carries its 15 µA at every point of the swing, so its margin is the
one that ncas sets at each corner. With the offset taken from the peak the
cascodes gain about 0.13 V at ss_hot.

``thd_h_offset``, ``thd_m_offset`` and ``thd_l_offset`` run the THD bench
with a DC source of 0.75 µA from vrefy into y (``inject`` = 0.75u, which moves
X down) and out of y (``inject`` = −0.75u, X up). The table comes from the
rows thd_h_offset, thd_m_offset and thd_l_offset of
``signoff run signoff/bomvey.toml`` on the extracted core and network. Every
case meets the −40 dBc rows, with at least 2.8 dB to spare, and all but one
meet the −45 dBc aim. The one that misses it is range H at ss_hot with X up
(−42.8 dBc), where M7 and its cascode keep about 32 mV each.

.. table:: THD with 0.75 µA of DC current injected at Y (thd_h_offset, thd_m_offset, thd_l_offset, extracted core and network, dBc)

   ======  =======  ========  ======
   range   corner   X down    X up
   ======  =======  ========  ======
   H       tt       −54.3     −50.9
   H       ss_cold  −49.4     −46.3
   H       ss_hot   −50.8     −42.8
   H       ff_hot   −56.9     −54.9
   M       tt       −53.9     −52.1
   M       ss_cold  −50.4     −48.0
   M       ss_hot   −50.2     −45.8
   M       ff_hot   −57.5     −56.2
   L       tt       −53.3     −52.4
   L       ss_cold  −50.1     −48.7
   L       ss_hot   −49.2     −47.1
   L       ff_hot   −56.7     −56.3
   ======  =======  ========  ======

With the first mirror (700 µm² units, 160 µm cascodes) the worst case was
−47.7 dBc, range H at ss_hot with X up. The faster mirror spends that margin
on its overdrive.

Device thresholds
~~~~~~~~~~~~~~~~~

The same run reads ``@m...[vth]`` of the devices in the circuit and of four
reference devices (W = 7 µm, L = 8 µm, zero body bias, \|Vds\| = 0.1 V). The
design's estimates start from the kit's ss values at 27 °C and add 70 mV to
130 mV for −40 °C.

.. table:: Thresholds in volts (review_headroom, schematic)

   ===========================  ====================================  =====  =======  ===================
   device                       figure                                tt     ss_cold  estimate, ss 27 °C
   ===========================  ====================================  =====  =======  ===================
   reference nfet_01v8          ``vth_nfet_01v8_ref_v``               0.526  0.610    0.56
   reference nfet_01v8_lvt      ``vth_nfet_01v8_lvt_ref_v``           0.428  0.503    0.45
   reference pfet_01v8          ``vth_pfet_01v8_ref_v``               1.056  1.165    1.08
   reference pfet_01v8_lvt      ``vth_pfet_01v8_lvt_ref_v``           0.460  0.683    0.74
   M1 (source at Y)             ``vth_m1_v``                          0.718  0.792
   M6                           ``vth_m6_v``                          0.452  0.673
   M7 cascode                   ``vth_m7_cascode_v``                  0.541  0.743
   X sink unit                  ``vth_x_sink_v``                      0.526  0.613
   Y amplifier input pair       ``vth_y_pair_v``                      0.647  0.791
   follower N pair (MN1)        ``vth_mn1_v``                         0.583  0.639
   follower P pair (MP1)        ``vth_mp1_v``                         0.536  0.714
   M16                          ``vth_m16_v``                         0.472  0.689
   M17                          ``vth_m17_v``                         0.489  0.569
   ===========================  ====================================  =====  =======  ===================

At ss_cold the nfet_01v8 and nfet_01v8_lvt references come out about 20 mV
below the low end of the cold estimate (0.63 V and 0.52 V), and the
pfet_01v8 reference lies inside it (1.15 V to 1.21 V). The pfet_01v8_lvt
reference is 0.683 V, below even the 27 °C estimate and 0.13 V to 0.19 V
below its cold estimate. This device type sets M6, M7, M16 and the follower P
pair, which is why Vsg6 and the P-pair range both come out better than
estimated.

Mirror pole
-----------

``review/mirror_pole.sp`` holds X at vdd/2 through an ammeter on a ``core``
instance with the network removed and drives an AC current into the mixer
node. A second ammeter in series with Y gives the current that enters the
port. The pole is the frequency at which \|I(X)/I(Y)\| has fallen 3 dB from
its value at 1 kHz.

.. table:: Current gain from Y to X (review_mirror_pole, schematic)

   ===============================  ========  ===========  ===========  ===========
   figure                           target    tt           ss_cold      ss_hot
   ===============================  ========  ===========  ===========  ===========
   ``mirror_pole_h_hz``             5 MHz     12.6 MHz     15.8 MHz     11.8 MHz
   ``mirror_pole_l_hz``             5 MHz     13.1 MHz     16.7 MHz     12.4 MHz
   ``gain_1khz_h``                            1.0027       0.9991       1.0016
   ``gain_1khz_l``                            1.0027       0.9991       1.0016
   ``peaking_h_db``, ``_l_db``                0            0            0
   ===============================  ========  ===========  ===========  ===========

The pole is far above the 5 MHz of the THD budget at all three corners, lowest
at ss_hot, and nearly the same in all ranges, as the unit mirror intends. The
response shows no peaking. The model bench fits a first-order pole to the same
transfer on the extracted core (mirror_pole_h, mirror_pole_m and mirror_pole_l,
own rows of at least 3 MHz at every corner, and mirror_pole_typical, the lowest
of the three at tt, of at least 7 MHz). That fit spans 10 kHz to 3 MHz and
reads lower than the −3 dB point here, because the cascode and Y-port poles
above it add phase inside the band. On the extraction it reads as follows
(``signoff run signoff/bomvey.toml``).

.. table:: Fitted mirror pole (model bench, extracted core and network, MHz)

   =======  =======  =======  =======
   corner   range H  range M  range L
   =======  =======  =======  =======
   tt       8.08     8.74     8.89
   ss_cold  10.22    11.23    11.47
   ss_hot   7.50     8.13     8.28
   ff_hot   6.90     7.40     7.50
   =======  =======  =======  =======

With the first mirror (700 µm² units) the same fit read 3.98 MHz in range H at
tt and 3.32 MHz at ff_hot, and the −3 dB point here 5.52 MHz at tt.

Follower under mismatch
-----------------------

The output-stage current is read through an ammeter on vddz, the source of M16,
so the same bench runs on the extracted core. ``make mismatch`` runs
``loop_follower`` with 300 fixed-seed samples at tt and at ss_cold on the
extracted core and lists the samples (sample N runs with ngspice seed N) with
the lowest current, the lowest phase margin and the highest current. The
nominal currents without mismatch are 13.8 µA at tt and 12.7 µA at ss_cold
(extracted core and network), both with the pair's bias chain. The figures
below are from the run on the current cells, with the fast mirror; the run before the bias chain
read 10.88 µA to 16.71 µA at tt and 9.43 µA to 16.07 µA at ss_cold, with at
least 65.9 deg of margin. The windows of the own rows were set from the 13.0 µA and
12.4 µA of the first schematic and are unchanged.

.. table:: Output-stage current and follower phase margin over 300 samples (make mismatch, extracted core)

   =======  ==============  ======================  =======================  ==================  ======================
   Corner   Current (µA)    Lowest-current samples  Highest-current samples  Phase margin (deg)  Lowest-margin samples
   =======  ==============  ======================  =======================  ==================  ======================
   tt       10.81 to 16.54  117 (10.81), 126, 135   1 (16.54), 139, 73       66.4 to 74.5        126 (66.4), 54, 117
   ss_cold  9.38 to 15.82   117 (9.38), 126, 135    1 (15.82), 73, 139       74.5 to 83.3        126 (74.5), 54, 117
   =======  ==============  ======================  =======================  ==================  ======================

The current has 1.03 µA σ at tt and 1.17 µA σ at ss_cold (this run, with the fast mirror), against 6.3 µA to
19.1 µA at ss_cold before the OTA loads and the p pair were enlarged (design
notes). Every sample lies within ×0.74 to ×1.25 of the 12.7 µA nominal current
at ss_cold (measured before the mirror change, not measured again), well inside
both windows, and the lowest margin belongs to the lowest
currents, as R14 predicts. Each layout change renumbers the extracted devices,
so a seed draws its mismatch onto other devices from one layout to the next,
and these sample numbers do not match those of earlier records.

Output-stage current sensitivity
--------------------------------

``review_current_sensitivity`` shifts the threshold of each follower device
in turn by its own σ (the kit's matching coefficient over the square root of
its area) and prints the change of the output-stage current, by group and as
a root sum of squares. It runs on the schematic, because the extracted core
renumbers its devices, with X at mid-rail in range H.

.. code-block:: sh

   signoff sim signoff/bomvey.toml review_current_sensitivity --corner ss_cold --schematic

.. table:: One-σ contributions to the output-stage current (review_current_sensitivity, schematic, µA)

   =============================  ==================  =======  =======  =======
   Group                          ss_cold, earlier    tt       ss_cold  ss_hot
   =============================  ==================  =======  =======  =======
   n pair (XMN1, XMN2)            0.83                0.57     0.66     0.50
   p pair (XMP1, XMP2)            1.09                0.53     0.62     0.47
   n load (XMN3, XMN4)            1.08                0.22     0.28     0.21
   p load (XMP3, XMP4)            1.74                0.25     0.33     0.22
   n replica (XMNR)               0.26                0.26     0.29     0.24
   p replica (XMPR)               0.38                0.35     0.40     0.30
   output devices M16, M17        0.25                0.23     0.26     0.20
   root sum of squares            2.52 (20.2 %)       0.98     1.15     0.87
   nominal current                12.47               13.81    13.08    13.56
   =============================  ==================  =======  =======  =======

The earlier column is the follower before the change (4 um by 1 um and 2 um by
1 um loads, a 60 um p pair, 25 kOhm gain resistors), run with the same deck on
those cells. At tt the earlier follower gave 2.00 µA (15.3 %). The tails and
reference sinks add less than 0.14 µA each.

THD under mismatch
------------------

``make mismatch`` also runs ``thd_h`` with 300 fixed-seed samples at ss_hot,
and ``thd_h`` and ``thd_l`` with 300 samples at ss_cold, on the extracted
core and network, and lists the worst samples with HD2, HD3 and the output-stage current
of the same seed in the ss_cold run of ``loop_follower``.

.. table:: thd_dbc over 300 samples (make mismatch, extracted core and network)

   =================  ==============  ======  =============================
   Bench and corner   Range (dBc)     σ (dB)  First mirror, range (dBc)
   =================  ==============  ======  =============================
   thd_h, ss_hot      −52.9 to −43.7  1.57    −51.8 to −49.0
   thd_h, ss_cold     −54.4 to −43.8  2.17    −55.4 to −46.2
   thd_l, ss_cold     −56.5 to −44.2  2.26    −57.2 to −47.1
   =================  ==============  ======  =============================

.. table:: Worst samples (make mismatch, extracted core and network, THD, HD2 and HD3 in dBc)

   ================  ======  ======================  ===========================
   Bench, corner     Sample  THD, HD2, HD3           Output-stage current, ss_cold
   ================  ======  ======================  ===========================
   thd_h, ss_hot     39      −43.7, −44.2, −54.0     12.60 µA
   thd_h, ss_hot     57      −44.1, −44.7, −54.5     13.12 µA
   thd_h, ss_hot     70      −44.2, −44.8, −54.0     12.86 µA
   thd_h, ss_cold    182     −43.8, −44.0, −59.2     14.73 µA
   thd_h, ss_cold    200     −44.1, −44.5, −56.4     11.95 µA
   thd_h, ss_cold    239     −44.3, −44.8, −54.4     11.27 µA
   thd_l, ss_cold    208     −44.2, −44.6, −56.5     12.03 µA
   thd_l, ss_cold    148     −44.9, −45.2, −58.4     12.90 µA
   thd_l, ss_cold    282     −45.1, −45.3, −60.7     12.73 µA
   ================  ======  ======================  ===========================

The figures come from ``make mismatch`` on the cells committed with this
document; the last column of the first table is the same command on the first
mirror (700 µm² units, 160 µm cascodes). Every sample meets the −40 dBc rows,
with 3.7 dB to spare at worst, but the tail has moved by 3 dB to 5 dB and now
misses the −45 dBc aim of the THD budget in a few percent of the samples. HD2
sets the tail, and HD3 reaches −54.0 dBc in range H at ss_hot. The faster
mirror leaves M7 and its cascode about 32 mV each at the top of the X window at
ss_hot (Headroom), so a sample whose offset moves X up brings them nearer their
saturation voltage, and the output resistance at X then moves with the swing.
The worst samples do not follow the output-stage current, which spans the
window (11.3 µA to 14.7 µA among them). Sample 182 is among the worst of both
ranges at ss_cold. Beta over 300 samples at ss_cold reads −1.82 % to +1.48 %
at mean and 3 sigma (σ 0.55 %, ``make mismatch``), inside the ±2 % of the
beta row, which the sign-off judges at tt.

Start-up
--------

``startup`` ramps the supply from 0 V in 5 µs and in 1 ms, in each range,
with the mixer signal at 80 % of full scale, and prints the time after the end
of the ramp from which Z stays within 5 mV of X, and the largest \|Z − X\| over
the last two periods. The own row startup_settle holds the time to 10 µs at
every corner. On the extracted core
(``signoff sim signoff/bomvey.toml startup --corner tt`` and the other three
corners) the worst time is 1.70 µs at tt, 2.53 µs at ss_cold, 2.16 µs at
ss_hot and 1.03 µs at ff_hot, each in range L with the 5 µs ramp. The
tracking error over the last two periods is 3.2 mV at tt, 3.6 mV at ss_cold,
4.4 mV at ss_hot and 2.6 mV at ff_hot, which is the 100 kHz tracking error of
the follower loop at full swing. The 5 mV band therefore leaves little room at
ss_hot. With the 1 ms ramp, Z is already within 5 mV of X before the ramp ends
in every case.

Crossings
---------

``make crossings`` runs ``review/crossings.toml`` with ``--only spec`` on the
extracted core and network: a short bench of each block, THD at 1 MHz in every
range, the model bench and the two power-down rows, at four crossings of the
specification's ranges and at the skewed process corners fs and sf at −40 °C
and 85 °C and at 1.62 V (high R and C) and 1.98 V (low R and C). Each row holds
the specification's limit, or the own row's limit where the specification has
none. Sixteen of the eighteen rows were met at all twelve corners. Two missed
at fs_hot_low_supply, and both stand in signoff/pending:

* startup_settle read 40.1 µs against 10 µs. X settles within 1.2 µs, but Z
  stays 5.75 mV from X at the 80 % swing of 100 kHz, above the 5 mV band of the
  row, so it never counts as settled. The same tracking error is 4.39 mV at
  ss_hot. It is the follower's error at full swing, which the mirror change
  does not reach, and it has not been mended for the skewed corners.
* thd_1mhz_h read −39.48 dBc against −40 dBc, from the Y port's impedance
  against the mixer and from the mirror pole at that corner. Every bench feeds
  ibias 1 µA in parallel with 10 MΩ returned to vdd, about 0.1 µA more than
  1 µA. With exactly 1 µA into ibias, ranges H and L both fail at
  fs_hot_low_supply and fs_hot_high_supply. With that resistor raised to
  100 MΩ (about 1.01 µA), ``signoff sim`` of thd_1mhz_h and thd_1mhz_l on the
  extracted core and network read −38.27 dBc and −38.90 dBc at
  fs_hot_low_supply and −38.93 dBc and −38.93 dBc at fs_hot_high_supply, and
  the range-H bench of signoff/bomvey.toml read −39.997 dBc at ss_hot, just
  above the limit, and −40.02 dBc at ff_hot, just within it.

.. list-table:: Block rows at the crossings (make crossings, extracted core and network)
   :header-rows: 1

   * - Corner
     - \|Z_Y\| (Ohm)
     - pm_ycg (deg)
     - beta (%)
     - buffer (MHz)
     - pm_follower (deg)
     - pole_switch (%)
     - thd_h (dBc)
     - thd_m (dBc)
     - thd_l (dBc)
     - startup (µs)
   * - ss_cold_high_supply
     - 21.9
     - 58.8
     - 0.15
     - 18.3
     - 78.9
     - 0.20
     - −50.8
     - −50.9
     - −50.9
     - 5.12
   * - ff_hot_low_supply
     - 33.6
     - 56.2
     - 0.31
     - 13.9
     - 62.8
     - 0.25
     - −52.6
     - −52.9
     - −52.8
     - 4.80
   * - ss_low_passives
     - 25.6
     - 56.3
     - 0.12
     - 16.4
     - 62.8
     - 0.13
     - −54.0
     - −54.2
     - −54.0
     - 4.84
   * - ff_high_passives
     - 30.9
     - 59.1
     - 0.32
     - 14.1
     - 77.7
     - 0.23
     - −51.6
     - −51.8
     - −51.7
     - 5.12
   * - fs_cold_low_supply
     - 25.3
     - 57.7
     - 0.14
     - 10.0
     - 79.0
     - 0.20
     - −50.2
     - −50.6
     - −50.6
     - 5.24
   * - fs_cold_high_supply
     - 18.2
     - 52.9
     - 0.38
     - 18.6
     - 66.5
     - 0.19
     - −56.4
     - −56.7
     - −56.7
     - 4.76
   * - fs_hot_low_supply
     - 40.5
     - 59.3
     - 0.29
     - 10.5
     - 75.8
     - 0.38
     - −46.7
     - −46.8
     - −47.0
     - 40.10
   * - fs_hot_high_supply
     - 29.9
     - 54.9
     - 0.50
     - 14.7
     - 62.7
     - 0.32
     - −56.7
     - −57.6
     - −56.4
     - 4.84
   * - sf_cold_low_supply
     - 26.0
     - 61.0
     - −0.25
     - 8.7
     - 80.3
     - 0.15
     - −47.7
     - −47.8
     - −47.5
     - 5.12
   * - sf_cold_high_supply
     - 18.4
     - 55.5
     - 0.08
     - 20.6
     - 67.5
     - 0.13
     - −52.5
     - −52.5
     - −52.4
     - 4.64
   * - sf_hot_low_supply
     - 39.9
     - 61.3
     - 0.03
     - 12.3
     - 75.7
     - 0.24
     - −48.2
     - −48.3
     - −48.2
     - 5.16
   * - sf_hot_high_supply
     - 29.4
     - 56.5
     - 0.28
     - 16.0
     - 62.8
     - 0.16
     - −54.9
     - −55.2
     - −55.0
     - 4.72

.. list-table:: THD at 1 MHz with HD2 and HD3, model against transistors, and the open pin in power-down (make crossings, extracted core and network)
   :header-rows: 1

   * - Corner
     - range H (dBc)
     - range M (dBc)
     - range L (dBc)
     - model minus transistors, H, M, L (dB)
     - powerdown_open (µA)
     - powerdown_open_range (%)
   * - ss_cold_high_supply
     - −44.8 (−44.8, −69.0)
     - −47.2 (−47.3, −72.0)
     - −46.6 (−46.7, −67.2)
     - −0.54, −0.90, −0.65
     - 0.0004
     - 0.90
   * - ff_hot_low_supply
     - −40.6 (−40.7, −62.5)
     - −42.6 (−42.6, −64.3)
     - −41.2 (−41.3, −58.8)
     - −0.80, −0.99, −0.70
     - 0.0566
     - 0.36
   * - ss_low_passives
     - −43.1 (−43.1, −65.0)
     - −45.2 (−45.3, −67.0)
     - −44.0 (−44.1, −61.9)
     - −0.53, −0.85, −0.52
     - 0.0006
     - 0.43
   * - ff_high_passives
     - −42.3 (−42.4, −67.5)
     - −44.6 (−44.6, −69.0)
     - −43.6 (−43.6, −63.5)
     - −0.78, −1.22, −0.90
     - 0.0027
     - 0.65
   * - fs_cold_low_supply
     - −43.0 (−43.0, −68.4)
     - −45.0 (−45.0, −69.4)
     - −44.1 (−44.1, −64.1)
     - −0.95, −1.56, −1.20
     - 0.0004
     - 0.43
   * - fs_cold_high_supply
     - −44.4 (−44.5, −68.3)
     - −46.3 (−46.3, −70.1)
     - −45.0 (−45.0, −64.6)
     - −0.56, −0.66, −0.35
     - 0.0006
     - 0.38
   * - fs_hot_low_supply
     - −39.5 (−39.5, −63.8)
     - −41.3 (−41.4, −65.0)
     - −40.0 (−40.1, −58.7)
     - −1.22, −1.66, −1.39
     - 0.1486
     - 0.39
   * - fs_hot_high_supply
     - −40.7 (−40.7, −62.4)
     - −42.2 (−42.3, −63.3)
     - −40.5 (−40.6, −57.7)
     - −0.97, −1.09, −0.80
     - 0.1684
     - 0.11
   * - sf_cold_low_supply
     - −44.3 (−44.5, −58.9)
     - −47.3 (−47.7, −59.6)
     - −46.8 (−47.3, −57.9)
     - 0.72, 0.43, 0.52
     - 0.0003
     - 1.27
   * - sf_cold_high_supply
     - −45.6 (−45.6, −68.3)
     - −47.7 (−47.8, −70.4)
     - −46.8 (−46.8, −65.3)
     - −0.11, −0.21, −0.05
     - 0.0004
     - 0.89
   * - sf_hot_low_supply
     - −41.6 (−41.6, −65.8)
     - −44.3 (−44.3, −68.4)
     - −43.5 (−43.5, −62.6)
     - −0.26, −0.39, −0.40
     - 0.0015
     - 0.85
   * - sf_hot_high_supply
     - −43.0 (−43.0, −65.0)
     - −45.2 (−45.3, −67.1)
     - −43.9 (−44.0, −61.8)
     - −0.25, −0.52, −0.29
     - 0.0016
     - 0.45


HD2 sets THD at 1 MHz at every crossing, and HD3 is at most −57.7 dBc. The
model stays within 1.7 dB of the transistors everywhere. The open-pin
power-down current is highest at the hot fs corners, 0.149 µA and 0.168 µA,
above the 0.1 µA aim and far inside the 1 µA row.

Powered-down operating point
----------------------------

``make crossings`` also runs ``review/powerdown_op.sp`` at every crossing on
the schematic, because it reads device currents, with en low and range_m at
mid-rail. The supply current is at most 1.2 nA at every crossing but the fs
corners at 85 °C and ff_hot_low_supply. At fs_hot_low_supply and
fs_hot_high_supply it is 108 nA, of which the off M7 units pass 90 nA into X
and the Y amplifier's gate pull-down XMQ1 18 nA. At ff_hot_low_supply it is
32 nA (M7 units 26 nA). At the three review corners of ``make review`` it is
0.24 nA at tt, 0.09 nA at ss_cold and 1.26 nA at ss_hot. The M7 units are the
largest path wherever the current exceeds a few nA. The 0.1 µA aim is missed
by the M7 units at the hot fs corners; no row holds the aim.

Offset of Z
-----------

``offset`` prints Z − vmid from an operating point in each range with no
signal. It was run with 30 fixed-seed samples at tt on both views with

.. code-block:: sh

   signoff sim signoff/bomvey.toml offset --corner tt --samples 30 -j 4
   signoff sim signoff/bomvey.toml offset --corner tt --samples 30 -j 4 --schematic

and the statistics below are taken from ``z_offset_h_mv`` and
``z_offset_l_mv`` in the run.log of every sample. The earlier design rows
are the Y amplifier with input devices of 20 µm² (w=20 l=1), before it was
sized for a low offset.

.. table:: DC offset of Z from vmid in mV, 30 samples at tt (offset)

   =========  ===============  ======  ====  ===============  ======  ====  ===============
   View       Design           H mean  H σ   H mean ± 3σ      L mean  L σ   L mean ± 3σ
   =========  ===============  ======  ====  ===============  ======  ====  ===============
   schematic  earlier design   6.8     32.9  −92.0 to 105.6   0.9     8.7   −25.1 to 27.0
   schematic  as committed     0.6     14.2  −42.0 to 43.3    0.3     4.9   −14.3 to 14.9
   extracted  earlier design   5.8     31.4  −88.4 to 100.0   −0.7    8.9   −27.3 to 25.9
   extracted  as committed     −1.8    11.1  −35.1 to 31.5    −1.1    3.8   −12.6 to 10.3
   =========  ===============  ======  ====  ===============  ======  ====  ===============

The range-H offset meets the ±60 mV target at 3σ (row offset_h) on both views.
Its worst sample reads −32.5 mV on the extracted core and +33.9 mV on the
schematic. The X window above holds 0.75 µA of offset current (60 mV at X) in
both directions. At ss_cold, 30 samples of ``thd_h`` on the extracted core
(``signoff sim signoff/bomvey.toml thd_h --corner ss_cold``) read −51.4 dBc
to −45.2 dBc (σ 1.65 dB), the worst being sample 14. The spread at ss_hot is
given in the section above.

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
offset as long as the shifts add linearly. The ``review`` target runs it at
all three corners, and the table holds tt. The RSS of all devices is 17.0 mV
in range H and 6.2 mV in range L at ss_cold, and 16.7 mV and 5.7 mV at ss_hot.

"Before" is the earlier design, with Y amplifier input devices of 20 µm²
(w=20 l=1), a top mirror of w=20 l=1, and the sink line and the sink and
mirror cascodes at their sizes before the X window was resized. "Now" is the
design as committed with this document, whose sizes the design notes give.

.. table:: Contribution to Z − vmid in mV, RSS of each group (review_offset_sensitivity, schematic, tt)

   ===========================  ===============  ========  =====  ========  =====
   Group                        Devices          H before  H now  L before  L now
   ===========================  ===============  ========  =====  ========  =====
   Y amplifier input pair       XMY1, XMY2       24.65     11.25  6.20      2.83
   Y amplifier top mirror       XMY7, XMY8       21.93     4.43   5.51      1.11
   Y amplifier top cascodes     XMY9, XMY10      1.42      0.39   0.36      0.10
   Y amplifier folded cascodes  XMY5, XMY6       1.21      1.32   0.30      0.33
   Y amplifier folding sinks    XMY3, XMY4       3.36      2.68   0.85      0.67
   Y amplifier tail             XMYT             0.03      0.00   0.00      0.00
   M6 and M7, unit A            XM6a1 to XM7a4   6.30      6.22   1.58      1.56
   M6 and M7, units B and C     XM6b1 to XM7c4   0.00      0.00   2.23      2.21
   M6 and M7 cascodes           XM6Ca to XM7Cc   0.20      0.23   0.09      0.10
   Y sink units                 XMS1 to XMS3     2.42      2.57   1.05      1.12
   Y sink cascodes              XMSC1 to XMSC3   0.53      0.25   0.23      0.11
   X sink units                 XMX1 to XMX3     2.43      2.58   1.06      1.12
   X sink cascodes              XMXC1 to XMXC3   0.50      0.24   0.22      0.10
   follower n pair              XMN1, XMN2       1.02      1.02   1.02      1.02
   follower p pair              XMP1, XMP2       1.24      1.24   1.24      1.24
   follower n-pair load         XMN3, XMN4       1.24      1.24   1.24      1.24
   follower p-pair load         XMP3, XMP4       1.87      1.87   1.87      1.87
   RSS of all devices                            34.10     14.66  9.34      5.22
   ===========================  ===============  ========  =====  ========  =====

In the earlier design the Y amplifier gave 33.2 mV of the 34.1 mV in range H,
its input pair and top mirror about equally. A shift at the input pair moves
Z by 7.3 mV per mV in range H (7.2 mV before), so the amplifier's offset
referred to its input was 4.6 mV σ before and is 1.7 mV σ now, of which the
pair gives 1.54 mV. The folding sinks fell from 3.36 mV to 2.68 mV, because
they are twice as wide on the new sink line and the larger pair refers them to
more transconductance. The folded cascodes, whose size is unchanged, rose from
1.21 mV to 1.32 mV. Every group outside the Y amplifier gives 7.7 mV in range
H together, as before. Within them the sink cascodes now give half their
former share and the sink units slightly more.

The schematic run of 30 samples agrees with the RSS totals within the scatter
of a 30-sample σ (about 13 %). The extracted run reads about a quarter lower in
both ranges, near two standard errors of such a σ. Its seeds draw onto the
devices of the extraction, so its samples are not those of the schematic run.

Capacitor switches of the thermometer
-------------------------------------

The capacitor switch of each network section sits at X and carries the section
capacitor's current across the whole X swing. Its widths were swept on the
schematic at ss_cold with THD at Z at 1 MHz and 80 % of full scale (the THD body
of ``benches/thd.spice`` in ranges M and L, through ``signoff sim --schematic``).
The widths are multiples of an nfet of 40 µm (nf 4) and a pfet of 80 µm (nf 8)
for section L, and half of each for section M, both at the kit's shortest
length.

.. table:: THD in dBc at 1 MHz, ss_cold, schematic

   ====  ====  =================  =======
   nfet  pfet  range L            range M
   ====  ====  =================  =======
   1     1     −38.3              −40.2
   2     2     −36.4              −38.6
   4     4     −32.8              −35.4
   0.5   0.5   −38.1              −40.0
   1     0.25  −36.6              −38.7
   1     0     −17.7              −21.7
   0.5   1     −38.3              −40.2
   0.25  1     −38.7              −40.5
   0.1   1     −40.1              −41.8
   0.1   0.75  −40.4              −42.0
   0.1   0.5   −39.8              −41.4
   0.05  1     −40.8              −42.6
   0.05  0.75  −41.2              −42.8
   ====  ====  =================  =======

Linear resistors of 75 Ω (section L) and 150 Ω (section M) in place of the
switches give −41.0 dBc in range L (HD2 −41.4 dBc, HD3 −52.9 dBc). Wider
switches are worse, so the loss is the channel charge of devices that turn on
and off within the swing, not their resistance. The chosen sizes (nfet 0.05,
pfet 0.75: 2 µm and 60 µm for section L) read −41.2 dBc in range L (HD2
−44.1 dBc, HD3 −47.5 dBc) and −42.8 dBc in range M. Against the first sizes
they read, in range L, −40.4 dBc against −39.2 dBc at tt, −40.9 dBc against
−38.1 dBc at ss_hot and −36.9 dBc against −36.7 dBc at ff_hot, and in range M
−41.8, −40.9 and −38.8 dBc against −40.8, −38.7 and −38.6 dBc.


Bias currents of the pair
-------------------------

``review/bias_match.sp`` powers up the I/Q pair from a 5 µs supply ramp in
range H with no signal, each channel fed 1 µA at its own bias input, and
averages from 30 µs to 40 µs the drain current of each channel's sink-line
source XMB6, of its range-H X sink XMX1 and of its follower tail source
XMB21. It prints each current and the difference between the channels in
per cent. The figures below come from

.. code-block:: sh

   make bias-match

which runs ``signoff sim signoff/bomvey.toml review_bias_match --schematic
--samples 30`` at tt, ss_cold and ss_hot on the schematic and keeps each
output in ``build/review/bias_match_<corner>.txt``. The run on the earlier
chain used the same deck at tt on the cells before the change.

.. table:: Difference between the I and Q channels, 1 sigma of 30 samples (review_bias_match, schematic)

   ====================  ==================  =======  =======  =======
   line                  chain               tt       ss_cold  ss_hot
   ====================  ==================  =======  =======  =======
   sink line (XMB6)      earlier             5.18 %
   sink line (XMB6)      current             1.00 %   1.16 %   0.90 %
   range-H X sink        earlier             5.26 %
   range-H X sink        current             1.26 %   1.48 %   1.13 %
   follower tail line    earlier             4.60 %
   follower tail line    current             5.15 %   5.96 %   4.62 %
   ====================  ==================  =======  =======  =======

The sink line carries 5.12 µA to 5.31 µA at tt (2.41 µA to 2.78 µA before),
and the range-H X sink 14.8 µA to 15.5 µA. The widest difference of the 30
samples in the sink line is −2.05 % to 1.60 % at tt. The follower tail line
was not enlarged, and its two earlier tt runs (4.60 % and 5.15 %) differ only
by the draw of the samples through the other devices of the chain.
