GIBRES design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before any design work by reading and hand calculation, and then fixed. The table below keeps each finding with its severity, the fix and the run that covers it. The tt figures are from ``signoff run signoff/gibres.toml`` on the schematic, with every block as transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, tt figure
   * - R1
     - At vcm = 0.6 V the slaves need W/L in the thousands and OA1 pulls the well into a false lock on junction current.
     - serious
     - vcm is a 0.80 V host reference. The slaves (40 µm x 1.5 µm) reach 10 MΩ at ss, 0 °C, 1.1 V with vg at 0.02 V.
     - well_headroom and res_trimmed at every corner and at 1.1 V/1.3 V, 0 °C/70 °C: 262.4 mV worst at tt, 9.73 MΩ to 10.44 MΩ at tt and 9.73 MΩ to 10.76 MΩ over all corners.
   * - R2
     - With a fixed gate the well must move about 8 mV/K and leaves the rails at ff, 70 °C, 1.1 V.
     - serious
     - vg comes from a diode-connected pfet_01v8 replica at vcm, fed by the PTAT current irep. The well stays near 0.84 V at every corner.
     - well_headroom at ff_hot, 70 °C, 1.1 V: 261.9 mV (the worst of all corners).
   * - R3
     - Conductance moves about 4 %/mV with common mode, so CMFB and input common-mode errors move R.
     - serious
     - OA1 and OA2 reference vcms, the sensed output common mode. The trimmed figure is the in-situ R1. The model takes R as the in-situ R1 and R2 after the trim, at the filter's operating point.
     - res_trimmed (in situ), fc_typical 1007.7 Hz, res_input_cm (project row, missed and pending, section 2). model_fc: 0.59 % at tt and 0.99 % worst over the four corners (``signoff run signoff/gibres.toml`` on b4731a4, array and pair extracted).
   * - R4
     - 20 µm² slave devices give a pair sigma of about 4.2 %.
     - serious
     - 60 µm² devices, each its own instance.
     - slave_mismatch, 30 samples: 1.73 % sigma.
   * - R5
     - Bulk-driven offset mismatch uses up the whole trim range.
     - serious
     - N_B = 10:9 with 720 µm² tiles in two wells, large mirror tiles, trim range -32 % to +28 % in 4 % steps.
     - trim_reach (project row), 30 samples: worst monitor error after the search 1.88 % against 2.5 %.
   * - R6
     - A sink loop at end B holds two integrators and has almost no phase margin.
     - serious
     - OA2 is a follower with its designed offset and drives B directly.
     - tuning_pm, both loops at every corner: 87.9° and 52.2° at tt, 49.5° worst (B loop, ff_hot).
   * - R7
     - The B, differential and CMFB loops close inside one block and cannot be probed.
     - minor
     - Every loop leaves gibres_core through a port pair that gibres joins.
     - tuning_loop and filter_loop insert double-injection probes at the pairs.
   * - R8
     - Formulas off by about a factor of two put code 8 near 21 MΩ.
     - minor
     - Corrected formulas, and V_os and R_T set from simulation.
     - res_untrimmed at tt: 10.13 MΩ to 10.86 MΩ.
   * - R9
     - The noise budget was understated.
     - minor
     - Op-amp input-referred noise held under 20 µV rms.
     - noise at tt: 41.2 µV against 80 µV.
   * - R10
     - THD margin was estimated at 3 dB, and the nMOS-follower fallback cannot fit.
     - serious
     - Measured early on transistors. No quasi-floating-gate coupling is needed in the first cut.
     - thd at every corner: -62.9 dB at tt, -49.6 dB at ss_cold, -51.9 dB at ff_hot.

During design a further fault of the plan was found. OA1 must hold end A at vcms + V_os and OA2 must hold end B at vcms - V_os, so the two op-amps need offsets of opposite sign, which one fixed op-amp cannot give. gibres_bdamp therefore takes its pair from outside, and gibres_tune wires the larger half of OA1's pair to the inverting side and that of OA2's pair to the non-inverting side. The tuning_loop bench and the res_trimmed rows cover it.

2 Cases from the second review
------------------------------

A second reading of the plan found four more cases. Cases 1, 3 and 4 were simulated on the whole circuit. Case 2 is covered by the live-point check of both start-up benches and its tests, and no dead start-up was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - 1
     - An input common mode of vcm ± 5 mV with the outputs held at vcm puts R1 about 15 % off value.
     - serious
     - Not built. The CMFB must reference the input common mode. A reference taken from the x nodes through a chain of slave devices was tried twice and left the CM loop unstable (doc/failures.rst). By hand estimate a subthreshold gate-sensing reference adds about 0.7 mV of second-harmonic common-mode ripple at 20 mV peak, and a resistive one loads the inputs and the in-situ measurement, so the choice is still open.
     - res_input_cm (project row) at every corner: 8.37 MΩ to 12.71 MΩ, missed and pending.
   * - 2
     - Both start-up rows pass when the circuit never starts, because a dead circuit is stable.
     - serious
     - Both benches fail unless the final value lies within 5 % of a live operating point solved at the same corner and code, and that point lies in a running range (2 MΩ to 50 MΩ, 20 mV to 200 mV across R_T).
     - settle and ptat_start at every corner, and the tests of ``check_live``.
   * - 3
     - Random CMFB offset moves R2 out of limits, and no row sees it.
     - serious
     - A mismatch row judges in-situ R1 and R2 after the trim. The CMFB offset was set mostly by its pMOS loads and its tail ratio, so the mirror units of the FD amplifier were made four times larger. R3 carries no DC current and is not measured in situ.
     - res_trimmed_mc (project row), 30 samples: 9.33 MΩ to 10.87 MΩ, met. Before the fix 8.78 MΩ to 11.25 MΩ.
   * - 4
     - The one-sided rslave_mohm reads about 5 % low, so an 11.5 MΩ slave passes.
     - serious
     - rslave_mohm and untrimmed_mohm use both sides, which cancels the first-order common-mode error.
     - res_trimmed and res_untrimmed at every corner.

3 Findings on the first cut
---------------------------

The first cut was reviewed by reading every netlist and bench, by looking at waveforms of the start-up and the loop gains, and by running the project's benches at thirteen more corners. The findings below were fixed in the second work package. Figures are from ``signoff run signoff/gibres.toml`` on commit 29d1425, before the fixed part of R_T moved to n+ diffusion (the datasheet holds the figures of the circuit as it stands, from b4731a4), with gibres_array and gibres_bdpair extracted from their layouts and every other block on the schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R11
     - The CMFB referenced vcm, so an input common mode of vcm ± 5 mV moved R1 to 8.37 MΩ to 12.71 MΩ.
     - serious
     - A second gibres_cmsense at inp and inn, outside every loop and reached through the port pair sip/sin, gives vcmi. The CMFB holds the output common mode at vcmi, so every filter node and the master sit at the input common mode.
     - res_input_cm at every corner: 9.84 MΩ to 10.52 MΩ over the four corners at vcm ± 5 mV, met. filter_cm_pm and thd at every corner.
   * - R12
     - At sf, 0 °C, 1.1 V the circuit did not start: the well went to vss, the array junctions clamped the filter nodes near 0.4 V and the supply drew 27 µA.
     - serious
     - OA1's sink is cascode-limited near 200 nA, a follower from vcm clamps the well about 0.4 V under vcm, and sf_cold is a locked corner.
     - settle, ptat_start, res_trimmed and tuning_pm at sf_cold: settle 3.82 ms, ptat_start 0.022 ms, res_trimmed 9.80 MΩ to 10.37 MΩ and tuning_pm 59.1° at sf_cold, all met. Start-up waveform of the earlier circuit in doc/failures.rst, section 4, and the later start-up fixes in section 6.
   * - R13
     - pfet_01v8 at exactly L = 20 µm has a negative Pclm at ss, and signoff's runs skip the model check.
     - serious
     - No device at that length. The W = 1 µm bin at long L is broken at ss too and is avoided.
     - ``tests/test_bins.py``: every MOS geometry of ip/ through ngspice with the model check on at tt, ss, ff, sf and fs, with the two known bad bins as its own cases.
   * - R14
     - The n-wells of the drawn blocks load ma, mb, vcms and the array well, and the schematic had none.
     - minor
     - The wells were estimated one level up until the blocks were drawn. Both blocks are now simulated from their extraction, which carries 1.14 pF (wa) and 1.03 pF (wb) per pair and 0.43 pF on the array well, and the estimates are removed.
     - tuning_pm and filter_cm_pm on the extracted core: tuning_pm 55.0° worst (B loop, ff_hot) and filter_cm_pm 57.2° worst (ff_hot), met.
   * - R15
     - Start-up settling had 1 ms of margin.
     - minor
     - The clamp keeps the well near its working range, the Miller capacitance of OA1 was halved so the well climbs twice as fast, and gibres_precharge holds vcmt, ma and mb at vcm until the bias is up.
     - settle at every corner: 2.60 ms at tt, 3.36 ms at ss_cold, 1.74 ms at ff_hot and 3.82 ms at sf_cold. At ss, 0 °C, 1.3 V the crossing reads 4.83 ms (doc/crossings.rst).
   * - R16
     - Trim reach was judged at tt only.
     - minor
     - trim_reach and res_trimmed_mc run 30 samples at every corner.
     - trim_reach: 2.32 % worst (ss_cold), met at every corner. res_trimmed_mc: 9.39 MΩ to 10.96 MΩ except R2 at ff_hot samples 12 and 19 (8.93 MΩ), missed and pending. Both followed the CMFB's offset, which the undegenerated CMFB lowered about three times (doc/failures.rst, section 6).
   * - R17
     - The trim search kept code 15 on a dead monitor.
     - minor
     - The search stops the run with an error when the monitor at the kept code lies outside 2 MΩ to 50 MΩ.
     - ``tests/test_trim_search.py``: a dead and a latched monitor both stop the run.

4 Findings on the revision
--------------------------

The revised plan was reviewed again before the second work package. Its findings and their coverage are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R18
     - The in-situ resistance would include the input sense's current.
     - serious
     - The input sense reaches inp and inn through its own port pair, and the trim bench measures its current with ammeters and subtracts it.
     - Project row sense_apart: in-situ R1 with the sense fed from drives of its own, -0.003 % to 0.002 % from the normal figure at every corner.
   * - R19
     - A trim with the inputs off vcm leaves the slaves off value.
     - serious
     - The trim search stops the run with an error when either input is more than 0.25 mV from vcm during the sweep. The datasheet's trim procedure states the condition.
     - The trim search in every full-chip bench, and ``tests/test_trim_search.py`` with an input 0.3 mV off vcm in both directions.
   * - R20
     - vcmi would need 7 ms to 9 ms at ss, 0 °C when the inputs rise with the supply.
     - serious
     - gibres_precharge holds vcmi at vcm until the PTAT current flows, decided by a bias detector, and the sense devices are anti-parallel. The start-up bench ramps the input drive with the supply.
     - settle at every corner with the drive ramping: 3.82 ms worst (sf_cold), met.
   * - R21
     - A clamp alone cannot hold the well against OA1, whose output device sinks 6 µA to 50 µA.
     - serious
     - OA1's sink is limited by a cascode from the bias mirror, near 200 nA, so the clamp wins.
     - settle and res_trimmed at sf_cold: settle 3.82 ms and res_trimmed 9.80 MΩ to 10.37 MΩ, met. Transient-fallback notes: none in any deck of the sign-off run at the four corners, the 120 trim mismatch runs included, after the PTAT start-up pull-up was made always on (doc/failures.rst, section 6).
   * - R22
     - Unequal sense dividers make the output common mode overshoot an input common-mode step.
     - minor
     - The CMFB senses are high-resistance, so the capacitors set both midpoints, and two 22 µm x 22 µm capacitors on vcmi make it a little slower than vcms, so the outputs approach a step from below.
     - Project rows cm_step_follow and cm_step_overshoot at every corner: follow 4.997 mV to 4.998 mV, overshoot 0.01 % worst (sf_cold), met.
   * - R23
     - The planned array row had 24 devices, not 26.
     - minor
     - The array holds 26 devices (22 active, 4 dummies).
     - LVS of gibres_array in ``signoff run signoff/core.toml``: 26 devices and 19 ports match.
   * - R24
     - At ss, 0 °C, 1.1 V with low passives, filter_ac's operating point came from the transient fallback with the outputs 295 mV high (fc = 18.4 kHz).
     - serious
     - The PTAT start-up pull-up is always on, so the PTAT's DC solution no longer hangs on nodes that carry about 1 pA, and the new precharge switches are long enough that the DC solution at fs, 70 °C, 1.1 V converges too.
     - doc/crossings.rst, corner ss_cold_low: filter_ac reads 1085 Hz and no bench there falls back. The one fallback left at a crossed corner is the trim bench's code-8 point at ff with high passives, 70 °C, 1.1 V, listed in signoff/pending.

5 Findings on the built specification and the plan beyond it
-------------------------------------------------------------

The built specification was reviewed, and then the plan for the work beyond it. Each finding is listed below with the run or test that covers it, or the work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R25
     - THD at 20 mV fell from -62.9 dB in the first cut to -49.5 dB at tt and -46.2 dB at ss_cold.
     - serious
     - Each slave resistor's gate follows the mean of its ends through gibres_gateboot (two 1 pF units and a 1 GΩ bias to vg), and the master's gate follows mb, so neither the channels' own common-mode swing nor the 2f ripple of the tuning reference modulates the slaves. The gates sense the mean of the ends, not the midpoint, so the midpoint's rectification (R46) does not enter. The biquad capacitors are 4.6 % smaller for the bootstrap capacitance (doc/failures.rst, section 11).
     - The locked thd row and the stretch rows thd_margin (at most -55 dB at 20 mV) and thd_50mv (at most -40 dB at 50 mV) at every corner, figures of the release run in the README.
   * - R26
     - The model reads its resistance from the whole chip.
     - serious
     - The model holds the tuning law R_slave = 4 V_AB / I_master times the small-signal factor, with the trim code and the temperature as its inputs, and every parameter from gibres_tune, gibres_ptat with gibres_bias, gibres_array, gibres_gateboot, gibres_fdamp and gibres_biquad alone (datasheet, section 8).
     - model_r (the model's R against the in-situ R1 at the res_trimmed points and at codes 0 and 15) and model_fc at every corner.
   * - R27
     - The filter could not be switched off.
     - serious
     - Pin pd switches every bias branch off, holds the outputs, the well, vcmi and the master ends at vcm and ties vcmt and vcms to the outputs, and wakes through the power-on precharge, which now lasts until the op-amps are biased and resets the tuning op-amps' stage 1 (doc/failures.rst, section 9).
     - Project rows pd_supply_current, pd_input_current, pd_wake and pd_ramp_current at every corner, and the planted fault pd_startup_stack. Figures of the release run on c7386db named in the README, and the power-down bench (on eb109dc) at the six crossed corners in doc/crossings.rst.
   * - R28
     - res_trimmed_mc missed by 1 of 240 values, which fails the release.
     - minor
     - The miss was decomposed, and the CMFB's loads and diodes doubled in width (doc/failures.rst, section 10). After the gate bootstrap reshuffled the draws (4 of 240 outside), the trim drives the monitor at the slaves' mean level with 2.5 mV across it (doc/failures.rst, section 11). The split of R1 and R2 with the output common mode is cut at the CMFB (R39).
     - res_trimmed_mc at every corner with 30 samples, and the statistical rows of R39 beside it.
   * - R29
     - Only the array and the pair are drawn.
     - minor
     - Not yet made. The biquad, the filter op-amp, the bulk-driven op-amp core and the PTAT are drawn next.
     - core.toml with six cells, in that work.
   * - R30
     - The trim failed on some wafers at the crossed passive corners.
     - serious
     - The range stays 1.80:1 after three recorded attempts at it (doc/failures.rst, section 10), and the spread that it must cover is cut at its cause instead (R38).
     - ``make crossings``: the trim bench with 16 samples at ss_cold_low and ff_hot_high at the sign-off seed and at seed 7 (doc/crossings.rst).
   * - R31
     - Power-down did not re-arm the precharge.
     - serious
     - pd pulls pgb high through xarm, so the precharge holds its nodes throughout power-down. The wake bench holds pd for 11 ms.
     - pd_wake at every corner.
   * - R32
     - The PTAT start-up stack alone exceeded the power-down budget.
     - serious
     - The stack's top device takes its gate from pd, and kick is held low.
     - pd_supply_current and pd_ramp_current. With the stack left on (fault pd_startup_stack) the ramp figure reads 19.9 nA at ff_hot.
   * - R33
     - The filter op-amp's lvt drivers leak in power-down.
     - minor
     - A standard-Vt header on each driver's source. The drivers alone leaked 2.91 nA each at ff_hot.
     - pd_supply_current at ff_hot.
   * - R34
     - The trim step is coarser at low codes.
     - minor
     - Bit 3 switches in a second string that multiplies R_T by 30/22, so a step is at most 1/22 of R_T (4.5 %) at any code over a range of 1.80:1. A 1.96:1 linear range was tried first and missed trim_reach at three corners, and a near-geometric 2.05:1 trim last, which missed trim_reach at ff_hot (2.74 %) (doc/failures.rst, section 10).
     - trim_reach at the four corners with 30 samples: 1.74 % to 1.89 % worst on c7386db (1.82 % to 2.17 % on eb109dc), against 2.68 % at ss_cold with the linear trim.
   * - R35
     - Slowing the tuning loops cannot restore the linearity.
     - serious
     - Separated first: with the well, vg, ma and mb held by ideal sources THD improves by 1.2 dB at tt and 1.3 dB at ss_cold, and with ideal linear slaves it reads -109 dB, so the channels' own common-mode dependence dominates. Once the slaves follow their mean, the reference's 2f ripple sets the floor, which the master's bootstrap removes. The loops keep their speed.
     - The separating runs and the three THD attempts in doc/failures.rst, section 11.
   * - R36
     - The tuning law as first written reads 3 % to 6 % low.
     - serious
     - The slave's small-signal resistance comes from gibres_array alone with I_master forced through the master at V_AB, and I_master is taken less the current of OA1's pair well on ma (113 pA at ff_hot).
     - model_r and model_fc at every corner.
   * - R37
     - The biquad has no substrate port.
     - minor
     - Not yet made, part of the drawing work.
     - LVS of the drawn gibres_biquad, in that work.

6 Findings on the power-down build and the plans for the common mode and the macro
----------------------------------------------------------------------------------

The power-down build was reviewed on mismatch draws that the sign-off run does not use, and then the plans for the array's common-mode sensitivity and for the macro. Each finding is listed below with the run or row that covers it. The linearity work took the gate bootstrap (capacitors from the ends' mean, a high-resistance bias to vg) instead of level shifters on each midpoint, so findings R42, R43, R45 and R46, which concern the shifters, are answered by that choice. R47 to R51 concern the drawing work and the macro and are covered there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R38
     - The trim ran out of codes on other draws.
     - serious
     - The untrimmed spread was split by block (benches oa_offset, master_current and array_spread at tt, reported rows spread_vab, spread_imaster, spread_iptat, spread_monitor and spread_slaves). The op-amps' V_AB was the largest share, and in it the two single-device pull-downs of stage 1. Each pull-down is now a stack of four long units, σ(V_AB) falls from 1.27 mV to 0.71 mV, and with the CMFB's offset cut (R39) the untrimmed R1 spreads 4.3 % to 5.3 % against 6.2 % to 8.6 % (doc/failures.rst, section 12). The trim stays four bits.
     - trim_reach at the four corners with 30 samples, and ``make crossings`` on 67265a1 with 16 samples at ss_cold_low and ff_hot_high at the sign-off seed and at seed 7 and 30 samples of seed 7 at the four corners: every one of 184 samples finds its code within 1.94 % (doc/crossings.rst).
   * - R39
     - The in-situ resistance left its limit on other draws.
     - serious
     - The trim drives the monitor at the slaves' mean level (datasheet, section 5). R1 and R2 still split with the output common mode, about 1.7 % and 2.1 % a mV, so the CMFB's loads and diodes are degenerated, its mirror units have four times the area, and the CM senses attenuate to keep the loop's margin: the output common-mode offset of gibres_fdamp alone falls from 1.03 mV to 0.56 mV σ (bench cm_offset, reported row spread_cm_offset).
     - Project rows res_trimmed_3sigma and res_trimmed_3sigma_r2 (mean ± 3σ of R1 and of R2 within 9 MΩ to 11 MΩ over 30 samples at every corner), res_trimmed_mc, and the trim rows with 30 samples of seed 7 at the four corners in ``make crossings``.
   * - R40
     - The datasheet's input common-mode range was ±5 mV.
     - minor
     - The filter_ac bench also reads fc with both inputs 50 mV below and above vcm, the code held from the trim at vcm, and the pin table states the range that the row holds.
     - Stretch row fc_input_cm at every corner.
   * - R41
     - Mismatch took most of the THD margin.
     - serious
     - The second harmonic came from the CM senses: their branches were resistive at 200 Hz, so their mismatch turned the differential swing into a common-mode one, which the array mixed into the second harmonic. Each branch of gibres_cmsense is a stack of four units with 16 times the area (doc/failures.rst, section 12).
     - Project row thd_mc (mean + 3σ of THD at 20 mV and 200 Hz over 16 samples at every corner, at most -40 dB).
   * - R42
     - At 0 °C the gates have no room below them for a shifter.
     - serious
     - No shifter is used. Each gate rests at vg and follows its ends' mean only through its coupling capacitors. A run at sf_cold with the input at vcm - 5 mV and 50 mV peak was not made.
     - thd_50mv at every corner.
   * - R43
     - The master's midpoint is not its common mode.
     - serious
     - The master's gate follows mb through capacitors and rests at vg, so no gate senses a midpoint at DC.
     - model_r and res_trimmed at every corner.
   * - R44
     - Gates on their own common mode barely narrow the trim spread.
     - serious
     - The trim spread is treated on its own (R38).
     - R38's rows and runs.
   * - R45
     - A low-offset shifter would load each midpoint with 1.5 pF to 2.9 pF.
     - serious
     - No shifter is used. Each gate cell puts about a quarter of its 2 pF of coupling across its resistor, which the biquad's capacitors (4.6 % smaller) and the model's gate network (cga, cgb, cgg, rgate) take up.
     - fc_typical and model_fc at every corner.
   * - R46
     - The midpoint rectifies.
     - serious
     - The gates sense the mean of the two ends through equal capacitors, not the midpoint.
     - The THD rows and the model's THD record.
   * - R47
     - Once a block is drawn, a planted circuit fault in its SPICE moves nothing.
     - serious
     - Not yet needed: the blocks that carry the faults (gibres_biquad, gibres_ptat, gibres_tune) are still simulated from their schematics. Each fault changes the layout script and the SPICE alike once its block is drawn.
     - The faults check of gibres.toml after each block is drawn, in the drawing work.
   * - R48
     - gibres_core cannot be listed as the configurations stand.
     - serious
     - For the macro: gibres_core's cell entry will name ip/gibres_tune.spice too, and a parent enters a configuration only with its layout.
     - lvs and pex of gibres_core and gibres in core.toml, in the macro work.
   * - R49
     - The trim and model benches would not see the drawn core.
     - minor
     - For the macro: both benches will list gibres_core and include only the levels above the netlist.
     - model_fc with the macro extracted, in the macro work.
   * - R50
     - The antenna plan named the wrong nets.
     - minor
     - For the macro: trim pins beside the PTAT, layer hops or diodes, and Magic's antenna check as the own check, pending under core:drc.
     - That check, in the macro work.
   * - R51
     - The area estimate left out the biquad's dummy ring.
     - minor
     - The budget is 0.20 mm² to 0.22 mm², recomputed once the biquad is drawn. The CMFB's new capacitors (about 16 pF of cap_mim_m3_1), its larger mirror units and its resistors add about 0.025 mm² of devices.
     - The datasheet's area table, in the drawing work.
   * - R52
     - The flat extraction redraws every mismatch sample.
     - minor
     - The yield rows that R39 and R41 name are built before any block is switched to its extraction.
     - res_trimmed_3sigma and thd_mc at every corner.

7 Findings on start-up and wake-up
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - S1
     - Slaves still moved after the gate release: 13.4 ms at tt, 1.1 V, 0 °C with vcm rising.
     - serious
     - Amplifier inputs held, longer precharge, later release, faster vcmt sense.
     - settle, settle_ends, settle_vcm, settle_vcm_ends: at most 3.48 ms.
   * - S2
     - vcm order and power-down length unnamed. vcm after the supply misses 5 ms.
     - minor
     - Pin rows and datasheet section 6 require vcm before or with the supply. Wake-up rows name 11 ms of power-down.
     - Documents only.
