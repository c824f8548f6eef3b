Design review
=============

The plan of kelsense was reviewed before design by reviewers who had no part in it, and again by a second reading of the plan and the specification. The table keeps each failing case, its severity, the fix (or the reason for none) and the run that covers it. DR1 to DR11 are the first review's findings, R1 to R4 the second reading's, D1 to D5 were found in simulation while the first cut was built, and FC1 and FC2 when the benches were run at each corner with both ends of the supply. A run named "calibration", "noise" and so on is that bench of ``signoff run signoff/kelsense.toml``, on schematic netlists. "make blocks" is the block-level record in ``doc/records/blocks.txt``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - The LNA amplifier drives Cin + Cp through cal_reset at unity feedback in reset; with a minimum switch the phase margin is 30 to 35 degrees.
     - breaks stability_reset
     - A 15 pF compensation capacitor with a series resistor is switched in during reset. The reset switches are of minimum size (0.42/0.15 and 0.75/0.15 um) to limit their charge and junctions on the inputs, and the margin is read with them.
     - stability (pm_reset_deg, transistor switches, real Cin and electrodes, three corners)
   * - DR2
     - Reset noise and kT/C are frozen on the LNA inputs when cal_reset opens, and devices are silent in a transient.
     - offset in silicon after calibration
     - Slow release through a starved inverter (gate fall of about 2.5 us). The frozen term decays with Rps Cf and is stated as an estimate.
     - noise prints frozen_noise_mv, an estimate from .noise in the reset configuration
   * - DR3
     - vmid taken from the disturbed supply moves the decision.
     - breaks offset
     - vmid is the DC mid-scale through 10 kohm and 10 pF. The comparator fires on the falling clock edge.
     - calibration, with spikes on both clock edges and a timer square wave
   * - DR4
     - A follower vcm buffer adds about 1 dB of gain against R1 and is unstable at Cin.
     - breaks gain or stability_reset
     - Two-stage Miller buffer below 1.5 kohm up to 5 kHz, stable at both loads.
     - ac with the transistor buffer; stability of the buffer at its run and calibration loads
   * - DR5
     - Pseudo-resistor noise at low Rps.
     - breaks noise
     - Replica-biased pseudo-resistors, Cin of 20 pF. Since D2 the junctions of the feedback side lie across the pseudo-resistors, and at ff_1v90_70c they lower the feedback resistance to about 2e11 ohm (high-pass corner 1.67 Hz, gain at 20 Hz 46.05 dB). ngspice gives these junctions no noise, so their share (about 1.2 uVrms by hand) is not in the noise figure.
     - noise prints pseudo_resistor_uvrms at every corner; ac prints hp_corner_hz
   * - DR6
     - Keep-or-clear search truncates.
     - breaks offset at a large step
     - Half-step cell on during the search (cal_search).
     - make blocks (trim_reach, half_step_mv); calibration; the logic bench is not built yet
   * - DR7
     - A PTAT level shift needs more trim reach than 5 bits give.
     - breaks offset at the crossings
     - Ratiometric vcm (5/18 of the supply) and R3, so vout rests at vdd/2 by ratios.
     - calibration prints untrimmed_mv and code; make blocks (trim_reach) gives the step and the reach; the crossings are not run yet
   * - DR8
     - A two-stage stage 2 overshoots near the decision.
     - breaks offset
     - Phase margin near 90 degrees in stage 2.
     - make blocks (stage2_step with the trim DAC); stability (stage 2 loop)
   * - DR9
     - A supply spike is frozen when cal_reset opens.
     - breaks offset
     - Release on the falling clock edge through the starved inverter.
     - calibration places a timer edge of either polarity at four points of the opening (seeds 1 to 8), and at twelve points from -3 to +2.5 us in the row offset_timer_edge
   * - DR10
     - CPU time of the whole-circuit runs.
     - CI past its aim
     - No disturbance edge faster than the clock; the tone is read over one period.
     - .ci/run prints the time of signoff run
   * - DR11
     - The gain from vcm to vout.
     - noise
     - Held by the matched networks and the ratios, so vcm reaches vout times 1.8.
     - make blocks (vcm_gain); noise prints the bias share
   * - R1
     - The offset was read about 20 us after release, before leakage through the pseudo-resistors has moved the output.
     - breaks offset in silicon
     - The calibration bench also solves the settled operating point in the run state with the final code and gmin 1e-15, and offset_mv is the worse of the two.
     - calibration (offset_tran_mv, offset_settled_mv, offset_mv)
   * - R2
     - Rps has no upper limit, so errors stored at release persist at the cold corner.
     - offset after release
     - The pseudo-resistors' gate comes from a replica, so Rps tracks process and temperature.
     - ac prints hp_corner_hz at every corner
   * - R3
     - One timer phase in the bench misses a timer edge inside the opening of cal_reset.
     - breaks offset for some firmware
     - The seed of each calibration run places a timer edge of one polarity at one of four points of the opening.
     - calibration (timer_edge_ns, timer_rising)
   * - R4
     - The vcm pre-charge had no control port, and "during reset" had two meanings.
     - vcm ripple frozen during calibration
     - vcm_precharge is a port of the analog top, driven by cal_fsm: high while rst_n is low, low from reset release.
     - calibration prints vcm_drift_mv
   * - D1
     - Comparator kickback on the unequal impedances of vout and vmid flipped a 5 mV decision.
     - breaks offset
     - Equal 100 kohm and 2 pF filters on both comparator inputs make the kickback common mode, and a narrow input pair (22/2 um) keeps the gate-drain kick of the regenerating side below 1 mV.
     - calibration; make blocks (comparator_decision, 1 mV of alternating sign)
   * - D2
     - The settled LNA output carried the amplifier offset times 1 + G Rps, where G is the junction conductance on the inverting input (1.3e-11 S at ff_1v90_70c), so the settled offset reached -320 mV there.
     - broke offset at ff_1v90_70c
     - The feedback pseudo-resistors and reset switch sit in an isolated p-well tied to the LNA output, so every junction on the inverting input lies across the feedback network and the offset reaches the output with a gain of 1.
     - calibration (offset_settled_mv, worst 13.7 mV)
   * - D3
     - The pre-charge averages the clock spikes but freezes vcm at 5/18 of the supply at the instant of release, so a timer plateau of 10 mV moves vout by up to 2.5 mV once the filter settles.
     - offset in silicon
     - Not fixed in the first cut. The error stays inside the offset row, because the settled operating point is taken at the supply's mean and the seeds release on either level of the timer.
     - calibration (offset_settled_mv)
   * - D4
     - ngspice's reset inside a control section restores the default gmin of 1e-12 S, so the settled operating point put 1e-12 S across every junction.
     - false offset figures
     - gmin is set as a netlist option, which every reset reads again.
     - every channel bench
   * - D5
     - With cal_reset low during the chip's reset, the LNA inputs were left near 0.2 V, stage 2 saturated and the vcm buffer could not settle before the first decision.
     - broke offset at tt and ss
     - cal_fsm holds cal_short and cal_reset high through the chip's reset.
     - calibration
   * - FC1
     - At 1.9 V the start-up pull-up was stronger than the sense device, so the start-up switch stayed on (20 nA, 2.3 % of the diode branch, at ss_1v70_0c) and coupled the supply into the reference. psrr_1k fell to 64.1 dB and vcm rose to -46.7 dB against the supply.
     - broke psrr_1k at ss_1v70_0c with 1.9 V
     - A sense device of eight reference units (720 nA) against the pull-up's 208 nA at most. The switch carries at most 1.2e-14 of the diode branch, and psrr_1k is 79.1 dB or more at both ends of the supply.
     - startup (startup_share, row startup_off) and psrr (row psrr_1k_supply), each at 1.7 and 1.9 V at the three corners
   * - FC2
     - The static operating points held the comparator's set-reset latch at its metastable point, because gmin stepping starts where the latch is monostable and drops a .nodeset. The crowbar current raised the supply current of the operating point to 62.3 uA at tt_1v80_27c.
     - false operating points for ac, noise, psrr and cmrr
     - A .nodeset on cmp_raw with gminfactor 1e3, so gmin stepping starts at 1e-5 S, where the latch keeps the nodeset. The operating point draws 23.1 uA at tt_1v80_27c, as the calibration transient does.
     - ac, noise, psrr and cmrr (rows latch_ac, latch_noise, latch_psrr, latch_cmrr); calibration prints the settled latch outputs and idd_op_ua
   * - FC3
     - The gm/ID tables were swept at W = 5 um, but the kit bins its models by width, so a 6 x 100/1 um pfet at VSG = 0.823 V carried 2.18 uA where the tables predicted 2.98 uA.
     - sizes and comments off by up to 27 %
     - The sweep places one device in each of the kit's six width bins (read from the model cards), and the look-up takes a size from the bin that holds its own answer. The tables now reach L = 20 um.
     - pytest (test_tool_against_the_kit: the input pair's size and a bias unit's size in two other bins, within 8 % of an ngspice run of the kit)
   * - FC7
     - The 8 cycles between cal_short and cal_reset leave 1.4 % of a 50 mV electrode offset on Cin at 100 kohm electrodes, about 140 mV at vout.
     - offset in use with unprepared skin
     - The largest electrode impedance is 100 kohm. cal_fsm waits 20 cycles, 9.8 time constants of 100 kohm and 20.5 pF, and calibration still ends within 110 us.
     - own rows offset_100k (calibration) and stability_reset_100k (stability), with 100 kohm electrodes at every corner
   * - U1
     - A body electrode held at a supply divider puts half the ripple on both inputs as common mode.
     - psrr_1k then rests on CMRR
     - Condition of use in the datasheet's pins table.
     - none; testbenches hold it clean at vdd/2

Full-scale signals and the reset release
----------------------------------------

FC4 to FC6 were found by simulating the channel under a full-scale tone and the reset loop at every level of its release. The runs are ``signoff sim signoff/kelsense.toml BENCH`` on schematic netlists, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - FC4
     - A 4 mV tone at 200 Hz moves the mean of vout by -236 mV at ff_1v90_70c, +147 mV at tt_1v80_27c and +243 mV at ss_1v70_0c. The diffusions on the inverting input are forward-biased by the output swing inside the output's well, and the pseudo-resistors conduct unequally on the two half-cycles.
     - breaks the output level after calibration
     - Fixed. Each pseudo-resistor is one nfet whose gate and well sit at the capacitive midpoint of its two terminals, so its current is an odd function of the voltage across it, and the well's only junctions are to those terminals. On the extracted LNA the shift after 3.5 s of tone is -0.9, -0.6 and -1.4 mV at tt_1v80_27c, ss_1v70_0c and ff_1v90_70c. The earlier low-passed return and its four attempts are in the failure note on the LNA output level under a full-scale tone.
     - fullscale (own row fullscale_shift, LNA extracted); make mismatch (30 seeds); make fullscale_band (200 Hz, 1 kHz, 5 kHz)
   * - FC5
     - Drawn, each isolated p-well of the network is the base of a vertical npn whose emitters are the n+ diffusions in it and whose collector is the deep n-well. Capacitance-only extraction leaves it out.
     - adds to FC4 in silicon
     - Read again for the present wells. The diffusions in fb_well are on out and inv, and its deep n-well is on out; those in ref_well are on vcm and noninv, with the deep n-well on vcm. The well sits at the midpoint, so both emitter junctions see the same half of the swing and their mean currents, and the collector currents that follow them, cancel as the junction currents do. Simulated: benches/bipolar.py adds the kit's npn_05v5 on each of the 20 n+ diffusions in an isolated p-well, collectors on the wells' deep n-wells (out, vcm, and vdd under the bias well), and fullscale runs with and without them on the schematic.
     - make bipolar (doc/records/bipolar.txt)
   * - FC6
     - The reset loop was read only with its switches fully on or fully off. With reset_gate held at levels across its fall, the LNA margin falls to 18 degrees at tt_1v80_27c, 8 at ss_1v70_0c and 15 at ff_1v90_70c.
     - unstable release, own row stability_release
     - Out of reach at held levels. The partly conducting reset switch with Cf across it puts a pole and a zero (Cin + Cf + Cp)/Cf apart into the loop, and some level of any continuous fall puts them about the crossover, where they take about 73 degrees whatever the amplifier's bandwidth or the sequence of its compensation. The present network gives 10.0, 12.3 and 8.2 degrees at its worst held level (CI run of commit ef46432), and gave 14.5 degrees at tt_1v80_27c with the compensation held on through the fall, before the bias block's output sinks were cascoded. The release itself is judged by the own rows release_excursion and release_settle in every calibration run.
     - stability (pm_release_deg, own row stability_release with out_of_reach); calibration (release_excursion_mv, release_settle_us)

The network with midpoint-biased pseudo-resistors
------------------------------------------------

The present feedback network (see the failure note on the LNA output level under a full-scale tone) was read before it was drawn by a reviewer who had no part in it, from the schematic, the release sequence and hand calculation. NR1 to NR4 are the findings. The runs are ``signoff sim`` on the drawn LNA unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - NR1
     - The gate of the feedback pseudo-resistor swings with half the output, and its dc feed from pseudo_gate conducts exponentially more on one side, so a swing pumps the gate up by about UT ln I0(a/2UT), 41 mV at full scale, while the well's junctions pump the well down. The feedback resistance then differs from the reference's, which sees no swing, and a displacement of noninv after an electrode step, which decays with Rref (Cin + Cf + Cp) over seconds, reaches the output. By hand a 50 mV electrode step left -170 mV at vout after 5 s with the first feed (2.2 fA).
     - slow return of the output after electrode artifacts
     - In part. The feed is an nfet of the pseudo-resistor's own size, so the gate relaxes within about a second instead of about 30 s. The well's pumping stays, because its only dc paths must be its junctions to out and inv (failure note on the wells), and the pseudo-resistor's own conductance rises under a swing. On the drawn LNA a +50 mV step leaves vout 66 mV off after 5 s and 15 mV after 20 s at tt_1v80_27c, 7 and 4 mV at ss_1v70_0c, and less than 1.4 mV after 2 s at ff_1v90_70c; after a -50 mV step vout is within 2.5 mV after 5 s at every corner. A faster return after large steps needs a mode of its own. Not a row.
     - make artifact (doc/records/artifact.txt)
   * - NR2
     - The well's junction to its deep n-well on out unbalances the well's divider. At 100 fF the full-scale shift would move by about -14 mV, and capacitance from the gate to fixed nodes moves it the other way.
     - could break fullscale_shift on the drawn cell
     - The drawn well is 20.3 um by 3.4 um, with 8 fF of junction. In the extraction fb_well has 39.6 fF to out against 31.9 fF to inv and fixed nodes, and fb_gate 33.6 fF against 31.1 fF, each beside its two 0.5 pF units, so the trim capacitors of the first schematic were taken out. fullscale_shift is -0.9, -0.6 and -1.4 mV on the drawn LNA.
     - fullscale (own row fullscale_shift); make mismatch
   * - NR3
     - At ff_1v90_70c a replica of 7 pA is starved by the leakage of its own 23 um2 drain (about 8.5 pA), and the gate's diffusions outweigh a feed of femtoamperes, so the pseudo-resistance follows the leakage.
     - high-pass corner set by leakage at 70 C
     - The replicas carry 21 pA again and the feed is as strong as the pseudo-resistor. At ff_1v90_70c the gate still settles 24 mV above pseudo_gate from the leakage of its diffusions (schematic), which halves the pseudo-resistance, and the high-pass corner is 1.19 Hz there against 0.43 Hz at tt_1v80_27c.
     - ac (own row hp_corner); make lna_settling (doc/records/lna_settling.txt)
   * - NR4
     - The gates are pinned to pseudo_gate while cal_short is high, but pseudo_gate needs about 10 ms to settle after power-up, so the gates are held near vcm when cal_short falls 122 us after the supply ramp.
     - pseudo-resistance wrong for a while after power-up
     - Accepted. Both gates start alike, so the two sides stay matched, and the feed brings them to pseudo_gate: 48 mV below it at 10 ms, 3.5 mV at 1 s and 0.6 mV at 3 s at tt_1v80_27c, and 109, 4.0 and 0.2 mV at ss_1v70_0c (schematic). Until then the release step decays more slowly than Rps Cf. The calibration itself does not depend on the pseudo-resistance, because the LNA is in reset throughout.
     - make lna_settling (doc/records/lna_settling.txt)

Common-mode rejection at 50 Hz
------------------------------

The stretch row cmrr_50 was missed in the first cut (59.0 dB at ff_1v90_70c against 70 dB). The bench cmrr_sensitivity (``signoff sim benches/records.toml cmrr_sensitivity --corner C --samples 0 --schematic``) moves one group at a time by one sigma of the kit's mismatch between its matched halves and prints the CMRR that this mismatch alone would give, with the systematic part removed. Its figures on the schematic of the present network, in dB:

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27c
     - ss_1v70_0c
     - ff_1v90_70c
   * - none (systematic)
     - 71.9
     - 68.7
     - 59.4
   * - input capacitors, 40 units a side
     - 114.7
     - 114.9
     - 114.7
   * - feedback against reference unit
     - 99.8
     - 99.8
     - 99.8
   * - input pair
     - 70.9
     - 118.6
     - 113.6
   * - mirror load
     - 71.4
     - 68.5
     - 115.6
   * - feedback against reference pseudo-resistors
     - 106.1
     - 110.2
     - 67.7

The capacitors do not limit the CMRR. At ff_1v90_70c the systematic term sets the worst figure: the common mode reaches the amplifier's inputs almost whole (0.973 of the input), and the amplifier converts it with a common-mode rejection near 60 dB, because the tail's output conductance is high at 70 C and the tail carries the common mode into the mirror. At tt_1v80_27c and ss_1v70_0c the mirror load's mismatch and the amplifier's own common-mode conversion dominate. The figures of the input pair and the mirror differ widely between corners, because the conversion depends on sub-microvolt differences of the operating point across the pseudo-resistors, so they are estimates of the order of each term and not of its exact value.

On the extracted LNA the parasitic capacitance of inv against noninv adds to this. The first layout had 22 fF more on inv than on noninv, which alone gave 57 dB at tt_1v80_27c without mismatch. The second layout draws the two inputs as mirror images (see the table of its parasitics in the README).

The remedy by sizing is a cascoded tail for the LNA amplifier, which raises its common-mode rejection by the cascode's gain. It has not been designed, because it must fit the pair's headroom at ss_1v70_0c (about 0.38 V for the tail). cmrr_50 stays a listed miss.

Model, logic and the deep n-well follower
-----------------------------------------

The model, the calibration logic's testbenches, the OpenROAD flow, the deep n-well follower and the vcm settling testbench were given to a reviewer who had no part in them, to break by reading and hand calculation. The five findings below were fixed or listed. The follower's headroom, tracking, noise and supply coupling were checked by hand and held, but its start-up was not reviewed, and the CI run then showed the bias start-up failing at 1.9 V with the follower drawn, so the follower was taken out (see the failure note on the LNA output level under a full-scale tone).

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV1
     - fullscale read the mean of vout after 0.4 s of tone, while at tt_1v80_27c and ss_1v70_0c it still rose by about 32 mV/s, because the feedback network's slow pole is about 0.7 s there.
     - the row fullscale_shift read as met when it was not
     - The testbench reads the last four periods of 3.5 s of tone. The row is missed and listed.
     - fullscale (fullscale_shift_mv)
   * - RV2
     - The model's calibration yield left out the noise frozen when cal_reset opens, which it computes itself (about 6 mVrms at vout) and which is whole 20 to 30 us after release.
     - the yield does not describe silicon right after calibration
     - cal_yield keeps the definition of the offset row (what a transient shows). The stretch row cal_yield_frozen adds one draw of the frozen noise, an upper estimate, to each draw.
     - model (cal_yield_pct, cal_yield_frozen_pct)
   * - RV3
     - The release cases placed a timer edge only 150 to 900 ns into the opening of cal_reset, and the step at vout still grew toward the start of the opening.
     - the worst release step was not in the model, nor in the calibration testbench
     - The model samples edges over the whole opening and draws them uniformly in time, and names its worst edge. The calibration testbench keeps its four seeded points for the offset row, and timer_polarity and timer_edge place an edge at twelve of the model's points for the own row offset_timer_edge.
     - model (release figures, release_worst_edge_ns, release_worst_rising, cal_yield_pct); calibration (offset_timer_edge)
   * - RV4
     - vcm_settling took the largest residue of a kick 2 to 11 s after it against 10 %, which a slowly growing mode passes.
     - the row could not show an unstable closed loop
     - The row compares the residue's RMS 9 to 11 s after the kick with that 1.5 to 3.5 s after it, and a growing mode gives more than 1.
     - vcm_settling (decay_ratio, at most 0.5)
   * - RV5
     - The full-scale tone was tested at 200 Hz only, while the gate bias chain of the low-pass pair must follow middle at up to 5 kV/s at 5 kHz.
     - fullscale_shift unverified over most of the band
     - Recorded at 200 Hz, 1 kHz and 5 kHz at the three corners. With the earlier network the band's top was worse (32.3 mV at 1 kHz against 11.9 mV at 200 Hz after 0.42 s at tt_1v80_27c). With the present network, after 0.42 s of tone, the shift is -10.6, -10.6 and -10.2 mV at tt_1v80_27c, -7.0, -7.0 and -6.2 mV at ss_1v70_0c and -1.4, -1.4 and -1.2 mV at ff_1v90_70c at the three frequencies. That is the transient of the wells and gates at the tone's onset, which decays with the feedback time constant to the row's settled -0.9, -0.6 and -1.4 mV at 200 Hz.
     - make fullscale_band (doc/records/fullscale_band.txt)

Crossings and mismatch
----------------------

``make crossings`` ran every channel bench once at ss devices with 1.9 V and 0 C, ff devices with 1.7 V and 70 C, and ss and ff devices with the passives of the other extreme, with the LNA extracted (doc/records/crossings.txt). No block stopped working and no row was missed there apart from stability_release and the stretch row cmrr_50, which are listed. The offset after calibration with 10 kohm electrodes and no mismatch is 15.9 mV at ss_1v90_0c and 17.2 mV at ff_1v70_70c, the largest of the record; like the corners' offsets it comes from the charge that the extracted LNA keeps after release (see the failure note on the reset line's coupling), and it is not a row of its own because the crossings are not sign-off corners.

``make mismatch`` ran calibration, cmrr, the comparator's offset and the full-scale shift over 30 seeds at tt_1v80_27c, and the first three at ss_1v70_0c, before the run stopped (doc/records/mismatch.txt). The full-scale shift at ss_1v70_0c and the corner ff_1v90_70c are not recorded. Every recorded seed meets the offset row, with 11.8 and 8.4 mV at worst, and the comparator's offset sigma (0.9 and 0.8 mV) is about a third of half a trim step at vout.
