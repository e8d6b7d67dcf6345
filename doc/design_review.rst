Design review
=============

The architecture of the conveyor was reviewed before any circuit existed, by working concrete cases through its headroom, budgets, stability and benches at the worst corners, and a second reading against the specification added cases C1 to C5. A second round on mismatch, layout and the model added R12 to R18, a third round on margin under mismatch, the third range and the I/Q pair added R19 to R24, a fourth round on the enable pin and the model added R25 to R28, and a fifth round on a faster mirror, a wide channel mode and open pins added R29 to R34. Each finding below has a failing case, its severity, the fix taken and the test or run that covers it. Figures for R1 to R11 and C1 to C5 come from the schematic with estimated wire loads; figures from R12 on name their view. The minor points of the third round (a defined state for an open range_m pin, dummies on signal nets, sink units side by side, zero noise shares on the extraction) are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An output device of the follower turned off outside its OTA's input range, so Z could move only one way there and the phase margin collapsed at ss_cold.
     - serious
     - No output device is ever off. Each gate is tied through its OTA gain resistor to a replica of its output device, so a pair that leaves its range returns its device to the balanced current. No bleeders at Z.
     - review_follower_sweep at tt and ss_cold; thd_h, thd_l at every corner; buffer and loop_follower at ss_cold
   * - R2
     - With 20 dB of OTA gain the follower quiescent current moved by a factor of 10 at 3 sigma of offset.
     - serious
     - OTA gain held near 8 dB by a 12.5 kOhm load resistor on each OTA output (first 25 kOhm, halved for R28). The OTA output current is bounded by its tail, so the gate cannot leave the tail times the resistor and the replica's 1/gm.
     - own rows follower_current_tt, follower_current_ss_cold and pm_follower_mismatch (30 samples at tt and ss_cold on the extracted core); make mismatch (300 samples, doc/review_runs.rst)
   * - R3
     - A single 300 um2 mirror could not meet the beta row, and sizing it for beta left M1 no drain voltage in range L.
     - serious
     - Three 15 uA unit pairs of about 700 um2 per device, switched by their gates. The beta error is -1.14 % to 1.40 % at 3 sigma on the extracted core.
     - beta (30 samples at tt); review_headroom at ss_cold
   * - R4
     - The THD budget left out the moving mirror pole and miscounted the X output resistance.
     - serious
     - 15 uA units keep a/IB at 0.27. The X output resistance is raised by cascoding M7 (about 14 MOhm at tt).
     - thd_h at tt and ss_hot; review_mirror_pole
   * - R5
     - The X output resistance rested on an unknown Early voltage. The first cut measured 2 MOhm for M7 alone, a 3.6 % gain loss.
     - serious
     - X sink and M7 both cascoded. M6 is cascoded too, with its gate taken below its cascode, so M6 and M7 see the same source-drain voltage while M1 keeps one Vsg of drain room.
     - review_headroom prints r_x; function_typical
   * - R6
     - The follower phase margin ignored the Miller right-half-plane zero.
     - serious
     - A res_high_po nulling resistor in series with each Miller capacitor.
     - loop_follower at every corner
   * - R7
     - The follower loop gain at 300 kHz is 28 dB, not 40 dB.
     - minor
     - The budget relies on no more than the measured value, 26.7 dB at the ends of the swing to 32.4 dB at mid-rail over the corners.
     - loop_follower prints gain_db_at
   * - R8
     - The 6 pF floated in range H and dumped its charge on X at the change to range L.
     - minor
     - A small switch holds ctap at vmid in range H.
     - function (L, H, L with the signal present, X excursion printed)
   * - R9
     - Noise sub-budgets were low.
     - minor
     - 16 uA Y amplifier tail, and every sink on the 15 uA unit line built of 8 um long fingers (now 5 um by 8 um) to cut their flicker noise. The measured total is 4.9 pA/rtHz at tt and 5.7 pA/rtHz at ss_hot on the extracted core, above the 3.5 pA/rtHz aim and inside the 10 pA/rtHz limit.
     - noise at every corner, with each device group's share
   * - R10
     - An absolute every-corner function row would judge the poly sheet resistance, not the conveyor.
     - minor
     - The every-corner row judges against a second network instance measured in the same run.
     - function prints both figures
   * - R11
     - The overlap of the follower input pairs is thin at ss_cold.
     - minor
     - The gain resistors keep the dead pair's device at its balanced current, so Z tracks X through a gap as well as through the overlap.
     - review_follower_sweep at ss_cold
   * - C1
     - A pair that cut off dropped its device to a 3 uA floor, which stepped Z by about 10 mV at the hand-over.
     - serious
     - Already handled by the R1 fix: the device returns to the balanced 10 uA, not to a floor.
     - review_follower_sweep; thd_h, thd_l at every corner
   * - C2
     - The follower could slew on in-channel signals near 1 MHz at ss_cold, which no row shows.
     - minor
     - The floor is the balanced current. A 1 MHz THD bench (thd_1mhz, range H) first read -37.2 dBc at ss_cold with HD3 at -40.0 dBc from the follower, where one pair dropped out at each end of the swing. The OTA tails moved to their own low-Vov lines and the pairs were widened, so both pairs cover the swing at ss_cold. HD3 at 1 MHz is now -54 dBc at ss_cold, and HD2 from the mirror pole (-41 dBc) dominates.
     - thd_1mhz, run with signoff sim at every corner
   * - C3
     - Follower phase margin and bandwidth were judged at mid-rail only, but one-path operation is worse.
     - serious
     - buffer and loop_follower run with X at mid-rail and at both ends of the 80 % swing and report the worst. The tails were raised to 7.5 uA and 8 uA and the Miller capacitors lowered to 0.8 pF, which moved the worst bandwidth from 5.2 MHz to 8.5 MHz at ss_cold. With the later low-Vov tails and wider pairs it is 12.1 MHz, the one-path crossover is at least 6.7 MHz (ss_cold, X at the bottom), and the worst phase margin is 55.7 deg (ff_hot).
     - buffer, loop_follower at every corner
   * - C4
     - The model's THD sweep had no second-order term, while HD2 from the mirror pole dominates at 1 MHz.
     - serious
     - The model (model/bomvey.va) carries k2 and k3 in the current transfer and a mirror pole that moves with the signal current, both fitted at every corner by the model bench.
     - own rows model_thd_1mhz_h and model_thd_1mhz_l at every corner
   * - C5
     - The range-L capacitor switch could open inside the X swing at ss_cold.
     - minor
     - The switch is a transmission gate of W/L 200 and 170. The range-L pole moves by at most 0.9 % between X at mid-rail and 0.15 V above, at every corner. The same run showed the range-H pole moving by 10 % at ss_hot, which came from the starved cascodes of the off units (see the design notes). With those cascodes driven off, it moves by at most 1.3 %.
     - pole (own rows pole_switch and pole_range_h)
   * - R12
     - A circuit fault patched into the cells would never reach the drawn core, so the benches would see the old extraction.
     - serious
     - layout/core.py and its block scripts take every device's w, l and nf from the cells' SPICE lines by instance name. Every mirror finger has a strip of its own, and instances that share a strip must have equal fingers or the script stops. Each fault that touches the core has build = "make gds".
     - faults in signoff/bomvey.toml (m7_finger_half_width, caught by function at every corner) and signoff/core.toml (cascode_strap_on_neighbour, caught by lvs)
   * - R13
     - The model would leave out the Y-port and X-port distortion terms.
     - serious
     - In the model M1 is a transconductor whose gm follows its own current, with an exponent fitted from L_Y at three bias currents, and the Y amplifier drives its gate with a fitted gain and unity-gain frequency. r_X follows the M7 current by a power law fitted at the same bias currents. The network's resistance and capacitance come from the network's own AC run at the corner. On the extracted core the model's THD at 1 MHz is within -0.51 dB to +0.12 dB of the transistors' in range H and -2.95 dB to -0.31 dB in range L, where the transistors carry a third harmonic near -48 dBc at ss_cold that the model does not. The first run of these rows found -24.4 dBc on the transistors in range L at ss_cold, which came from the gate-line switch of mirror units B and C (see the design notes).
     - own rows model_thd_1mhz_h and model_thd_1mhz_l at every corner; make model-records (doc/model_records.rst)
   * - R14
     - At half the nominal output-stage current the follower margin could fall to about 35 deg at ss_cold.
     - serious
     - A threshold shift of +20 mV on one input device of the n pair took the current to 5.8 uA at ss_cold and left 45.3 deg with 8 um nulling resistors. The extracted gate wiring took another 7 to 10 deg. The nulling resistors are now 32 um, about four times 1/gm, which gives 78 deg there on the schematic.
     - review_follower_skew (schematic, ss_cold); pm_follower_mismatch; make mismatch
   * - R15
     - A device current cannot be read from the extracted core.
     - minor
     - The source of M16 is the core port vddz, joined to vdd in the top cell. loop_follower reads the output-stage current through an ammeter on it.
     - loop_follower.output_current_ua on the extracted core at every corner and in the mismatch rows
   * - R16
     - Z rang near 5 MHz during a 5 us supply ramp at ss_cold and fell to 0.17 V.
     - minor
     - The ringing is large-signal slewing while the follower's tail and reference lines lag the supply. The small-signal margin is at least 48 deg from 1.2 V up. The fall to 0.17 V is X itself, pulled down by the sink line before the mirror settles. No change (see the design notes).
     - startup (own row startup_settle at every corner, 5 us and 1 ms ramps in each range)
   * - R17
     - make on a fresh machine stopped at the first post script for want of scipy, and make check needed pytest.
     - minor
     - The Makefile makes build/venv with numpy, scipy, matplotlib and pytest and puts it first on PATH for every script and post script. .ci/run installs only system tools and calls make check.
     - CI, which runs make check on a clean clone with an empty HOME
   * - R18
     - The sink devices, the Y sink and the range switches have thin headroom at ss_cold.
     - minor
     - The sink line runs at half its former current density, and the ncas line places every sink 43 mV to 49 mV above its saturation voltage at tt, ss_cold and ss_hot. The range switches are unchanged. The crossings and the mismatch rows carry these margins.
     - make crossings (doc/review_runs.rst); thd_h_mismatch at ss_cold
   * - R19
     - THD in range H failed under mismatch at ss_hot. Thirty samples on the extracted core read -49.4 dBc to -40.5 dBc, the M7 cascode sat 31 mV inside triode at the plain 80 % peak (schematic), and 1.2 uA of offset current at X gave -39.3 dBc. The mismatch row ran only at ss_cold.
     - serious
     - The X window now holds the 80 % swing of the high-resistance corner plus a 60 mV offset (0.75 uA at Y). The sink line runs at half its current density on 5 um by 8 um fingers, the sink and mirror cascodes are wider, and the ncas and pcasx diodes were re-set, so M7, its cascode, the X sink and its cascode each keep at least 33 mV at ss_hot and ss_cold with the offset in either direction (schematic). Thirty samples of thd_h on the extracted core read -50.5 dBc to -48.3 dBc at ss_hot and -51.4 dBc to -45.2 dBc at ss_cold.
     - own rows thd_h_mismatch and thd_l_mismatch (30 samples at ss_cold and ss_hot), thd_h_offset and thd_l_offset (0.75 uA at Y in each direction, every corner); review_headroom at tt, ss_cold and ss_hot; make mismatch (thd_h with 300 samples at ss_hot, doc/review_runs.rst)
   * - R20
     - The Z offset (31.4 mV sigma in range H, extracted) was set by the Y amplifier's input offset, which drives offset/10 kOhm through the mixer's source resistance, not by the sinks.
     - serious
     - The input devices of the Y amplifier are 100 um2 each and its top mirror is w=40 l=4 at a gm/Id near 8, with wider top cascodes. The amplifier's input-referred offset fell from 4.6 mV to 1.7 mV sigma (review_offset_sensitivity, schematic). On the extracted core the range-H offset is -35.1 mV to 31.5 mV at 3 sigma (30 samples at tt), from -88 mV to 100 mV. The regulated common gate keeps 66.7 deg of phase margin (ff_hot) and |Z_Y| is at most 73 Ohm (ss_hot). The Y and X sink units of each range are drawn in common centroid for the gradients of silicon, which the simulated mismatch does not model.
     - own row offset_h (30 samples at tt); review_offset_sensitivity (doc/review_runs.rst); pm_ycg and zy_h at every corner
   * - R21
     - Capacitors trimmed alike by the core's X capacitance would put the poles of the two added ranges above 1 MHz.
     - minor
     - Only the always-on capacitor absorbs the capacitance that the core and the network's own wiring add at X. Section M is 2 pF and section L 4 pF, each less its own switch and tap, the drawn tap wiring included. With the core and the network both extracted, the channel poles at tt are 0.9995 MHz, 1.0021 MHz and 1.0031 MHz in ranges H, M and L.
     - own row pole_typical (each range's pole within 5 % of 1 MHz at tt), 0.31 % in the pole run at tt on the extracted core and network; pole_range_h, pole_range_m and pole_switch at every corner
   * - R22
     - A res_high_po drawn in segments reads about 0.52 kOhm high for each extra segment against a one-device schematic.
     - minor
     - The schematic lists every resistor as its drawn segments of 20.115 um, eight for each 80 kOhm and four for the 40 kOhm, so schematic and layout carry the same heads. The segment length comes from R = N (0.41 kOhm + 0.472 kOhm/um (l + 0.247 um)), because the kit's combined models, which signoff simulates, have 325 Ohm/sq where the plan's 0.46 kOhm/um holds only for the models in libs.tech/ngspice. The extracted network reads 79.995 kOhm, 39.998 kOhm and 19.999 kOhm at tt, and the capacitors were trimmed afterwards (R21).
     - the locked row network_resistance_typical in signoff/network.toml (0.006 % at tt, extracted network), with LVS and the planted fault network_segment_strapped there; function_typical (1.20 % at tt, extracted core and network)
   * - R23
     - The I/Q phase row would carry a systematic term from the shared vmid feed and a bias-chain term of about 0.27 deg sigma.
     - minor
     - The transfer of each channel is taken as (Z - vmid)/i_Y at the pins. The sink line has its own long pfet diode and the input nfets are four times their area, which takes the sink-line difference between the channels from 5.2 % to 1.0 % at 1 sigma (review_bias_match, 30 samples, schematic, tt) and the worst phase mismatch of 30 samples from 1.36 deg to 0.72 deg (iq_match, schematic, tt). Taking the transfer at the pins does not remove the whole vmid term: the capacitors return to vss and only the resistors to vmid, so the other channel's current on the 100 Ohm feed still reaches X through the resistors alone. With no mismatch the phase reads 0.248 deg in range L with the 100 Ohm feed and 0.008 deg with a 1 mOhm feed (iq_match, schematic, tt). The capacitors were left on vss; the term is part of every sample of the rows, which hold with it.
     - own rows iq_gain_mismatch and iq_phase_mismatch in signoff/iq.toml (30 samples at tt and ss_hot, extracted pair: 0.097 dB and 0.637 deg at tt, 0.089 dB and 0.722 deg at ss_hot); make bias-match (doc/review_runs.rst)
   * - R24
     - The function bench makes only three of the six range changes and never moves both range pins at once.
     - minor
     - The function bench runs L, M, H, L, H, M, L and then L to H with both pins rising together, from a supply ramp with the signal present, and prints the highest and lowest X - vmid and the settling time after every change. Every change, each made on a peak of the signal, settles within 1.2 us on the extracted core and network at every corner; a change elsewhere on the waveform can take longer.
     - function_typical and function at every corner
   * - R25
     - With en low and the bias input driven, the nfet copies of the bias diode keep sinking current that the power-down pull-ups must supply, 8.4 uA to 8.9 uA from vdd.
     - serious
     - An nfet from ibias to vss, gated by the complement of en, takes the bias current, so the diode and every copy turn off together. The current into vdd with en low is at most 0.065 uA (ff_hot, extracted core).
     - own row power_down at every corner; review_powerdown_op prints the current of each power-down switch
   * - R26
     - ntail, an nfet line, was listed among the lines pulled to vdd, which would turn the OTA_N tail fully on and draw 0.74 mA.
     - serious
     - Each line is pulled to the rail that turns its devices off: pb, pcas, pcasx and ptail to vdd, nsink, ncas and ntail to vss, the unit lines by their own range switches. Every line sits within 1 uV of its off rail with en low.
     - own row power_down; review_powerdown_op prints every bias line against its off rail
   * - R27
     - The model's range-L HD2 at 1 MHz was about 2.5 dB low at ss_cold, and the documents blamed the missing HD3.
     - minor
     - The cause is the capacitor switch at X, whose channel charge joins and leaves X with the swing. The section switches of the thermometer were sized for linearity at 1 MHz at ss_cold (a 2 um nfet and a 60 um pfet for section L), which brings range L from -38.3 dBc to -41.2 dBc there on the schematic. The model bench prints HD2 and HD3 of both views in each range.
     - model_thd_1mhz_h, model_thd_1mhz_m and model_thd_1mhz_l at every corner; the harmonic prints of the model bench
   * - R28
     - The THD tail under mismatch at ss_cold follows the output-stage current spread of the follower, and the worst of 300 samples read -43.1 dBc in range H.
     - minor
     - The OTA loads of the follower are four and eight times larger, the p pair twice as wide and the OTA gain resistors half as long, so one sigma of threshold on each follower device moves the current by 1.15 uA where it moved 2.52 uA (review_current_sensitivity, schematic, ss_cold). The p-load diode is 3 % wider than its mirror, which cancels the systematic Z offset of the long loads. Over 300 samples at ss_cold the current spans 9.4 uA to 16.1 uA (6.3 uA to 19.1 uA before), and THD spans -55.7 dBc to -46.4 dBc in range H and -57.3 dBc to -47.3 dBc in range L (make mismatch, extracted core and network). HD3 is at most -48.1 dBc, in the sample of lowest current.
     - thd_h_mismatch, thd_m_mismatch and thd_l_mismatch (30 samples at ss_cold and ss_hot); follower_current_tt, follower_current_ss_cold and pm_follower_mismatch; review_current_sensitivity; make mismatch (300 samples of loop_follower at tt and ss_cold, of thd_h at ss_hot and of thd_h and thd_l at ss_cold, doc/review_runs.rst)
   * - R29
     - After a supply ramp with en low, range_h low and range_m open, range_m floated near 0.75 V and its input inverter conducted, 2.2 uA at tt on the extraction against the 1 uA power-down limit, because the pin's pull-down is gated by en.
     - serious
     - range_m enters the decoder through a NAND with en whose series nfet is off while en is low, and the en-gated pull-down stays. After the ramp the supply current is 0.0004 uA to 0.059 uA (worst ff_hot), and the wake-up settles in range L within 0.58 % of the network's range-L resistance (powerdown_open, extracted core and network).
     - own rows powerdown_open and powerdown_open_range at every corner; the same rows and the powered-down operating point (review_powerdown_op, every path's current) in review/crossings.toml
   * - R30
     - A faster mirror left the planted fault of unit B's gates on the diode line above the 3 MHz rows, and both circuit-fault patches were written against the device lines of the first mirror.
     - serious
     - Both patches are written against the current device lines, and the mirror-pole fault now fails mirror_pole_typical, the lowest fitted pole of the three ranges at tt of at least 7 MHz. The healthy mirror reads 8.08 MHz and the faulted one 4.11 MHz (signoff run signoff/bomvey.toml, extracted core and network).
     - faults m7_finger_half_width (function) and mirror_unit_b_on_diode_line (mirror_pole_typical) in signoff/bomvey.toml
   * - R31
     - A fitted mirror pole of 8 MHz at every corner and the beta row met only at one knife-edge size.
     - moderate
     - The aim is 8 MHz at tt. The units are 233 um2 per device at a w/l of 4.5, the highest overdrive the X window leaves with 25 mV for M7 and its cascode and a few mV to spare. The fitted pole is 8.08 MHz, 8.74 MHz and 8.89 MHz at tt in ranges H, M and L and at least 6.90 MHz at every corner (ff_hot, range H), and beta reads -0.86 % to 1.24 % at tt (30 samples) on the extraction. At ss_cold, outside the row, 300 samples read -1.82 % to +1.48 % at mean and 3 sigma (make mismatch, extracted core and network), so the margin there is 0.18 %. The trials are in doc/design_notes.rst.
     - mirror_pole_typical; mirror_pole_h, mirror_pole_m and mirror_pole_l at every corner; beta_error; make mismatch (300 samples of beta at ss_cold)
   * - R32
     - One output cascode shared by the units put M7 into triode at ss_hot in range L.
     - moderate
     - Each unit keeps its own M6 and M7 cascodes, narrowed from 160 um to 120 um, and the pcasx diode is 2.3 um by 3 um. M7, its cascode, the X sink and its cascode keep at least 29.7 mV at ss_hot and 31.4 mV at ss_cold with the peak and the 0.75 uA offset (review_headroom, schematic). r_X in range H is 9.2 MOhm at tt (model fit, extracted) and 7.6 MOhm at ss_cold (schematic), which keeps the r_X term of the THD budget at 0.14 %.
     - review_headroom at ss_hot and ss_cold; the thd and offset THD rows
   * - R33
     - No row checks the model's wide mode.
     - moderate
     - The wide mode is not built yet, so neither the model's wide mode nor its row exists.
     - none yet
   * - R34
     - At a cold skewed corner (fs_cold_low_supply) THD at 1 MHz read -37.0 dBc in range M and -33.9 dBc in range L on the extraction, and the model missed both by more than 5 dB.
     - serious
     - Two causes. The gate-line switches of units B and C lost both halves there, and are now an lvt nfet of 10 um and an lvt pfet of 4 um by 1 um. With the faster mirror the transmission gates at x that switched the section capacitors set range L at ss_cold (-40.5 dBc against -46.2 dBc with linear resistors, schematic), so each section capacitor now runs from x to a tap switched to vmid and clamped to x while off, and the model carries each switch as a conductance. THD at 1 MHz reads -41.3 dBc or better in every range at every corner of CI, with the model within 2.0 dB (extracted core and network); the crossings are in doc/review_runs.rst.
     - thd_1mhz_h, thd_1mhz_m and thd_1mhz_l at every corner; model_thd_1mhz_h, model_thd_1mhz_m and model_thd_1mhz_l; the same rows in review/crossings.toml, which adds the fs and sf corners at both ends of temperature and supply
   * - R35
     - The bias block drawn alone lacked its nine line nfets and failed LVS, unseen by CI.
     - minor
     - Its standalone arrangement places them in a third row.
     - make blocks, DRC and LVS of every block alone, in make check
   * - R36
     - The documents named 1 uA into ibias; every bench feeds about 0.1 uA more (1 uA beside 10 MOhm).
     - minor
     - The documents say so, and that exactly 1 uA fails the 1 MHz rows at hot fs corners.
     - documents only

Of the minor points, the dummies beside the input pairs and loads of the Y amplifier and the follower now stand apart on the rails (layout/ycg.py, layout/follower.py), and the noise bench prints a share only for a device group found in that run, so on the extracted core the breakdown comes from a run with ``--schematic`` (doc/datasheet.md). The open range_m pin has a weak pull-down, a fifth of a sink finger in series with an nfet gated by en, and the range_open row shows range L selected with the pin open at every corner.
