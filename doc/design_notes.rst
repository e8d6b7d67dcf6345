Design notes
============

Each note records a failure met while the circuit was built, its cause and its fix. Figures come from the schematic at tt unless a corner is named.

Sink currents 50 % high
-----------------------

The 15 uA sink units carried 22.6 uA. The bias diode was 1 um wide and the units 7.5 um, so the narrow-width shift of the threshold set a different current density. Every nfet source on the sink line is now built of the same 1.25 um by 4 um finger as its diode, with nf setting the count.

Follower quiescent current twice the design value
--------------------------------------------------

The output devices carried 27 uA against 10 uA. At 0.35 um the replica diodes sat at 0.3 V of drain voltage while the output devices sat near mid-rail, and drain-induced barrier lowering made up the difference. The output devices and their replicas are 1 um long, which gives 12 uA.

Transimpedance 3.6 % low
------------------------

The output resistance at X was 2 MOhm, set by M7 alone, against the 80 kOhm gain resistor. M7 now has a cascode, which takes r_x to about 12 MOhm.

M7 in triode under its cascode
------------------------------

Sharing the Y amplifier's cascode line left M7 0.13 V to 0.2 V of source-drain voltage, so X sat 60 mV below vmid and the slope changed across the swing. The M7 cascodes have their own line (pcasx), which leaves M7 about 0.3 V.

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

At ss_cold one pair drops out near each end of the swing, so only one path drives Z there and the buffer bandwidth was 5.2 MHz against the 5 MHz limit. The OTA tails were raised from 5 uA and 6 uA to 7.5 uA and 8 uA, the gain resistors lowered to 25 kOhm to keep 10 dB, and the Miller capacitors lowered from 1 pF to 0.8 pF. The worst bandwidth is now 8.5 MHz and the worst phase margin 60 deg (ff_hot).

Range-H distortion from the off units
-------------------------------------

In range H the cascodes of mirror units B and C and of the X sink units B and C kept their bias while the units below them were off. The nodes between each cascode and its off device floated, and through the starved cascode they loaded X with a capacitance that rose from 2.05 pF at mid-rail to 2.5 pF at both ends of the swing at ss_hot. THD in range H was -43.4 dBc there, with HD3 dominant, and the range-H pole moved by 10 % with X 0.15 V above mid-rail. The cascode gates of units B and C now come from their own range-switched lines (ncas_l, pcasx_l), which drive them hard off in range H. The capacitance at X is flat within 3 % and THD in range H is -47.4 dBc at ss_hot.

Flicker noise of the sinks
--------------------------

The 15 uA sink units and the folding sinks of the Y amplifier gave 70 % of the input noise at ss_hot, 60 % of it flicker noise. Every nfet on the sink line was built of 1.25 um by 4 um fingers. The fingers are now 2.5 um by 8 um, which keeps the current density and the saturation voltage and quarters the flicker noise. The total fell from 7.3 pA/rtHz to 6.1 pA/rtHz at ss_hot. THD in range H moved from -47.4 dBc to -46.3 dBc at ss_hot.

Follower distortion at 1 MHz
----------------------------

At ss_cold the N pair dropped out below 0.60 V and the P pair above 0.98 V, inside the 0.43 V to 1.13 V swing, so the loop ran on one path near each end. At 1 MHz this gave -40 dBc of HD3 at Z against -59 dBc at X. The OTA tails were 4 um long sinks on the shared lines with 0.2 V to 0.3 V of saturation voltage. They now sit on their own short, wide lines (ntail, ptail) with under 0.1 V, and the pairs are three times wider to lower their gate voltage. The pairs now cover 0.52 V to 1.06 V at ss_cold, HD3 at 1 MHz is -54 dBc there, and THD at 100 kHz gained 3 dB at ss_hot. The worst follower phase margin fell from 60 deg to 55.7 deg (ff_hot).

No noise breakdown
------------------

ngspice wrote only the total spectra until the noise analysis was given a points-per-summary argument of 1, after which every device's contribution appears in the noise1 plot.
