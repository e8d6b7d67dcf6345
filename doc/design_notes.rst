Design notes
============

Each note records a failure met while the circuit was built, its cause and its fix. Figures come from the schematic at tt unless a corner is named.

Sink currents 50 % high
-----------------------

The 15 uA sink units carried 22.6 uA. The bias diode was 1 um wide and the units 7.5 um, so the narrow-width shift of the threshold set a different current density. Every nfet source on the sink line is now built of the same finger as its diode, with nf setting the count.

Follower quiescent current twice the design value
--------------------------------------------------

The output devices carried 27 uA against 10 uA. At 0.35 um the replica diodes sat at 0.3 V of drain voltage while the output devices sat near mid-rail, and drain-induced barrier lowering made up the difference. The output devices and their replicas are 1 um long, which gives 12 uA.

Transimpedance 3.6 % low
------------------------

The output resistance at X was 2 MOhm, set by M7 alone, against the 80 kOhm gain resistor. M7 now has a cascode, which took r_x to about 14 MOhm with the first mirror.

M7 in triode under its cascode
------------------------------

Sharing the Y amplifier's cascode line left M7 0.13 V to 0.2 V of source-drain voltage, so X sat 60 mV below vmid and the slope changed across the swing. The M7 cascodes have their own line (pcasx), which then left M7 about 0.26 V at tt, 0.11 V above its saturation voltage.

Range-L distortion from a shared cascode
----------------------------------------

One cascode carried all three M7 units, so its source moved with the range and with the signal current, and HD2 in range L rose to -42 dBc. Each unit now has its own cascode, which keeps the current density of every cascode the same in both ranges.

Small-signal beta 2.7 % low
---------------------------

With M7 cascoded, M6 (a plain diode) and M7 saw different source-drain voltages, and the cascode source moved with the current, so the mirror's small-signal gain was 0.973. M6 now has a cascode of the same density, with its gate taken below that cascode. M6 and M7 see the same source-drain voltage at every corner while the drain of M1 still sits one Vsg6 below vdd, and beta is 0.9993 at tt.

X offset from the sinks
-----------------------

The Y sink sat at 0.45 V of drain voltage and the X sink bottom at 0.25 V, so IB_Y exceeded IB_X and X sat 50 mV above vmid. The Y sink units are cascoded on the X sink's cascode line, so both bottoms see the same drain voltage.

Follower bandwidth at ss_cold
-----------------------------

At ss_cold one pair drops out near each end of the swing, so only one path drives Z there and the buffer bandwidth was 5.2 MHz against the 5 MHz limit. The OTA tails were raised from 5 uA and 6 uA to 7.5 uA and 8 uA, the gain resistors lowered to 25 kOhm to keep 10 dB, and the Miller capacitors lowered from 1 pF to 0.8 pF. The bandwidth then rose to 8.5 MHz at worst. The gain resistors were later halved again for the current spread (see the last note), and the bandwidth figures of that note are the current ones.

Range-H distortion from the off units
-------------------------------------

In range H the cascodes of mirror units B and C and of the X sink units B and C kept their bias while the units below them were off. The nodes between each cascode and its off device floated, and through the starved cascode they loaded X with a capacitance that rose from 2.05 pF at mid-rail to 2.5 pF at both ends of the swing at ss_hot. THD in range H was -43.4 dBc there, with HD3 dominant, and the range-H pole moved by 10 % with X 0.15 V above mid-rail. The cascode gates of units B and C now come from their own range-switched lines (ncas_l, pcasx_l), which drive them hard off in range H. The capacitance at X is flat within 3 % and THD in range H is -47.4 dBc at ss_hot.

Flicker noise of the sinks
--------------------------

The 15 uA sink units and the folding sinks of the Y amplifier gave 70 % of the input noise at ss_hot, 60 % of it flicker noise. Every nfet on the sink line was built of 1.25 um by 4 um fingers. Fingers of 2.5 um by 8 um kept the current density and the saturation voltage and quartered the flicker noise, and the total fell from 7.3 pA/rtHz to 6.1 pA/rtHz at ss_hot. The fingers are now 5 um by 8 um at the same current for the X window (see below), and the sinks' noise rose with their gm.

Follower distortion at 1 MHz
----------------------------

At ss_cold the N pair dropped out below 0.60 V and the P pair above 0.98 V, inside the 0.43 V to 1.13 V swing, so the loop ran on one path near each end. At 1 MHz this gave -40 dBc of HD3 at Z against -59 dBc at X. The OTA tails were 4 um long sinks on the shared lines with 0.2 V to 0.3 V of saturation voltage. They now sit on their own short, wide lines (ntail, ptail) with under 0.1 V, and the pairs are three times wider to lower their gate voltage. The pairs now cover 0.52 V to 1.06 V at ss_cold, HD3 at 1 MHz is -54 dBc there, and THD at 100 kHz gained 3 dB at ss_hot. The worst follower phase margin fell from 60 deg to 55.7 deg (ff_hot).

No noise breakdown
------------------

ngspice wrote only the total spectra until the noise analysis was given a points-per-summary argument of 1, after which every device's contribution appears in the noise1 plot.

Z rings during power-up
-----------------------

In the function bench at ss_cold, Z rang near 5 MHz while the supply ramped through 1.3 V to 1.6 V, then fell to 0.17 V at 5.6 us and caught up near 6.5 us. With the supply ramped in 5 us, the follower's bias lines lag the supply. The p tail line (ptail) reaches its final 0.44 V only at about 5 us, and the sink line that feeds the replica of M16 (nsink) reaches 0.62 V at 4.8 us. Until then the loop runs with one side starved and slews about X, with an overshoot of up to 74 mV near 1.4 V. This is a large-signal effect below the specified supply, not an instability. The small-signal phase margin of the loop is at least 48 deg from 1.2 V up at ss_cold, and 33 deg only at 1.1 V, where the output stage carries 0.35 uA (loop_follower with signoff sim --at vdd=1.1,...,1.62). The fall to 0.2 V at 5.6 us is X itself, which Z follows within a few mV. The sink line settles before the mirror, so the X sink pulls X down until M7 takes up its current. The loop is stable over the whole specified supply range, so the circuit is unchanged. The start-up bench (startup) ramps the supply in 5 us and in 1 ms in each range with the signal present, and an own row holds the time until Z stays within 5 mV of X to 10 us at every corner.

Follower margin at half the output current
------------------------------------------

Offset between the two OTAs moves the quiescent current of the output stage, and with it the output pole. A threshold shift of +20 mV on one input device of the n pair (review_follower_skew, schematic, ss_cold) took the current from 12.4 uA to 5.8 uA and left 45.3 deg of phase margin. The 8 um nulling resistors were close to 1/gm of the output devices at the nominal current, so the Miller zero sat far out and gave no phase lead. The drawn core then took another 7 to 10 deg, because the gate nets of the output devices carry 100 fF to 180 fF of wiring against the 10 fF estimated for the schematic. The nulling resistors are now 32 um long (about 15 kOhm, four times 1/gm), which puts the zero near 13 MHz in the left half-plane. On the schematic the margin at 5.8 uA is 78 deg at ss_cold, and at 7.2 uA it is 73 deg at tt. The worst buffer bandwidth fell from 12.1 MHz to 8.9 MHz (ss_cold, extracted), still well above 5 MHz.

Sink strips too long for their taps
-----------------------------------

The first layout of the sink units put the six l=8 fingers of each unit in one strip with a tap at each end. The middle of that 52 um diffusion lay more than 15 um from a tap, and Magic's latch-up rule (LU.2) flagged it, as it did the fourteen fingers of the folding sinks in one strip. Each sink unit is now two mirrored strips of three fingers, placed as one item, and the folding sinks are seven strips of two fingers in ABBA order. No diffusion lies more than 13.7 um from a tap.

Channel pole low on the drawn core
----------------------------------

On the extracted core the channel pole at tt fell to 0.88 MHz in range H and 0.91 MHz in range L. X carries about 270 fF of drawn wiring and device capacitance, where the schematic had estimated 40 fF. The network capacitors are trimmed to the extraction (23.6 um by 23.6 um for range H, 52.4 um by 52.4 um for the range-L addition), which puts the poles at 0.994 MHz in range H and 0.998 MHz in range L at tt (pole bench, extracted core).

Range-L distortion at 1 MHz from the gate-line switch
-----------------------------------------------------

The first run of the model bench at ss_cold gave -24.4 dBc of THD at 1 MHz in range L on the extracted core, against -39.9 dBc from the model and -37.4 dBc at tt. A probe of the run showed the diode line of the mirror swinging 0.26 V peak to peak, while the gate line of units B and C (gate_l) moved by only 22 mV. In range L that line sits near 0.85 V at 1.62 V. The regular pfet of the gate-line switch then has less gate drive than its threshold at -40 C, and the 2 um nfet has about 0.1 V of overdrive, so roughly 16 pF of unit B and C gates hung on several kOhm. At 1 MHz unit A carried the whole signal and its diode line swung far into its nonlinear range. The nfet half of the switch became an nfet_01v8_lvt of 20 um in two fingers, which gave -37.8 dBc at ss_cold. A 40 um nfet gave the same figure, so the switch no longer set it. A 20 um pfet_01v8_lvt was also tried in the pfet half. In range H it is off with no gate drive, and at ff_hot its leakage from the gate line, held at vdd, into the diode line raised the function row's error from 0.93 % to 2.14 %. The pfet half therefore stayed the regular 4 um device. Both halves were changed again for the skewed corners (see Gate-line switches at the skewed corners). The small-signal mirror response did not show the fault, because the first-order fit of I_X/I_Y in range L at ss_cold still gave 5.6 MHz.

Y-port bench referred to ground
-------------------------------

The zy bench divided the voltage at y by the test current. The test current returns through vrefy, which the bench feeds through 100 Ohm, so y moved with vrefy and the bench read the 100 Ohm feed along with the port (111 Ohm at tt on the extracted core). The bench now takes the port voltage from vrefy, which reads 64.5 Ohm at tt. The old figure was high, so no earlier result depended on it.

Model stalls in transient
-------------------------

The first model stopped at its first transient step ("timestep too small" on an implicit equation of OpenVAF). Each ddt() in it was multiplied or divided by a value that depends on the range pin or on the signal, such as the moving mirror pole, and the compiler turns each such product into an extra implicit unknown. Every ddt() now takes the whole charge (for example ddt(C*V) rather than C*ddt(V)), and the mirror pole moves by scaling the static part of its equation. The Y port, written first as a current-dependent inductor, is now M1 as a transconductor driven by an integrating amplifier. It has the same small-signal impedance and no ddt of a current.

Y-port capacitance on two references
------------------------------------

The model bench fitted C_Y across the port, from y to vrefy, but subtracted its current from the port current with y taken to ground, and the model placed C_Y from y to vss. In the bench surroundings vrefy moves with the test current through its 100 Ohm feed, so the two references differ. Both now put C_Y across the port. The model rows moved by at most 0.02 dB and 0.01 MHz.

Z offset from the Y amplifier
-----------------------------

Thirty mismatch samples at tt gave a Z offset of 31.4 mV sigma in range H on the extracted core, about three times the first estimate of 30 mV at 3 sigma. The threshold-sensitivity run (review_offset_sensitivity) put 33 mV of its 34 mV root sum of squares in range H on the Y amplifier. Its input offset holds y away from vrefy and drives the offset over 10 kOhm through the mixer's source resistance into the conveyor, which appears 7.3 times larger at Z in range H. The input pair (20 um2 per device) gave 3.4 mV sigma and the top mirror (20 um2 at a gm/Id of 11) another 3.1 mV, referred to the input. The input devices are now 100 um2 (w=100 l=1 in eight fingers), the top mirror 160 um2 (w=40 l=4 in two fingers) at a gm/Id near 8, and the top cascodes twice as wide (w=40 l=0.5), which keeps the mirror at least 50 mV inside saturation at every corner. The amplifier's offset fell from 4.6 mV to 1.7 mV sigma. With the X window change of the next note as well, the range-H offset on the extracted core is 11.1 mV sigma (-35.1 mV to 31.5 mV at 3 sigma, 30 samples at tt, signoff run signoff/bomvey.toml) and 14.2 mV sigma on the schematic. The larger pair runs deeper in weak inversion, which raised the loop crossover to about 4 MHz and lowered |Z_Y| to 73 Ohm at ss_hot (extracted). The gate capacitance of the longer mirror puts a pole-zero doublet near 9 MHz, so the phase margin of the regulated common gate fell from 83 deg to 67 deg (ff_hot, extracted). XCY was later halved for the Y-port error at 1 MHz (see Y-port error at 1 MHz). The larger devices carry less flicker noise, which took the input noise at ss_hot from 6.1 pA/rtHz to 5.1 pA/rtHz before the sink change of the next note.

X window at the slow corners
----------------------------

At ss_hot the high-resistance network swings X by about 0.37 V at 80 % of full scale, and the 3-sigma offset of 60 mV (0.75 uA at Y) adds to it. The M7 cascode then sat 31 mV inside triode at the plain peak, and the X sink 9 mV above its saturation voltage. With 0.75 uA injected at Y, THD in range H was -42.9 dBc with X moved up and -46.4 dBc with X moved down (schematic). The sink line ran at a saturation voltage of 0.28 V at ss_hot, which left the cascode under X no room, and pcasx gave M7 0.3 V, which left its cascode too little.

Every nfet finger on the sink line is now 5 um by 8 um at the same 2.5 uA, so each unit keeps its current and its current mismatch while the sink saturation voltage falls to 0.20 V at ss_hot. The sink cascodes are 30 um wide in two fingers, and the ncas diode (1.4 um by 8 um) places every sink 43 mV to 49 mV above its saturation voltage at tt and the slow corners (35 mV at ff_hot). The M6 and M7 cascodes were made 160 um wide in four fingers, with 0.09 V of saturation voltage at ss_hot, and the pcasx diode (2.6 um by 3 um) left M7 about 0.11 V above its saturation voltage at rest. With the peak plus the offset current, M7, its cascode, the X sink and its cascode each kept at least 32 mV at ss_hot and ss_cold in both ranges (review_headroom). The faster mirror later took the cascodes to 120 um and the pcasx diode to 2.3 um (see Mirror pole for the 2 MHz channel). THD with the offset injected is -47.4 dBc or better in both ranges at both slow corners (thd_h_offset and thd_l_offset, extracted).

M7 then ran closer to its saturation voltage, so its output resistance was lower and fell toward the top of the swing. r_x in range H was 13.7 MOhm at tt and 10.5 MOhm at ss_cold, and THD without offset at ss_cold moved from -51.8 dBc to -49.6 dBc in range H and from -53.1 dBc to -50.0 dBc in range L, with HD2 dominant. The wide cascodes add about 0.18 pF at X, which the range-H network capacitor gives back. The unit sinks and the folding sinks now have about 1.4 times their former gm, and their thermal noise adds about 0.6 pA/rtHz at ss_hot. With the resized Y amplifier of the previous note the input noise is 5.7 pA/rtHz at ss_hot on the extracted core (6.1 pA/rtHz before both changes), and the model's range-H dynamic range is 55.9 dB there.

Range-L distortion at 1 MHz from the capacitor switches
-------------------------------------------------------

The thermometer network puts a transmission gate of lvt devices between X and each section capacitor. Sized as the two-range switch was (nfet w=40 and pfet w=80 per 4 pF), the switches of range L gave -38.3 dBc of THD at 1 MHz at ss_cold (HD2 -38.6 dBc), against -41.0 dBc with linear resistors in their place. Widening both devices made it worse (-36.4 dBc at twice the width, -32.8 dBc at four times), so the loss was not the switch resistance. At ss_cold the nfet runs out of overdrive in the upper half of the X swing while the pfet has none below mid-rail, so the channel charge of each device joins and leaves X with the signal. The nfet was then cut to 2 um for section L (1 um for section M), carrying only the bottom of the swing, and the pfet widened to 60 um (30 um for section M). Range L then read -41.2 dBc at ss_cold and range M -42.8 dBc. These gates were replaced once the faster mirror showed what they still added (see Section switches returned to vmid). The sweep of both widths is recorded in doc/review_runs.rst.

Network resistance 2.3 % high
-----------------------------

The first drawing of the network read 81.84 kOhm, 40.92 kOhm and 20.46 kOhm at tt (network bench, extracted network), although its LVS matched. Its segments were 20.605 um long, sized for 0.46 kOhm/um of body, the sheet resistance of the res_high_po model in the kit's libs.tech/ngspice (317 Ohm/sq), where a chain of eight read 80.01 kOhm. signoff simulates with the kit's combined models, whose res_high_po has 325 Ohm/sq, or 0.472 kOhm/um at w = 0.69 um. The segments are now sized from R = N(0.41 kOhm + 0.472 kOhm/um (l + 0.247 um)), and a chain of eight 20.115 um segments reads 79.995 kOhm in those models. Magic extracts each segment as res_high_po_0p69, which the combined models map onto res_high_po at w = 0.69 um, so the schematic and the extraction run on the same model. The extracted network now reads 79.995 kOhm, 39.998 kOhm and 19.999 kOhm.

Channel pole on the drawn network
---------------------------------

With the drawn network in place of its schematic, the poles at tt fell to 0.952 MHz, 0.954 MHz and 0.960 MHz in ranges H, M and L (pole bench, extracted core and network). Beyond the devices themselves, the extraction puts 63.5 fF on x, about 60 fF on the resistor joints and on rtap_m and rtap_l, 87 fF on ctap_m and 162 fF on ctap_l. The tap capacitance reaches x only in the ranges that switch its section on, so the always-on capacitor alone could not bring all three poles to 1 MHz. Each capacitor is trimmed by its own share: XCA from 24.05 um to 23 um square (99 fF less), XCM from 31 um to 30.25 um (92 fF less) and XCL from 42.5 um to 41.655 um (142 fF less). The poles then read 0.9995 MHz, 1.0004 MHz and 1.0005 MHz, and function_typical 1.20 % at tt (both runs on the extracted core and network). The larger follower p pair of the last note added about 46 fF at x, so XCA was trimmed again by the method below, and the poles at tt were 0.9995 MHz, 1.0021 MHz and 1.0031 MHz (pole, extracted core and network). The top cell's wiring took XCA to its present size (see the note on the top cell).

Trimming the always-on capacitor
--------------------------------

XCA takes up what the core, the network and the top cell's wiring add at x, so it is trimmed again whenever the X capacitance of any of them moves. Run `signoff sim signoff/top.toml pole --corner tt` on the drawn top cell and read the range-H pole f_H in MHz; the new side of XCA is sqrt(w^2 - 1000 um^2 (1 - f_H)), from 2 fF/um^2 and 2 pF in range H, and a second pole run confirms it. XCM and XCL give back the load of their own tap, which leaves x when their section turns on, so they stay unless the taps' wiring or switches change, and `signoff extract signoff/network.toml network` shows the capacitance on x and on each tap.

Model between logic levels
--------------------------

With range_h held at half the supply, a test of the Verilog-A model read 5.0 kOhm of transimpedance, where a blend of the range-H and range-L network conductances gives 32 kOhm. The decoded weights put each section switch half on and its 1 kOhm clamp to x half on as well, so the two in series join X to vmid through a few kOhm. The core's switches and clamps are partly on together in the same way while a pin crosses its threshold, so the model keeps this behaviour. The test checks the blend on the supply current and the Z resistance instead, which no section carries.

Output-stage current spread under mismatch
------------------------------------------

At ss_cold the follower's output-stage current spread from 6.4 uA to 19.1 uA over 30 mismatch samples (3.15 uA sigma, schematic), and the THD tail under mismatch followed it (R28). The offset between the two OTAs moves the balanced current, and the OTA gain carries that offset onto the gates of M16 and M17. A threshold shift of one sigma on each follower device in turn (review_current_sensitivity, schematic, ss_cold) put 2.52 uA of root sum of squares on the current. The small OTA mirrors gave most of it, because the lvt pfet has the kit's largest threshold spread for its area. The p load (2 um by 1 um nfets) gave 1.74 uA, the n load (4 um by 1 um lvt pfets) 1.08 uA, the p pair 1.09 uA and the n pair 0.83 uA.

The loads are now 36 um2 (n, w=12 l=3) and 32 um2 (p, w=8 l=4, with the diode 3 % wider as the next note gives) at the old w/l, the p pair is twice as wide (w=120), and the gain resistors are 12.5 kOhm. The lower OTA gain lets less of every OTA offset reach the output gates, while the crossover of the Miller loop stays set by the pair's gm over the Miller capacitor. The reference sinks are 12 % wider to bring the balanced current back to 12.5 uA at ss_cold. Before that 3 % trim the same run gave 1.13 uA, and 30 samples gave 10.5 uA to 15.4 uA (1.32 uA sigma, extracted core, ss_cold). The worst of 30 THD samples at ss_cold moved from -45.1 dBc to -46.7 dBc in range H and from -45.1 dBc to -47.1 dBc in range L (extracted core), and the worst HD3 from about -45 dBc to -51.7 dBc, so HD2 now sets the tail. The longer loads put a pole-zero doublet into each OTA, which takes the worst follower margin from 73.0 deg to 62.5 deg (ff_hot, extracted core). The buffer bandwidth at ss_cold rose from 8.47 MHz to 10.9 MHz (extracted core).

Z tracking error after the follower change
------------------------------------------

The first whole sign-off run after the change above failed startup_settle at ss_hot (36.5 us against 10 us, extracted core and network), because Z never came within 5 mV of X. The tracking error at 100 kHz and full swing was 5.3 mV, up from 4.4 mV. The loop gain at 300 kHz had moved by only 0.17 dB (loop_follower, schematic, ss_hot), so the rise was a systematic offset of Z from X. The long loads (3 um and 4 um) sit at a threshold of their own against M16 and M17, which are 1 um long, and the halved OTA gain passes more of the resulting mismatch of drain voltages to Z. Z sat 0.96 mV above X at mid-rail and 2.4 mV above it at the bottom of the swing (schematic, ss_hot), where the error of a sine at its steepest adds to the offset at mid-rail. The diode XMP3 of the p load is now 3 % wider than XMP4, which brings Z within 0.2 mV of X at mid-rail at tt, ss_cold and ss_hot and within 0.8 mV at ff_hot (schematic). A 5 % step overshot (4.46 mV of tracking error against 4.03 mV at 3 %, schematic, ss_hot). The tracking error is now 4.39 mV at ss_hot and 3.16 mV at tt, and startup_settle reads 4.72 us and 4.40 us (extracted core and network). XMP3 is drawn as two one-finger strips on either side of XMP4, because fingers of unequal width cannot share a strip.


Capacitance of the top cell's wiring at x
-----------------------------------------

The first drawing of the top cell carried 39 fF more on x than the core and the network extracted apart (`signoff extract` of signoff/top.toml against signoff/bomvey.toml), 18.5 fF of it to y and 15 fF to z. Two causes added to it. The own pins of the macro ran out on met4 wires at 1.6 um pitch with x between y and z, and the joins of ysense to y and of z to its pin stretched the ysense and z lines of the core's spine by 100 um and 70 um, on the tracks next to the x line. Each pin now leaves its spine line where that line already runs, the sense lines of y and z meet their pins in a riser beside the edge, and the joins to the network are 3.2 um apart. x then carries 19.7 fF more than the leaves, mostly to vss along its pin wire and its join to the network. With XCA at its earlier size the poles of the drawn top read 0.983 MHz, 0.993 MHz and 0.998 MHz at tt (`signoff sim signoff/top.toml pole`), and XCA was trimmed by the method above for the top cell. With the bias chain of the next note in the core, the poles of the drawn top read 0.9992 MHz, 1.0019 MHz and 1.0035 MHz at tt. signoff/bomvey.toml simulates the leaves under the schematic top, without this wiring, so its poles read higher than the top cell's, 1.022 MHz, 1.012 MHz and 1.002 MHz at tt with the current cells (pole, extracted core and network), within the 5 % of pole_typical. The top cell's wiring now adds 41 fF at x (see Section switches returned to vmid).

Phase mismatch of the pair from the bias chain
----------------------------------------------

The first pair missed the phase row: the worst of 30 samples at tt read 1.36 deg at 1 MHz against 1 deg (iq_match, schematic). Each channel's sink line, which sets the Y and X sinks and through them the mirror pole, was a 2.5 um by 2 um pfet copy of a 2 um by 2 um pfet diode, fed from 2 um by 8 um and 4 um by 8 um nfets. The sink-line current of the two channels differed by 5.2 % at 1 sigma (review_bias_match, 30 samples, schematic, tt). The input diode XMB0 and its nfet copies are now four times their area at the same w/l (4 um by 16 um, and 8 um by 16 um in two fingers), and the sink line has a pfet diode of its own, XMB34 (12 um by 12 um, 2 uA from the copy XMB5), with XMB6 at 28.7 um by 12 um in two fingers. XMB6's width is trimmed so that the sink diode XMB8, now two fingers, sets the same sink current as before. The sink-line difference is now 1.0 % at 1 sigma at tt and ss_hot and 1.16 % at ss_cold, and the range-H X sink, which adds its own devices, 1.26 % at tt. The phase mismatch reads 0.72 deg at tt and 0.76 deg at ss_hot on the schematic, and 0.64 deg and 0.72 deg on the extracted pair (worst of 30 samples, iq_match, with the bias lines in a row of their own, as below). The extra line and the doubled sink-line current cost about 5 uA per channel (range-H power from 0.211 mW to 0.220 mW at tt, power, extracted core and network), and the long devices of the bias lines take a row of their own at the bottom of the core, which grows from 413.85 um by 317.25 um to 414.65 um by 339.25 um. A first placement kept them in the row of the range switches and made the core 521.6 um wide. Supply rejection at 1 MHz fell by 1.7 dB in range H and 4.2 dB in range L (psrr, extracted core and network, tt), and no row covers it. Right after this change, X dipped to 0.437 V below mid-rail at ss_cold after a range change from H to M, where the run before it read no lower than 0.374 V below at any corner, and the slowest change settled in 1.68 us against 2.52 us before (function, extracted core and network, each change on a peak of the signal). The datasheet gives the current figures. The follower tail line (XMB21 from the pb diode XMB4, both 2 um long) was left as it was and still differs by 5.2 % at 1 sigma between the channels. XMB21 made 5.2 % wider in both channels moves the channel's phase at 1 MHz by 0.082 deg in every range (iq_match with a print of channel I's phase, no mismatch, schematic, tt), so the tail line adds about 0.08 deg at 1 sigma to the phase mismatch, against 0.17 deg to 0.20 deg sigma of the whole in each range on the extracted pair at tt (iq_match, 30 samples).

Mirror pole for the 2 MHz channel
---------------------------------

The mirror units of 700 um2 per device (four fingers of 35 um by 5 um) set a mirror pole of 4.21 MHz in range H at tt (model bench, schematic), which is too slow for a 2 MHz channel, and their gates and wide cascodes loaded the diode line and X. THD at 1 MHz and 80 % of full scale read -38.6 dBc in range H at tt on the same run. At a fixed current the pole goes as the overdrive over L squared, the beta spread as one over the square root of the area times the overdrive, and the overdrive is capped by the top of the X window at ss_hot, where M7 and its cascode must each keep 25 mV with the 3-sigma offset. The trials below were run on the schematic with 30 samples of beta at ss_cold, the worst corner for the row.

.. list-table:: Mirror unit trials (review_mirror_pole at tt, beta at ss_cold, schematic)
   :header-rows: 1

   * - Finger w / l (um)
     - Area per device (um2)
     - Mirror pole, tt (MHz)
     - Beta, mean -/+ 3 sigma (%)
   * - 35 / 5
     - 700
     - 5.50
     - -1.21 / 1.29
   * - 22 / 3.2
     - 282
     - 13.0
     - -1.82 / 2.01
   * - 26 / 3.6
     - 374
     - 10.2
     - -1.62 / 1.78
   * - 17 / 3.8
     - 258
     - 10.7
     - -1.45 / 1.39
   * - 16.2 / 3.6
     - 233
     - 11.8
     - -1.53 / 1.48
   * - 15.3 / 3.4
     - 208
     - 13.4
     - -1.61 / 1.60

The pole here is the first-order fit of review/mirror_pole.sp, which reads about 1.35 times the model bench's fit. A w/l of 3.6 left M7 and its cascode 51 mV together at ss_hot, short of 25 mV each with any spare, and a w/l of 4.5 left 71 mV. The units are now four fingers of 16.2 um by 3.6 um (233 um2 per device, w/l 4.5). A shorter unit bought little at 1 MHz, because the Y port then sets most of the distortion (see the next note), and it cost beta spread in the trials above, where the chosen size already leaves 0.18 % of margin at ss_cold on the extraction (300 samples, make mismatch).

The cascodes of M6 and M7 are 120 um wide in four fingers (160 um before). Cutting them to 80 um cost 23 mV of the window, 120 um costs 9 mV. The pcasx diode is now 2.3 um by 3 um (2.6 um before), which splits the window between M7 and its cascode. With the peak and the 0.75 uA offset current, M7, its cascode, the X sink and its cascode each keep at least 29.7 mV at ss_hot and 31.4 mV at ss_cold in both ranges, and M6 keeps 38.8 mV at the range-L peak at ss_cold (review_headroom, schematic).

r_X in range H is 9.2 MOhm at tt on the model fit of the extraction and 7.6 MOhm at ss_cold on the schematic (13.7 MOhm and 10.5 MOhm with the first mirror). In the THD budget at 100 kHz its term R/r_X (a/I_B)/2 is 0.14 % at ss_cold, as budgeted, since 80 kOhm over 7.6 MOhm times 0.135 gives 0.14 %. At 1 MHz the model attributes 0.6 dB to 0.8 dB of range-H THD to r_X and its current dependence (model bench parameters of the extraction at tt, ss_hot and ff_hot, with r_X made ideal). The fitted mirror pole on the extraction is 8.08 MHz, 8.74 MHz and 8.89 MHz in ranges H, M and L at tt and at least 6.90 MHz at ff_hot, and beta reads -0.86 % to 1.24 % at tt (30 samples; signoff run signoff/bomvey.toml). The higher overdrive costs distortion at 100 kHz, where M7 now sits nearer its saturation voltage at the peaks. THD at 100 kHz worsened from -50.7 dBc to -48.2 dBc in range H at ss_hot, the 30-sample worst from -47.4 dBc to -45.1 dBc at ss_cold, and range H with the offset current moving X up from -47.7 dBc to -42.8 dBc at ss_hot, all inside the -40 dBc rows (extracted core and network).

Y-port error at 1 MHz
---------------------

With the faster mirror, THD at 1 MHz in range H still read -39.9 dBc at ss_hot (schematic). Driving Y from an ideal current source in place of the mixer's 10 kOhm and 1 pF gave -45.1 dBc, so most of the distortion was the signal current lost into the mixer through |Z_Y|, which at 1 MHz is set by the Y loop's gain there and moves with the current of M1 in weak inversion. A mirror 20 % faster moved the figure by only 0.35 dB. XCY at the gate of M1 is now 28 um square (1.57 pF, 3.2 pF before), which takes the loop crossover in range H from 4.1 MHz to 7.1 MHz at tt. THD at 1 MHz in range H moved from -39.9 dBc to -41.7 dBc at ss_hot and from -40.5 dBc to -42.5 dBc at ff_hot, |Z_Y| at 100 kHz from 68 Ohm to 36 Ohm at ss_hot, and the phase margin of the regulated common gate from 67.4 deg to 56.6 deg at ff_hot, its worst corner (loop_ycg, schematic). A 33 um capacitor gave 61.7 deg and -40.9 dBc.

Section switches returned to vmid
---------------------------------

With the faster mirror and Y loop, the transmission gates at x that switched the section capacitors set the distortion in range L at ss_cold, -40.5 dBc at 1 MHz (HD2 -42.4 dBc, HD3 -50.1 dBc, HD4 -47.5 dBc, schematic). Linear resistors of 600 Ohm and 300 Ohm in their place gave -46.2 dBc. At 1.62 V and -40 C neither lvt half of a gate at x conducts across the middle of the swing, so channel charge joins and leaves x with the signal. Each section capacitor now runs from x (MIM top plate) to its tap (bottom plate), and the tap is switched to vmid by an lvt nfet and pfet, where the potential and the gate drive are fixed and the switch is a plain conductance (5 um each for section M, 10 um for section L). A 1 um clamp pair shorts the tap of an off section to x, so the capacitor holds no charge. Range L then reads -45.7 dBc at ss_cold (schematic), and the model carries each switch as a fixed conductance, which the model bench fits from the network's small-signal run. The cost is the bottom plate and junctions of the off taps, which the clamps hang on x in the ranges below them, about 85 fF in range H. With XCA cut to 2 um square, the pole bench reads 0.913 pF at x in range H at tt on the drawn top cell and 0.872 pF on the core and network alone (x_capacitance_total_h_pf, signoff sim signoff/top.toml pole and signoff/bomvey.toml pole, extracted). The capacitance at x that the core, the network and the top cell's wiring carry before XCA is therefore about 0.90 pF, above the 0.75 pF aimed at for a 2 MHz channel, with about 0.64 pF of it in the core (model fit), 41 fF in the top cell's wiring and the rest in the network. No row holds it.

Gate-line switches at the skewed corners
----------------------------------------

At fs_cold_low_supply (review/crossings.toml) THD at 1 MHz in range L read -33.4 dBc on the extracted first cells and -37.7 dBc with the faster mirror (schematic). The gate lines of units B and C sit one Vsg below vdd, near 1 V at 1.62 V, where the regular nfet of each switch (XMG1, XMG4) has no overdrive left at -40 C and the 4 um regular pfet too little, so the unit gates lagged the diode line through a resistance that moved with the signal. The nfet half is now an lvt device of 10 um by 0.15 um, which is off with its gate about 0.9 V below the line, and the pfet half an lvt device of 4 um by 1 um, which reads -44.9 dBc there (schematic). An lvt pfet of 10 um by 0.35 um gave the same THD, but at ff_hot its leakage from the off unit's gate line, held at vdd, into the diode line moved the range-H Z offset from 7.2 mV to -76.8 mV, where the 1 um device reads 6.5 mV (offset, schematic, no mismatch).

Open range_m pin while powered down
-----------------------------------

After a supply ramp with en low, range_h low and range_m open, nothing held range_m, because its pull-down is gated by en. The pin floated near 0.75 V through the gate coupling of its input inverter, which then conducted. range_m now enters the decoder through a NAND with en (XMD7, XMD8, XMD23, XMD24), whose series nfet is off while en is low, so the pin draws nothing at any level in power-down, and the en-gated pull-down stays. benches/powerdown_open.sp ramps the supply with the pin on 1 TOhm to mid-rail, reads the supply current, and then raises en with a signal present and reports the range that settles. After the ramp the conveyor draws 0.0004 uA to 0.059 uA at the four corners of CI (ff_hot the highest) and at most 0.168 uA at the crossings (fs_hot_high_supply), and range L settles after en rises, within 1.3 % of the range-L network at every corner (powerdown_open, extracted core and network). The powered-down operating point (review_powerdown_op, schematic, range_m at mid-rail) names the off M7 units as the largest path wherever the current exceeds a few nA: 90 nA of 108 nA at the hot fs corners and 26 nA of 32 nA at ff_hot_low_supply, with the Y amplifier's gate pull-down XMQ1 next (18 nA and 5 nA). The 0.1 uA aimed at every crossing is missed at the hot fs corners.
