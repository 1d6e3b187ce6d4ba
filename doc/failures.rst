GIBRES design failures
======================

Each failure met while building the first cut is kept below with its cause and fix. Figures are from block benches outside CI unless a row is named.

1 Early risk figures
--------------------

The three riskiest figures of the plan were measured first, on the whole circuit at the schematic level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - THD at ss_cold (R10)
     - -49.6 dB against -40 dB, so the quasi-floating-gate fallback is not needed. It is the worst corner.
   * - Well at ff_hot and 1.1 V (R2)
     - 0.84 V, 261.9 mV from vdd, the worst headroom of all corners.
   * - Tuning-loop phase margins (R6)
     - Well loop 87° to 88° at every corner, B loop 49.5° at ff_hot to 55.0° at ss_cold.

2 Failures
----------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - OA1 and OA2 could not both hold their ends with one op-amp.
     - A follower holds its output at ref - V_os, and OA1 senses A on its inverting input, so one offset sign gives zero volts across the master.
     - gibres_bdamp takes the pair from outside, and gibres_tune wires the larger half to opposite sides in OA1 and OA2.
   * - Standard pfet_01v8 mirrors could not run at 1.1 V.
     - At 50 nA and long L they need 1.0 V to 1.13 V of source-gate voltage.
     - All PTAT and bias mirror pMOS are pfet_01v8_lvt. The standard device is kept where a high threshold helps (start-up pull-up, trim inverters).
   * - The bias cascodes could stay at zero current.
     - The cascode bias came from a branch that was itself cascoded by that bias.
     - Every nMOS cascode takes its gate from iref, with lvt cascodes for headroom.
   * - The ir cascode had 70 mV of headroom at 0.82 V and 1.1 V.
     - The cascode bias diode put the pMOS units 0.21 V below vdd.
     - One 1 µm x 20 µm diode leaves 0.11 V to 0.125 V, so the cascode keeps 0.17 V.
   * - Bulk drive was much weaker than n - 1 predicts.
     - The slope factor of long pfet_01v8 is about 1.7 in this kit, and the bulk coefficient is smaller still.
     - N_B = 10:9 in place of about 4:3, for 15.3 mV to 17.1 mV of V_os.
   * - 180 µm² pair tiles gave 0.95 mV sigma of V_os.
     - The pair and the nMOS mirror contributed about half each, magnified by the weak bulk gain.
     - Pair tiles of 720 µm² and mirror tiles of 720 µm².
   * - The larger tiles moved the master 2.8 mV off vcms, about 8 % of R.
     - The drains of the pair halves sat at different voltages.
     - Stage 2 of gibres_bdamp resized (W = 210 µm) so that dp sits at dm.
   * - The large mirror cut the B-loop margin to 32° to 37°.
     - More capacitance on the first-stage nodes.
     - Miller capacitance doubled to 3.6 pF and stage 2 raised from 40 nA to 60 nA.
   * - The FD amplifier's CM loop had -180° at DC.
     - The filter resistors make the input common mode follow half the output common mode, and a tail current rising with it closed a positive CM loop with gain above one.
     - Every mirror unit is self-cascoded and the input pair is lvt for headroom. The CM loop now has +81 dB at 0°.
   * - DM phase margin was 39° with a plain Miller capacitor.
     - Right half-plane zero at gm2/Cc.
     - A res_high_po nulling resistor in series with each Miller capacitor, 57° to 64°.
   * - The CMFB sense pseudo-resistors were 0.3 GΩ to 1.3 GΩ.
     - Their well was tied to vdd.
     - Each well on its own output, 17 MΩ to 270 MΩ.
   * - An nfet with L = 30 µm failed to netlist.
     - The model bins stop at L = 20 µm.
     - Mirror tiles use L = 20 µm.
   * - Transient currents alternated from step to step on steady nodes (startup bench false miss).
     - Trapezoidal integration rings on the capacitive currents of the slow tuning nodes.
     - Every simulation uses ``method=gear`` through the [spice] options of signoff/gibres.toml.
   * - The untrimmed decks missed fc_corners at ff_hot (1292.7 Hz).
     - Code 8 at ff with low capacitors, while the product is trimmed.
     - Every full-chip bench first searches the code at 27 °C and 1.2 V on the monitor and holds it (bench/lib/trim_search.spice): 1159.0 Hz.
   * - The probe benches read no data after the trim search was added.
     - ngspice numbers its plots across analysis types, so fixed names such as ac1 pointed elsewhere.
     - Each injection run writes its own file, and the post-processing pairs them.
   * - The CMFB offset was 1.4 mV sigma, and in-situ R1 or R2 left 9 MΩ to 11 MΩ in 3 of 60 values (res_trimmed_mc, 8.78 MΩ to 11.25 MΩ).
     - The pfet_01v8_lvt diode-to-load mismatch and the ratio of the stage-1 tail to the CMFB tail dominate, not the CMFB pair. The monitor sits at vcm while the master follows vcms, so the offset turns into a trim error.
     - Every nMOS mirror unit and every pMOS load and CMFB diode of gibres_fdamp is four times wider: 9.33 MΩ to 10.87 MΩ.
   * - The larger pMOS units cut the CM margin to 45.8° at ff_hot.
     - Four times the gate capacitance on cmo and cmi lowers the pole of the CMFB diode.
     - A second sense capacitor on each output: CM 53.4°, DM 52.4° at ff_hot.
   * - First attempt at an input common-mode reference failed (res_input_cm, attempt 1).
     - The CMFB was referenced to the common mode of the x nodes through a chain of eight slave devices, with C_X and C_F resized for its conductance. The CM probe read -223° and THD fell to -12.6 dB at tt, so the loop was not stable in that form.
     - Reverted.
   * - Second attempt at an input common-mode reference failed (res_input_cm, attempt 2).
     - The same x-node chain with 3.6 pF from its midpoint to vss, and C_X (19.7 pF) and C_F (6.43 pF) resized for the chain's conductance of half a filter resistor at x. fc returned to 1006 Hz, but the phase of the CM loop gain passed -180° near 200 Hz with a gain near 100, the probe read -271° and THD was -9.6 dB at tt. The low-frequency poles were not traced.
     - Reverted. res_input_cm stays pending until a stable input common-mode reference is found.
   * - The tuned resistance drifts about -7 % from 0 °C to 70 °C.
     - V_os is not exactly PTAT, because the bulk coefficient changes with temperature.
     - It kept res_trimmed inside 9 MΩ to 11 MΩ but missed the 5 % stretch row at ss_cold, 0 °C, 1.1 V (10.76 MΩ). Section 8 corrects it in R_T.

3 Input common-mode reference and start-up
------------------------------------------

The CMFB now holds vcms at vcmi, the input common mode from a second gibres_cmsense at sip and sin. OA1's sink is cascoded from the bias (about 200 nA), a follower from vcm clamps the well about 0.4 V under vcm, and vcmi is precharged to vcm until the PTAT current flows. The failures met on the way are kept below. Figures are from ``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Output common mode 1.2 mV above vcms at sf_cold (filter_ac, sense devices of 1 µm x 19.9 µm).
     - The L = 19.9 µm bin reads 540 MΩ at sf, 0 °C. About 9 pA leaves vcms through the drain junctions of the pair halves (ngspice's junction gmin of 1 pS on 19 reverse-biased drains), and the sense resistance turns it into an offset.
     - Sense devices of 2 µm x 8 µm: 0.56 mV at sf_cold. Superseded by the three-sense arrangement in the last rows.
   * - DC operating point by transient fallback in 10 of 18 solutions of filter_ac at tt (sense devices of 1 µm x 4 µm).
     - Not traced to one device. Each of the L = 8 µm, L = 19.9 µm and single-device variants converged at tt.
     - Reverted to L = 8 µm.
   * - Fresh DC solution failed at tt, 70 °C, 1.1 V and elsewhere, and the trim bench read 0.81 MΩ (tt, 70 °C, 1.3 V) and -284.6 MΩ (ff_hot, 70 °C, 1.1 V).
     - A second DC solution of OA1 and OA2. With the well of one pair half far below the tail node, the source junctions of that half take the whole tail current, stage 1 starves, dp floats at pA and keeps the output stage on, so the cascode sinks about 100 nA and holds mb near 0.02 V.
     - Two equal 0.5 nA sinks on dm and dp (xld, xlp in gibres_bdamp) pull dp low in that state, and cancel through the mirror in normal operation. The latched states are gone, and the whole sign-off run shows no transient fallback in any deck at the four corners.
   * - 3 of 120 trim mismatch runs (sf_cold samples 24 and 25, ss_cold sample 25) and every bench at ss, 0 °C, 1.1 V with low passives reached an operating point only through the transient fallback.
     - Traced later to the PTAT start-up (section 6).
     - Section 6.
   * - vcmi reached 0.8 V only after 6 ms at sf_cold with anti-parallel sense devices (startup, settle 6.43 ms).
     - The bulk coefficient of pfet_01v8 is weak, so the device with its well on mid gains little current from forward body bias.
     - vcmi is precharged to vcm by gibres_precharge until the bias is up: settle 5.44 ms.
   * - res_input_cm 8.60 MΩ to 11.90 MΩ at tt with the precharge in place.
     - The detector pull-up (one pfet_01v8 with its gate at vss) carried about 50 nA against the 5 nA detector, so the switch stayed on and vcmi sat at vcm.
     - The pull-up gate is at vdd, so it only leaks: 10.16 MΩ to 10.20 MΩ at tt.
   * - Settle 5.44 ms at sf_cold and 5.15 ms at ss_cold.
     - vcms lags the outputs by hundreds of mV during the ramp, because the gate-to-body capacitance of the two pair halves on vcms is much larger than the sense capacitors. The CMFB then rails the outputs high and low for about 1.5 ms, and the well climbs from the clamp (0.43 V) to its tuned value between 2 ms and 5 ms, slewed by OA1.
     - OA1 keeps one Miller capacitor (1.8 pF), so the well climbs twice as fast, and the pair wells moved off vcms (last rows): 4.57 ms at sf_cold and 4.50 ms at ss_cold.
   * - THD -35.2 dB at sf_cold and -36.8 dB at ss_cold, CM phase margin 25.2° at ff_hot.
     - A spectrum at sf_cold showed about 1 mV of common-mode ripple at 400 Hz on the outputs and x nodes against 0.27 mV on the master, which modulates every slave at 2f and makes the third harmonic. The 2 µm x 8 µm sense devices lie far below the sense capacitors' impedance at 400 Hz, so each midpoint followed the rectified resistive average, and the two senses rectified differently because vcms carried the pair wells.
     - The CMFB senses (output and input) use 0.5 µm x 16 µm devices, eight times the resistance, so the capacitors set the midpoints. A third sense at the outputs with the 2 µm x 8 µm devices (gibres_refsense) gives the tuning loop its reference vcmt and carries the pair wells, where the low resistance keeps the leakage offset small. The CMFB pair is degenerated by about 2 MΩ of res_high_po: THD -46.9 dB at sf_cold and -45.9 dB at ss_cold, CM phase margin 48.8° at ff_hot.
   * - B-loop phase margin 44.5° at tt and 40.5° at ff_hot.
     - The cascode added to OA2's output stage and the heavier load on mb moved the B loop's crossover up to about 2.2 kHz.
     - OA2 has four Miller capacitors (7.2 pF) and OA1 one: B loop 55.3° at ff_hot and 59.8° at sf_cold.
   * - Trim search failed after the second stage's sink limit was removed from OA2 (cascode gate at vdd).
     - Not traced. The trim search stopped with the inputs 0.68 mV from vcm after a transient fallback at tt and ff_hot.
     - Reverted. OA2 keeps the cascode.
   * - OA1 and OA2 referenced to vcmi: start-up at sf_cold ended at 14.8 MΩ against a live point of 10.1 MΩ.
     - vcmi is precharged to vcm while mb is still near 0 V, so the pair half of OA2 whose well sits on mb is forward-biased at its source, takes the tail current and reverses the loop's sign.
     - Reverted. The tuning loop references vcmt, a sense at the outputs.
   * - Matching capacitors on vcms: THD -42.3 dB and settle 6.85 ms at sf_cold.
     - They lowered the divider ratio of vcms, which amplified the ripple of vcmi into the outputs.
     - Removed.
   * - CM phase margin 31.3° at ff_hot with the high-resistance output sense.
     - The CM loop crossed over near 31 kHz, above the pole of the load gates on cmi. More sense resistance did not help (32.1°).
     - The CMFB pair's sources are joined through 24 res_high_po units (about 2 MΩ), which lowers the loop gain: 48.8° with a crossover near 18 kHz. 32 units slowed start-up to 6.55 ms at sf_cold.
   * - Output common-mode overshoot of 11.5 % to 17.8 % after an input common-mode step (cm_step_overshoot).
     - vcmi and vcms responded alike, and the outputs overshot.
     - Two 22 µm x 22 µm capacitors on vcmi make it slower than vcms, so the outputs approach a step from below: 4.9 % at ff_hot.

   * - res_trimmed_mc missed at every corner: in-situ R2 8.77 MΩ to 12.24 MΩ at tt, 8.40 MΩ to 12.82 MΩ over the corners, while R1 stays within 9.7 MΩ to 10.6 MΩ.
     - The CMFB pair had been given a tail for each half with 2 MΩ between the sources. A shared tail with 1 MΩ on each source (attempt 1) left R2 at 8.76 MΩ to 12.23 MΩ at tt. The degeneration lowers the pair's transconductance about five times, so the mismatch of the CMFB's load and tail units reaches the input five times larger and the output common mode, where R2 sits, moves off the input common mode by a few mV. With the undegenerated CMFB of the first cut (attempt 2, a diagnosis only) R2 reads 9.60 MΩ to 11.16 MΩ at tt over the same 30 samples, but that CMFB has 31° of CM phase margin at ff_hot.
     - Attempt 3 kept the undegenerated CMFB and halved the CM loop gain by tying half of the first-stage load units to the reference-side diode cmd instead of cmi. Its operating points then came from the transient fallback at sf_cold and ff_hot, and the trim search stopped with the inputs 3.7 mV to 5.9 mV from vcm, so it was reverted. Attempt 4 is in section 6.
   * - trim_reach missed at ff_hot: the worst of 30 mismatch samples needed more than code 15 and ended 7.65 % from 10 MΩ.
     - The same CMFB offset (section 6).
     - Section 6.
   * - Crossings (doc/crossings.rst): filter_dm_pm 41.4° at ss, 0 °C, 1.1 V with low passives and 44.9° at ss, 0 °C, 1.3 V. settle 5.18 ms at ss, 0 °C, 1.3 V. Every bench at ss, 0 °C, 1.1 V with low passives reached its operating point through the transient fallback.
     - The third sense (gibres_refsense) adds 3.6 pF to each output and lowers the differential margin. The start-up and fallback causes are in section 6.
     - Section 6.

4 Start-up at sf_cold
---------------------

The table below gives the startup bench at sf_cold (sf, 1.1 V, 0 °C, code 7) with the supply and the input drive ramped from 0 V over 100 µs. The monitor is read at vcm ± 5 mV, and its live point is 10.31 MΩ.

.. list-table::
   :header-rows: 1

   * - Time
     - well
     - vg
     - vcms
     - vcmi
     - Monitor
     - Supply current
   * - 0.1 ms
     - 0.553 V
     - 0.930 V
     - 0.070 V
     - 0.803 V
     - 485 MΩ
     - 0.13 µA
   * - 0.3 ms
     - 0.456 V
     - 0.752 V
     - 0.930 V
     - 0.798 V
     - 1289 MΩ
     - 1.18 µA
   * - 1.0 ms
     - 1.097 V
     - 0.785 V
     - 0.592 V
     - 0.794 V
     - 815 MΩ
     - 0.49 µA
   * - 2.0 ms
     - 0.425 V
     - 0.022 V
     - 0.801 V
     - 0.801 V
     - 1.00 MΩ
     - 1.18 µA
   * - 3.0 ms
     - 0.456 V
     - 0.017 V
     - 0.800 V
     - 0.800 V
     - 1.15 MΩ
     - 1.12 µA
   * - 4.0 ms
     - 0.687 V
     - 0.017 V
     - 0.800 V
     - 0.800 V
     - 6.75 MΩ
     - 1.09 µA
   * - 5.0 ms
     - 0.742 V
     - 0.016 V
     - 0.800 V
     - 0.800 V
     - 9.93 MΩ
     - 1.09 µA
   * - 8.0 ms
     - 0.748 V
     - 0.015 V
     - 0.800 V
     - 0.800 V
     - 10.31 MΩ
     - 1.09 µA

The well never falls below the clamp level, the supply current stays under 1.2 µA, and the DC solution at this corner converges without the transient fallback.


5 Drawn core
------------

The failures below were met while drawing gibres_array and gibres_bdpair and checking them with ``signoff run signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Magic reported 30 LU.3 errors in the array.
     - Every point of p-diffusion must lie within 15 µm of an n-tap. With 40 µm tall devices, a tap ring alone leaves the middle of the row about 20 µm away.
     - A narrow n-tap column on the well net between every two device pairs, which adds 1 µm per gap.
   * - Port labels in the array were resized by Magic.
     - A label placed over metal that exists only in the device subcell is not on the top cell's metal.
     - The script paints metal in the top cell under each label.
   * - Every well island of the pair came out as a separate net.
     - The generator's default guard ring has contacts but no first metal over them, so vias placed on the ring reached nothing.
     - The tiles are drawn with ``viagt 100 viagb 100``, which puts first metal on the top and bottom of each tap ring.
   * - The substrate ring of the pair broke mcon spacing and metal1 width at its corners.
     - The kit's ``sky130::guard_ring`` with vias on all four sides.
     - Vias on the top and bottom sides only.
   * - The schematic junction perimeters of both drawn cells were half of the extracted ones.
     - pd and ps were written as W + 2 x 0.29 µm, while the generator's diffusion has a perimeter of 2 (W + 0.29 µm).
     - Both schematics take the extracted perimeters (80.58 µm and 160.58 µm).
   * - The model check rejected pfet_01v8 at W = 1 µm and L = 19.9 µm at ss, as well as L = 20 µm.
     - The kit's W = 1 µm bin has a negative Pclm at ss for L from about 8 µm up, and the W = 0.42 µm bin only at exactly 20 µm.
     - ``tests/test_bins.py`` runs every MOS geometry of ip/ through ngspice with the model check on at tt, ss, ff, sf and fs, and its own cases hold both bad bins.

6 Corners closed
----------------

The failures below were met while closing the last rows at the four corners and the crossings. Figures are from ``signoff sim`` runs of one bench, with gibres_array and gibres_bdpair extracted and the other blocks on the schematic, except where a row names the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - DC operating point by transient fallback at ss, 0 °C, 1.1 V with low passives (every bench) and in 3 of 120 trim mismatch runs at the cold corners.
     - The PTAT start-up pull-up was a stack of four pfet_01v8 gated by vbn, which carries about 1 pA at ss, 0 °C once the PTAT runs. With PTAT and bias alone, dynamic gmin stepping already failed there, and the whole chip then failed every stepping method. With the stack's gates at vss the whole chip converged by gmin stepping at the same corner and code.
     - The stack is eight L = 19.9 µm devices with their gates at vss, always on (3 nA at ss, 0 °C to 17 nA at ff, 70 °C, 1.3 V), and the pull-down xmss is W/L = 8, so kick stays under 7 mV and the PTAT current does not move. Supply current rises by 8 nA at tt. No deck of the sign-off run falls back.
   * - Monitor against master resistance spread 7.3 % (sigma of 30 samples at tt, code 8, 27 °C), which took the trim search past code 15 at ff_hot (trim_reach 7.65 %).
     - A diagnostic op on each sample split the monitor's error into the pair offsets, the master current and the ratio of monitor to master. The ratio moved 3.4 % per mV of output common-mode offset: the master is referred to vcmt at the outputs and the monitor sits at vcm, so the CMFB offset (2.4 mV sigma) went straight into the trim range, as it went into R2.
     - Attempt 4 below. The ratio's spread is 3.7 % at ff_hot and trim_reach reads 2.32 % worst.
   * - res_trimmed_mc, attempt 4: undegenerated CMFB with a lag capacitor (10.9 pF) from vcms to vss. CM phase margin 47.4° at ff_hot, but settle gave no figure at sf_cold (8.43 MΩ at 8 ms against a live point of 10.2 MΩ).
     - The capacitor starts the ramp with vcms near 0 V and can recharge only through the high-resistance sense, so the CMFB rails the outputs and the output common mode creeps back for several ms.
     - Replaced. The same capacitance between vcms and vcmi (5.4 pF) gave 48.6° but settle 5.41 ms at ss_cold and no figure at sf_cold, because vcmi is precharged at t = 0 while vcms is not, so the capacitor starts charged to 0.72 V.
   * - res_trimmed_mc, attempt 4 without a lag capacitor: CM phase margin 35.7° at ff_hot.
     - The undegenerated pair doubles the CM loop gain, and the crossover (36 kHz) lands near the pole of the large load gates on cmi.
     - The first-stage loads and the cmo and cmd diodes are W = 4 µm instead of 16 µm at L = 20 µm, four times less gate area on cmi, and the shared CMFB tail is 200 nA with four cmo units: CM margin 53.4° at ff_hot with a crossover near 42 kHz. The CMFB's input-referred offset falls to 0.85 mV sigma at ff, 27 °C (0.5 mV mean), R2 to 9.39 MΩ to 10.68 MΩ at tt and trim_reach to 1.99 % at tt. Twice the load or tail area, or four times the pair area, each moved that sigma by 0.11 mV or less.
   * - settle gave no figure at ss_cold and sf_cold with the new CMFB (0.87 MΩ at 8 ms at sf_cold).
     - With the outputs no longer railing at start-up, vcmt starts about 0.5 V low and the 2 µm x 8 µm sense devices, for which the model reports a threshold near 1.1 V, pass under 1 nA into the several pF of pair wells on vcmt.
     - gibres_precharge also holds vcmt at vcm: settle 3.88 ms at ss_cold but 6.08 ms at sf_cold. Wider refsense devices (5.74 ms), half the refsense capacitance (6.33 ms), lvt refsense devices (transient fallback, inputs 4.5 mV from vcm) and a precharge of vg to vss (6.79 ms) did not help.
   * - settle 6.08 ms at sf_cold with vcmt precharged.
     - The master ends ma and mb start near 0.17 V and slew on the 12.5 nA master current for about 1 ms, and OA1 rails the well meanwhile. Its recovery couples several mV into vcmt through the pair wells, which then decays through the refsense for about 5 ms.
     - gibres_precharge also holds ma and mb at vcm: settle 3.78 ms at sf_cold, 3.48 ms at ss_cold, 4.84 ms at ss, 0 °C, 1.3 V.
   * - Transient fallback in the trim bench at fs, 70 °C, 1.1 V (crossings fs_cold_lv and fs_hot_hv), with the in-situ R1 at 2.2 MΩ to 221 MΩ.
     - The precharge switches on ma and mb (lvt, L = 0.5 µm, about 80 pA off at 70 °C). Without them, or with only the vcmt switch, the deck converges. L = 2 µm, W = 0.42 µm with L = 4 µm and a switch well on vdd still fell back; the mechanism is not traced further.
     - The three new switches are L = 8 µm (about 1.6 MΩ on, which still precharges the nodes within the ramp): no fallback at fs, 70 °C, 1.1 V and none in the sign-off run.
   * - filter_dm_pm 41.6° at ss, 0 °C, 1.1 V with low passives and 45.0° at ss, 0 °C, 1.3 V (crossings).
     - The nulling resistor (4 x 84 kΩ) falls with low res, and its zero rises above the output pole.
     - Six units (about 0.5 MΩ): 47.7° and 52.4° there, 52.1° worst at the four corners.
   * - Transient fallback in the trim bench at ff with high res and cap, 70 °C, 1.1 V (crossing ff_hot_high), at the code-8 point after the trim (open).
     - The precharge switches again: without all three new ones the deck converges, while without only those on ma and mb, or with their wells on vdd, it still falls back. Dynamic gmin, true gmin and source stepping all fail from the solution at the trimmed code (3).
     - Open, listed in signoff/pending. Removing the switches would lose the start-up at sf_cold.


7 Model and planted faults
--------------------------

The failures below were met while building the Verilog-A model, its parameter bench and the two planted circuit faults. Figures are from ``signoff sim`` runs of the named bench at tt, with gibres_array and gibres_bdpair extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - With one C_F unit left out (the planted fault biquad_cf_unit), the transistors read 1085.2 Hz and the model 975.0 Hz, so model_fc missed by 10.2 %, although the parameter bench had measured the short side (6.00 pF).
     - The model card passed cfp and cfn while the module still had one parameter cf. ngspice warns "unrecognized parameter" and keeps the default, so the model ran on 7.5 pF and the clean run's 0.56 % agreement hid it.
     - The module takes cfp and cfn, and every deck that gibres/trim.py or gibres/model.py runs fails on an unrecognized parameter (tests/test_trim.py). With the fault the model now reads 1078.8 Hz against 1085.3 Hz (on 16deccf).
   * - OA2's pair placed as OA1's, with its larger half on mb, was planned as the tuning-loop fault. The array then reads far below 10 MΩ (the monitor 0.91 MΩ at code 15 at tt), and the trim search stops every full-chip deck on a dead chip.
     - Every full-chip bench trims first, so such a fault leaves the row with no value. signoff counts a run that gives no value as an error, which catches no fault.
     - The tuning-loop fault is OA2 left with one Miller capacitor (oa2_miller_cap). The chip still runs, and tuning_pm reads 24.9° at tt and 20.4° at ff_hot.
   * - The noise bench wrote no density record at first (``setplot noise1`` found no such plot).
     - The plots of a full-chip deck are numbered after the trim search's analyses, so the spectrum plot is not always noise1.
     - ``setplot previous`` after the noise analysis, which always reaches the spectrum.


8 Temperature drift of the tuned resistance
-------------------------------------------

Before this attempt the trim bench at tt (``signoff sim signoff/gibres.toml trim --corner tt --samples 0``) read the in-situ R1 below. The drift is -4.4 % from 0 °C to 70 °C, about -0.64e-3/K, and it is steeper below 27 °C. The stretch row res_trimmed_5pct missed at tt, 0 °C, 1.1 V.

.. list-table::
   :header-rows: 1

   * - Point
     - 0 °C, 1.1 V
     - 0 °C, 1.3 V
     - 70 °C, 1.1 V
     - 70 °C, 1.3 V
   * - In-situ R1 at tt, res_high_po R_T
     - 10.665 MΩ
     - 10.474 MΩ
     - 10.193 MΩ
     - 10.005 MΩ

The tuned resistance is V_os R_T / V_PTAT, and a step of the code moves it by 0.97 times the step of R_T. R_T therefore needs about 0.65e-3/K more than the 0.51e-3/K of res_high_po. In the kit, res_generic_nd has tc1 = 1.42e-3/K, res_generic_pd 1.26e-3/K (its body is the n-well, which would need vdd), res_generic_po 0.89e-3/K, and res_iso_pw does not follow the temperature in ngspice (26.21 kΩ at both 0 °C and 27 °C in a run of the resistor alone). With res_generic_nd, about 0.71 of R_T at code 7 must be diffusion, which is the whole fixed part of 17 units. A unit of w = 0.42 µm and l = 194 µm reads 51.25 kΩ at 0 °C, 53.27 kΩ at 27 °C and 56.59 kΩ at 70 °C alone (1.43e-3/K), the same 53.3 kΩ at 27 °C as the poly LSB, so the trim range and the LSB are unchanged. Its junction leaks about 16 pA at 70 °C against about 40 nA in R_T. The kit's card for it holds tref, which ngspice ignores with a warning, so the reference temperature is ngspice's 27 °C instead of 30 °C.

The trim bench at the four corners (``--samples 0``) then read the figures below. The stretch row is met at all 16 points, with 10.499 MΩ at ff_hot, 70 °C, 1.1 V and 10.480 MΩ at tt, 0 °C, 1.1 V the closest to its limit. The trimmed code moved from 4 to 6 at ss_cold and from 10 to 8 at ff_hot, because the diffusion spreads less than the poly over the passive corners.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 0 °C, 1.1 V
     - 0 °C, 1.3 V
     - 70 °C, 1.1 V
     - 70 °C, 1.3 V
   * - tt, 7
     - 10.480 MΩ
     - 10.294 MΩ
     - 10.397 MΩ
     - 10.206 MΩ
   * - ss_cold, 6
     - 10.367 MΩ
     - 10.192 MΩ
     - 10.252 MΩ
     - 10.055 MΩ
   * - ff_hot, 8
     - 10.469 MΩ
     - 10.279 MΩ
     - 10.499 MΩ
     - 10.321 MΩ
   * - sf_cold, 7
     - 10.181 MΩ
     - 10.111 MΩ
     - 10.189 MΩ
     - 9.993 MΩ

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - res_trimmed_mc, attempt 5: the diffusion R_T, in the sign-off run on b4731a4.
     - The misses at ff_hot (R2 at 8.93 MΩ in samples 12 and 19) were set partly by the fall of the tuned resistance from 27 °C to 70 °C, which the diffusion R_T removes. The fixed part of R_T now draws no poly mismatch, so every sample is a new draw.
     - One of 240 values misses: R1 reads 11.02 MΩ at ff_hot sample 9, where the monitor reads 10.08 MΩ and R2 10.26 MΩ. The range over the corners is 9.10 MΩ to 11.02 MΩ. The row stays open in signoff/pending.
   * - With the diffusion R_T, the trim bench at ff with high passives, 70 °C, 1.1 V (crossing ff_hot_high, ``make crossings`` on 16deccf) still gives no figure.
     - The run with the input sense at inp and inn now converges there (R1 10.22 MΩ at code 2), but with the sense fed apart the trim search's first operating point, at code 8, falls back to the transient after dynamic gmin, true gmin and source stepping fail.
     - Open, listed in signoff/pending. Every other crossed case converges and meets its binding rows.
   * - With the diffusion R_T, mismatch sample 19 of the trim bench at tt gave no figure: "the trim search chose another code with the input sense apart".
     - Codes 7 and 8 read 9.80163 MΩ and 10.19834 MΩ, both 1.983 % from 10 MΩ. With the sense fed apart, code 7 read 9.80166 MΩ, and the search tipped to code 7. Both codes lie within trim_reach.
     - The run with the sense apart now holds the code that the first run chose, so both figures of sense_apart are taken at one code.


9 Power-down
------------

The pin pd switches every bias branch off: the PTAT's start-up stack is opened at its top device, vbp is pulled to vdd and vbn, kick and iref to vss, ifd is pulled to vss, and the gates of the filter op-amp's stage-1 outputs to vdd. gibres_precharge holds the outputs at vcm throughout power-down, and its detector is re-armed by pd, so vcmi, ma, mb and the well are held at vcm, and vcmt and vcms at the outputs, until about 0.55 ms after the PTAT current flows again (at sf, 0 °C), as after a supply ramp. The failures met on the way are kept below. Figures are from ``signoff sim`` runs of one bench, with gibres_array and gibres_bdpair extracted and the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Supply current in power-down 6.98 nA at ff_hot (powerdown), against a budget of 10 nA.
     - An operating point with pd high and an ammeter in each block's supply gave 5.88 nA in gibres_fdamp, of which 2.91 nA in each lvt output driver with its gate at vdd.
     - Each driver's source is switched by a standard-Vt pfet (W/L 8/0.15) on pd: 2.57 nA at ff_hot, 0.15 nA at tt.
   * - settle 5.52 ms at sf_cold (startup) with the outputs held by pMOS switches from vcm on pg, and no figure with those switches on pdb (the record still moved at 8 ms).
     - A pMOS switch from vcm conducts while vdd is still below vcm, whatever its gate, so it held the outputs through the early supply ramp. Removing only the two output switches gave 4.26 ms.
     - The outputs are held by nMOS switches (lvt, W/L 1/1) on pd, which conduct only with pd high: settle 4.19 ms. The driver headers at W/L 4/0.5 then gave 6.91 ms, and at 8/0.15 3.18 ms, because their drop slowed the outputs while the CMFB pulled them up after the ramp.
   * - Wake-up, attempt 1: the well pulled to vdd in power-down. No figure at sf_cold, the monitor still 1 % off at 8 ms after pd fell.
     - The x nodes and the amplifier inputs floated to 0.88 V with the slaves off. On wake-up OA1 slewed the well from vdd to the clamp and back, ma and mb swung to 0.98 V, and the coupling through the pair wells left vcmt 17 mV high, which decays through gibres_refsense for several ms.
     - The well is held at vcm instead (attempt 2).
   * - Wake-up, attempt 2: the well held at vcm by an nMOS switch on pd. No figure at sf_cold.
     - The slaves now hold every filter node at vcm, but the switch lets go when pd falls, before the precharge ends, and OA1 rails the well to vdd while ma is still held.
     - The switch moved into gibres_precharge on pgb, so the well is held with ma and mb until the PTAT current flows (attempt 3).
   * - Wake-up, attempt 3: the well held with the other precharged nodes. 6.08 ms at sf_cold with 12 ms of record after wake-up, 3.52 ms at ss_cold, 1.58 ms at tt and 1.45 ms at ff_hot.
     - The precharge ends about 30 µs after the PTAT current flows, because the detector sees iref while the filter op-amp's bias ifd needs about 0.1 ms more. The CMFB tail then turns on after the release, its source falls about 0.3 V, and the outputs swing from 0.40 V to 0.84 V. The output senses and gibres_refsense keep part of that swing as offsets of about 15 mV, which decay for several ms at 0 °C.
     - Kept until attempt 6, with the row pd_wake open at sf_cold in signoff/pending.
   * - Wake-up, attempt 4: a detector capacitor of 1.9 pF instead of 0.2 pF, so the precharge lasts about 0.4 ms.
     - Wake-up reads 4.93 ms at sf_cold, but the precharge after a supply ramp lasts as long, and settle reads 5.12 ms at sf_cold, a locked row. 0.85 pF gave 5.01 ms and 0.45 pF 6.57 ms for settle.
     - Reverted.
   * - Wake-up, attempt 5: the detector on ifd instead of iref, so the precharge ends once the filter op-amp is biased.
     - The CMFB swing now falls inside the precharge, which the nMOS output switches cannot hold, and vcmt, held by its 1.6 MΩ switch, followed it to 0.73 V and ended 55 mV high. No wake-up figure at sf_cold, settle 5.45 ms.
     - Reverted. vcms held with the other nodes (with either detector capacitor) gave no wake-up figure either.
   * - Wake-up, attempt 6, the cause traced with every node of the loops saved (6.13 ms at sf_cold before it).
     - Three things moved the loops after the precharge ended. The well's nMOS switch took the slow node pgb, so it let go tens of µs before the pMOS switches on pg, and OA1 lifted the well to vdd meanwhile. Each tuning op-amp's stage 1 was still charging its mirror (5760 µm² of gate on a 20 nA tail), so its stage 2 was off, and on release ma and mb swung to 1.03 V and the well to 1.10 V. These swings and the CMFB tail's turn-on left vcmt 12 mV above the outputs and vcms and vcmi 20 mV under them, and gibres_refsense drains vcmt with a time constant of about 1.2 ms at 0 °C.
     - The detector capacitor is 3.5 pF, so the precharge outlasts the op-amps' bias turn-on. The switches take two sharp copies of pgb (pg and hold) and let go at one time. pgb ties each tuning op-amp's stage-1 output to its mirror diode (gibres_tune, xrs1 and xrs2). vcmt and vcms are tied to both outputs instead of vcm (xswt1, xswt2, xsws1, xsws2). pd_wake reads 1.38 ms (tt), 1.62 ms (ss_cold), 0.93 ms (ff_hot) and 1.66 ms (sf_cold), and settle 1.71, 2.34, 1.42 and 2.31 ms, on f20d5ef.
   * - Attempt 6, first cut: vcmt and vcms tied to the outputs by pMOS switches with their wells on vcmt and vcms.
     - The DC operating point at ff, 70 °C, 1.3 V fell back to a transient after source stepping failed, and the trim search then stopped with the inputs 0.31 mV from vcm, because the pulled vcm sat 0.3 mV low.
     - Wells on the outputs: no fallback in the corner runs, but the trim bench at ff, 70 °C, 1.1 V fell back once, when its 5 mV differential input was applied. Wells on vdd, so no junction joins a sense to an output: no fallback in the 34 trim decks at ff_hot.
   * - Attempt 6 without the stage-1 resets, detector capacitor 1.8 pF.
     - settle 6.17 ms at sf_cold, wake-up 3.42 ms.
     - The resets are kept.
   * - Attempt 6 with a 0.2 pF detector capacitor.
     - The start-up record had not settled within 5 % of the live point at its end, and wake-up read 5.04 ms at sf_cold.
     - A larger capacitor.
   * - Attempt 6 with the stage-1 resets on the sharp copy hold and a 1.8 pF detector capacitor.
     - settle 3.50 ms and wake-up 3.04 ms at sf_cold, but in the trim bench with 30 mismatch samples at ff_hot the DC operating point fell back to a transient in 6 samples, after dynamic gmin, true gmin and source stepping had all failed. In one of them the transient left pgb at 0.71 V with 5.9 nA still flowing in xdet, so the in-situ R1 read 119.8 MΩ. Rerunning the 30 samples' trim decks (not the sense-apart decks) with the resets' gates on pgb gave no fallback, and with them on vss none either.
     - The resets take pgb, which lets go of them before pg switches. With 1.8 pF settle then read 4.32 ms at sf_cold, and with 3.5 pF 2.31 ms.
   * - Attempt 6 with the well held by a pMOS switch on pg from vcm.
     - With the resets on hold: wake-up 3.57 ms and settle 3.74 ms at sf_cold, against 3.18 ms and 3.43 ms with the nMOS switch on hold. With the resets on pgb: settle 5.29 ms. A pMOS switch from vcm also conducts while vdd is below vcm and feeds vcm into the rising supply through OA1's load.
     - The nMOS switch on hold is kept. At 0.3 V of VGS it does not hold the well against OA1 during the precharge, and a switch ten times wider did not either (settle 4.29 ms against 4.32 ms).


10 Trim on every wafer and the release row
------------------------------------------

The trim bench was run with 16 mismatch samples at the two corners whose passives are crossed against the process (``signoff sim`` of a configuration written by ``python3 -m gibres.crossings``, on 6b0ba32). At ss with low passives the codes spread from 9 to 15, and the sample at code 15 reads 10.03 MΩ on the monitor, so it is still in reach. trim_reach reads 1.65 % worst there. At ff with high passives the codes spread from 1 to 5, trim_reach reads 2.38 % worst, and no deck of the 42 simulations falls back to the transient operating point.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Transient fallback of the trim sweep at ff with high passives, 70 °C, 1.1 V (crossing ff_hot_high), on ffc9a10.
     - The fallback point is not a DC solution. The precharge detector is caught halfway (pgb 0.31 V with xdet at full current) and vcmt sits at 0.61 V. From code 3 upward the sweep then lands in a latched PTAT state with the start-up device on (kick 0.41 V), where the monitor reads 93.5 MΩ at every code. On 6b0ba32 the same decks converge, but 26 of 42 logs at that corner need true gmin stepping after plain Newton and dynamic gmin stepping fail. Restoring any single block of ffc9a10 did not bring the fallback back, so the DC solution around the PTAT start-up loop is ill-conditioned at ff and converges on Newton's path.
     - Open as a finding. The crossing converges on the current circuit, so its pending row is removed.
   * - Trim range, attempt 1 (R34): 16 fixed diffusion units and a poly LSB 1.1 times the old one, a range of 1.96:1.
     - ss with low passives then uses codes 8 to 14 and ff with high passives 0 to 5, but the steps at the codes of the four corners grow to 4.8 % at code 6, and trim_reach missed at tt (2.56 %), ss_cold (2.94 %) and sf_cold (2.51 %) with 30 samples. The needed R_T has a mismatch sigma of about 7 % at the crossed corners, so covering them at 2.5 sigma needs about 2.1:1. A linear 4-bit trim over that range has a step of at least 6 % at the bottom of the band the four corners use, and the best monotonic weight set found by search leaves 2.69 % to 2.77 % worst.
     - Reverted. The range stays 1.88:1 (17 units plus the code), which covers both crossed corners with the 16 samples run, and trim_reach keeps its limit of 2.5 %.
   * - res_trimmed_mc, decomposition of the recorded miss (R1 11.02 MΩ at ff_hot sample 9, on 6649322).
     - R1 reads 3.5 % above the monitor at equal bias from device mismatch, and the monitor itself drifts 3.5 % from 27 °C to 70 °C in that sample because OA1's and OA2's offsets leave the master's voltage 3 mV under its PTAT value. The CMFB offset pulls R1 down in that sample (1.9 %), so it is not the cause there. The power-down devices changed the mismatch draws, and the same row then missed at ff_hot sample 15 with R2 at 8.75 MΩ, where a 2.8 mV threshold step between the CMFB's load units and the cmo diodes gives 4.8 mV of output common-mode offset.
     - Attempt 6 below.
   * - res_trimmed_mc, attempt 6: the first-stage loads and the cmo and cmd diodes of gibres_fdamp are W = 8 µm instead of 4 µm.
     - The load-to-diode mismatch falls by about 1/√2. At ff_hot the 30 samples read 9.05 MΩ to 10.78 MΩ and trim_reach 1.69 %, and the CM loop's margin falls from 53.4° to 49.0°.
     - Kept. On 26a4dd7 the row was met at ff_hot but missed twice at sf_cold with new draws.
   * - trim_reach after the precharge of wake-up attempt 6 (f20d5ef), which reshuffled the draws.
     - ss_cold sample 18 needs a code between 2 and 3, where one step of 17 units plus the code moves the monitor 5.5 %, and the monitor reads 2.68 % from 10 MΩ. The same run missed res_trimmed_mc once (8.97 MΩ at ff_hot sample 18). The linear 4-bit trim leaves up to half of 5.9 % at code 0 whatever the draws.
     - Trim range, attempt 2 below.
   * - Trim range, attempt 2 (R34): 22 fixed LSB, bits 0 to 2 add 1, 2 and 4 LSB, and bit 3 switches in a second string of 8 LSB with its own 8/22, 16/22 and 32/22 LSB segments on bits 0 to 2, so it multiplies R_T by 30/22. The range is 1.80:1 and a step is at most 1/22 (4.5 %) of R_T.
     - The range spans about the same R_T as before (17.9 to 32.2 old LSB against 17 to 32), one old LSB less at the bottom. On the monitor at tt a step is 4.3 % at codes 0 and 8 and 3.4 % at 7 to 8, against 5.6 % at code 0 before. With 30 samples at each corner trim_reach reads 1.82 % (tt), 2.17 % (ss_cold), 1.87 % (ff_hot) and 1.99 % (sf_cold) worst, and res_trimmed_mc 9.00 MΩ to 10.82 MΩ, on eb109dc's circuit (``signoff sim`` of the trim bench).
     - Kept. res_trimmed_mc is met on these draws, with 9.0007 MΩ at ff_hot sample 2 as its nearest value to the limit, so the row is not robust to new draws.
   * - ``make crossings`` on eb109dc, trim with 16 samples at the crossed passive corners.
     - At ff with high passives 2 of 16 samples need less R_T than code 0 gives: the monitor reads 11.82 MΩ and 10.83 MΩ there. At ss with low passives one sample needs code 15 (10.15 MΩ). These 32 draws span about 2.06:1 in the monitor. A 4-bit trim whose steps keep trim_reach under 2.5 % spans about 1.80:1 with the bit-3 string and 1.71:1 with binary segments, and a geometric set of 15 steps over 2.06:1 would need 4.9 % steps.
     - Open, listed in signoff/pending. Every other crossed case meets its rows, and no deck fell back to the transient operating point.
   * - Where the spread comes from, on eb109dc's draws at the crossed corners (the 16 sample decks of ``make crossings`` rerun at 27 °C and 1.2 V, code 8, with signoff's ngspice start-up file, and the monitor's log regressed on the master voltage V_AB = V_os1 + V_os2 and the master current).
     - The monitor's log varies with a sigma of 0.085 at ff_hot_high and 0.073 at ss_cold_low. The master voltage explains most of it: V_os of each tuning op-amp varies with a sigma of 0.87 mV to 1.05 mV about a 31 mV sum, and the monitor goes with V_AB to the power 1.4, a part of 0.069 to 0.083. The master current adds 0.035 (PTAT 0.023, the bias mirror to ir 0.025) and what is left, the array's own mismatch, 0.028. In sample 2, the extreme at ff_hot_high, V_AB reads 34.7 mV against a mean of 30.7 mV, which alone raises the monitor by about 18 %.
     - Only area in the bulk-driven op-amps (already 6480 µm² a side in the pair and 2880 µm² a side in the mirror) or a larger designed offset would narrow the spread; neither fits a trim repair.
   * - Trim range, attempt 3 (R34): a near-geometric 4-bit trim. Four strings in series, each a scaled copy of the first: R_T = (19 + b0 + 2 b1) (23/19)^b2 (23/19)^(2 b3) units, every string 15/19 n+ diffusion, a range of 2.05:1 with steps of 4.7 % to 5.2 % at every code.
     - First as a study on the recorded monitor sweeps of 152 draws (the 120 of the release run's trim bench and the 32 of ``make crossings``, each sweep interpolated in R_T): every law of this form that covers the 32 crossed draws lowers res_trimmed_mc to 8.80 MΩ to 8.90 MΩ at ff_hot, and with a 5 % step (2.07:1) no placement covers both crossed corners. Then simulated (``signoff sim`` of the trim bench, which draws anew because the PTAT gained devices): at ff_hot with 30 samples trim_reach reads 2.74 % (sample 27) and res_trimmed_mc 9.28 MΩ to 10.98 MΩ; at ff_hot_high the 16 samples use codes 4 to 10 and trim_reach reads 2.11 %; at ss_cold_low sample 10 runs out of codes (its code-8 R1 reads 6.43 MΩ, the monitor 8.85 MΩ at code 15), and res_trimmed_mc reads 8.89 MΩ.
     - Reverted. A 4-bit trim whose step keeps trim_reach under 2.5 % spans at most about 2.07:1, and the crossed corners with mismatch need 2.1:1 or more, while every step over 4.5 % takes margin from res_trimmed_mc. The crossing stays in signoff/pending after three recorded attempts, with the 30/22 string kept: at ff_hot_high, sample 2 reads 11.82 MΩ on the monitor at code 0.

11 Linearity and the gate bootstrap
-----------------------------------

Every slave resistor's gate is now coupled to the mean of its two ends by gibres_gateboot, and the master's gate to mb, so the array's conductance no longer follows its own common mode at signal frequencies (section 10 of the plan, the first row of its table). The runs that separated the mechanisms come first. They are ``signoff sim`` of the thd bench on 7bc6f2b, with the deck edited by hand where a node is held, and 20 mV peak differential at 200 Hz.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20

   * - Case
     - tt
     - ss_cold
   * - Circuit of 7bc6f2b
     - -49.67 dB
     - -46.37 dB
   * - Well, vg, ma and mb held by ideal sources at their tuned values
     - -50.88 dB
     - -47.71 dB
   * - First cut (0afb4d7) under today's bench, without the pd pin
     - -62.85 dB
     - -49.64 dB
   * - Every slave an ideal 10 MΩ resistor, everything else transistors
     - -109.0 dB
     -
   * - Slave gates on the ends' mean through ideal 2 pF and 4 GΩ
     - -52.67 dB
     - -53.93 dB
   * - The same, gates on the midpoint instead of the mean
     - -51.09 dB
     -
   * - Slave gates on the mean, and the master's on the mean of ma and mb (ideal 8 pF)
     - -67.27 dB
     - -60.79 dB

The distortion is the array's own, almost all of it the third harmonic, and the loops' share with the gates untouched is about 1.3 dB. Once the slaves no longer follow their common mode, the tuning reference's ripple dominates: with the slave gates on the mean at tt, vcmi carries 0.37 mV of 2f ripple from the input sense's rectification while the inputs carry none, vcms 0.37 mV, the outputs 0.18 mV and vcmt 0.39 mV, and the well moves 1.70 mV to keep the master's current. Holding the tuning nodes then gives -61.85 dB with the gates on the mean and -65.30 dB on the midpoint. The first cut's tt figure was not traced further, because its ss_cold figure is within 3.3 dB of today's.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - THD attempt 1: the six slave gates bootstrapped by gibres_gateboot, the master's gate on vg. At 20 mV -52.2 dB (tt), -53.2 dB (ss_cold), -58.0 dB (ff_hot), -56.5 dB (sf_cold), and at 50 mV -34.6 dB, -37.0 dB, -38.7 dB and -41.4 dB.
     - The 2f ripple of vcmt moves the master's common mode, and the well, which moves about 4.5 times as much to hold the master's current, modulates every slave.
     - Attempt 2.
   * - THD attempt 2: the master's gate also bootstrapped, from the mean of ma and mb. At 20 mV -57.7 dB to -66.6 dB over the corners, at 50 mV -42.0 dB to -48.9 dB, but the well loop's phase margin fell to 46.1° at ff_hot.
     - The gate followed ma, so a well step that moved ma also turned the master further, which raised the well loop's gain (crossover 1.64 kHz against 1.58 kHz).
     - A second 1.8 pF Miller unit on OA1 restored 51.5°, but start-up settled in 5.66 ms at tt and wake-up in 8.2 ms, so it was dropped. Attempt 3.
   * - THD attempt 3, kept: the master's gate follows mb alone, which carries the same reference ripple as ma.
     - The well loop no longer sees the gate. Both loops keep 51° or more at every corner. The figures of the release run are in the README.
     - Kept.
   * - Dead operating point at tt after the bootstrap bias was added (filter_ac gain -113 dB, vg 0.67 V, well 0.43 V).
     - The bias diode's current came from one 0.42 µm x 19.9 µm pfet on OA1's bias gate, which carried 4.8 nA at tt and 5 nA to 14 nA over the corners against 1 nA intended, more than the 5 nA irep that holds vg down. Narrow pfet_01v8 devices do not scale with W/L.
     - Ten 4 µm x 19.9 µm units in series, 1.41 nA at every corner and temperature.
   * - Start-up ended in a latched state (monitor 0.61 MΩ at 8 ms against a live 10.0 MΩ at tt).
     - The gates were tied to vg during the precharge, so the 0.8 V rise of the filter nodes drove about 13 pC through the coupling capacitors into vg, which rose to 0.68 V. Only irep sinks vg, so the gates were released 0.3 V to 0.6 V above vg and turned the master and the slaves off.
     - vg is pulled to vss (xswg) until the PTAT current flows (pge, a faster copy of pgb), and the replica then lifts vg and every gate.
   * - The pull-down of vg in power-down drew 2.05 nA into each input at ff_hot (pd_input_current, at most 1 nA).
     - pge was held high in power-down like pgb, and vg at vss turned the slaves on between the inputs and the held nodes.
     - pge is held low in power-down, so vg is left to the replica: 6 pA to 11 pA.
   * - Slave gates 5 mV to 30 mV from vg 1 ms after the precharge ended, and R3's gate 67 mV above vg at 4 ms at sf_cold, while the monitor's settling row still passed.
     - The gates were released on pgb, before vg, the filter nodes and the master ends had settled, and a gate keeps a later swing of its ends for about 2 ms. The start-up bench read only the monitor, whose gate was on vg.
     - Every gate is released on pgm, about four times later than pgb. The start-up bench reads the in-situ R1 with a 5 mV differential drive for its settling figure, and the monitor's time is printed beside it.
   * - The bias device of gibres_gateboot reads 0.74 GΩ to 1.08 GΩ (gds at the operating point, four corners) against about 8 GΩ intended, so each gate follows its ends above about 60 Hz to 90 Hz.
     - The narrow nfet_01v8 (0.42 µm x 16 µm) conducts several times more than its W/L against the bias diode.
     - Kept, because the distortion falls with frequency: at ss_cold and 20 mV the transistors read -70.6 dB at 50 Hz, -63.5 dB at 100 Hz and -58.2 dB at 200 Hz. A narrower corner would lengthen start-up.
   * - Every gate sits up to 0.6 mV under vg at 70 °C (0.2 mV at tt) and so does the master's, while the monitor's gate was on vg (about 0.6 % between the monitor and the slaves at 27 °C).
     - Junction leakage of the bias device and the reset switch through the 1 GΩ channel.
     - The monitor's gate has its own gibres_gateboot cell, so the trim sees the same offset.
   * - The -3 dB corner fell 4.6 % (950.75 Hz at tt).
     - Each bootstrap puts about a quarter of its coupling capacitance across its resistor.
     - C_F and C_X units 4.6 % smaller: 993.96 Hz at tt.
   * - vcm sources up to 18 µA (ff_hot) for about 0.2 ms at power-on, against a pin load under 30 nA in use.
     - While pge holds vg at vss, the replica conducts from vcm with its full V_SG.
     - Open. Stated in the pin table of the datasheet.
   * - res_trimmed_mc after the bootstrap (7303943): 4 of 240 values outside 9 MΩ to 11 MΩ, 9.46 MΩ to 11.01 MΩ at tt, 9.59 MΩ to 11.20 MΩ at ss_cold, 9.32 MΩ to 10.83 MΩ at ff_hot and 9.45 MΩ to 11.07 MΩ at sf_cold, with trim_reach met.
     - The new cells reshuffled the mismatch draws of a row that had been met 0.01 % inside its limit (section 10). The monitor sat at vcm during the trim while the slaves sit between vcm and the output common mode (R39).
     - Attempt 7.
   * - res_trimmed_mc, attempt 7: the trim drives the monitor at the slaves' mean level m = vcm + (output common mode - vcm)/2, read at the operating point before the sweep, with m ± 5 mV. 2 of 240 outside: 9.63 MΩ to 10.87 MΩ at tt, 9.79 MΩ to 11.06 MΩ at ss_cold, 9.64 MΩ to 10.83 MΩ at ff_hot and 9.58 MΩ to 11.12 MΩ at sf_cold (``signoff sim`` of the trim bench, 30 samples).
     - In ss_cold sample 30 (R1 11.06 MΩ, R2 10.45 MΩ) the CMFB's offset of 1.55 mV puts R1 and R2 on either side of the monitor's level, R1 reads 5.4 % above the monitor at equal common mode and bias from device mismatch, the monitor rises 3.7 % from 27 °C, 1.2 V to 0 °C, 1.1 V, and the trim left it 1.2 % high. Over the 30 samples at ss_cold R1 averages 4.1 % above the trimmed monitor. Without mismatch at ss, 27 °C, 1.2 V, R1 reads 1.5 % above the monitor, which reads 9.846 MΩ with 10 mV across it and 9.929 MΩ with 5 mV: the 10 mV drive reads the sinh's chord, about 1 % under the small-signal resistance that R1 shows with 2.5 mV across it.
     - Kept, and attempt 8.
   * - res_trimmed_mc, attempt 8: the monitor is driven at m ± 1.25 mV, the 2.5 mV that each slave carries when the in-situ R1 is read.
     - 240 values from 9.38 MΩ to 10.98 MΩ: 9.57 MΩ to 10.58 MΩ at tt, 9.71 MΩ to 10.98 MΩ at ss_cold, 9.38 MΩ to 10.58 MΩ at ff_hot and 9.58 MΩ to 10.75 MΩ at sf_cold, with trim_reach at most 1.89 % (``signoff sim`` of the trim bench, 30 samples). The highest value, ss_cold sample 10, lies 0.2 % inside the limit.
     - Kept. The row is met on these draws but not robust to others: the spread of R1 about the monitor (sigma about 3 % of R1 over the trimmed monitor, with 30 samples at ss_cold, ff_hot and sf_cold in attempt 7) is device mismatch between the monitor and the slaves, the CMFB's offset and the trim step, and a row on its statistics is the remedy that R39 names.

The model follows the tuning law with every parameter from the blocks alone (section 8 of the datasheet). Two of its failures are kept here. The first filter op-amp bench closed a unity DC feedback around gibres_fdamp and settled with its inputs and outputs at vss at ff_hot; the bench now feeds back through resistors as R1 and R2 do, with the input common mode set from vcm. The model reads 0.5 % to 1.8 % under the in-situ R1, because vcmt sits about 0.2 mV above vcm in the chip, which blocks alone cannot see, and because the small-signal factor is taken at the trimmed code (about 0.5 % low at code 15).

12 The trim, the tuned resistance and the THD on every draw
------------------------------------------------------------

The untrimmed resistance was split by block first, with three benches that each hold one part of the tuning alone at tt: oa_offset (OA1 and OA2 as wired in gibres_tune, on an ideal 50 nA reference, with a servo in place of the array), master_current (gibres_ptat at code 8 into gibres_bias, outputs held at their levels) and array_spread (gibres_array with the master on ideal sources at the blocks' nominal I_master, V_AB and vg). The table below gives their spread with the sign-off run's 30 samples on ff2b107 (``signoff sim signoff/gibres.toml BENCH --corner tt --samples 30``), and each part's share of the spread of ln R. The monitor follows V_AB to about the power 1.4 (section 10).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Spread at tt
     - Share of ln R
   * - V_os1 and V_os2 of the tuning op-amps
     - 0.99 mV and 0.86 mV, V_AB 1.27 mV about 30.76 mV (4.1 %)
     - 5.8 %
   * - Master current, PTAT and bias mirror
     - I_PTAT 2.7 %, I_master 3.3 %
     - 3.3 %
   * - Monitor against the master, array alone
     - 1.5 %
     - 1.5 %
   * - Root sum of the parts
     -
     - 6.8 %
   * - Untrimmed in-situ R1 of the chip (c7386db, trim bench)
     - 6.7 %
     -

The op-amps' offset is the largest share. Inside it, oa_offset was rerun with 60 samples, changing one group at a time (the draws of the other devices stay the same when only W changes). Four times the area of the stage-1 mirror moved σ(V_AB) from 1.18 mV to 1.09 mV, four times the area of the stage-2 device or of the tail and bias nothing, and four times the pair area (on the schematic, since the pair is drawn) to 1.01 mV. Without the two stage-1 pull-downs it read 0.85 mV: each is a single 0.42 µm x 16 µm device that sinks about 0.6 nA beside the 10 nA of each pair side, so its current mismatch of several percent reaches the bulk-driven input as about 0.4 mV.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The trim ran out of codes at the crossed passive corners (R38): σ(V_AB) 1.27 mV at tt.
     - The stage-1 pull-downs of gibres_bdamp, which hold the loop's recovery when the pair's source junctions take the tail, mismatch at 6.7 µm² each.
     - Each pull-down is a stack of four 2 µm x 19 µm units (152 µm²), which sinks 0.65 nA at every corner against 0.63 nA to 0.97 nA before. σ(V_AB) reads 0.71 mV (2.3 %) with the sign-off samples, and the untrimmed in-situ R1 spreads 5.5 % to 6.6 % at the four corners against 6.2 % to 8.6 % (4.3 % to 5.3 % once the CMFB's offset was cut below, because R1 moves with the output common mode). Kept. The master current is now the largest share, and four times the area of the PTAT's pMOS mirror would cut I_PTAT's spread from 2.7 % to 1.6 %; that change was not made.
   * - After the pull-down stacks, res_trimmed_mc missed once (11.07 MΩ at sf_cold sample 6) and the new row res_trimmed_3sigma missed at ss_cold (R1 mean + 3σ 11.22 MΩ, R2 11.09 MΩ) and at sf_cold (11.02 MΩ and 11.06 MΩ).
     - R1 and R2 split about the monitor: ln(R1/R2) spreads 4.6 % to 5.1 % while their geometric mean spreads 1.1 % to 1.4 % about the monitor. The split follows the output common mode, which sits 1.26 mV σ from vcm in situ (30 samples at tt, the trim bench's new figure out_cm_mv), with R1 rising 1.7 %/mV and R2 falling 2.1 %/mV against the monitor at the slaves' mean level. gibres_fdamp alone (bench cm_offset, ideal bias and sense) gives 1.03 mV σ, of which the first-stage loads against the cmo and cmd units give about 0.8 mV, the nMOS mirror units about 0.5 mV and the CM pair about 0.45 mV.
     - Attempts 9 to 11 below.
   * - res_trimmed_3sigma, attempt 9: four times the width of the loads and of the cmo and cmd units.
     - σ of the output common mode 0.73 mV in gibres_fdamp alone, but their gates on cmi took the CM loop's margin to 34.5° at tt (twice the width: 43.2° at tt and 38.2° at ff_hot, σ 0.85 mV).
     - Reverted.
   * - res_trimmed_3sigma, attempt 10: each group of loads, and the cmo and cmd units, take a source resistor that drops about 50 mV (1 MΩ of res_high_po per side, 0.5 MΩ for each diode group), and a capacitive divider of about 0.29 at vcms and vcmi keeps the CM loop under 20 kHz.
     - σ 0.69 mV in gibres_fdamp alone and CM margin 47.7° at ff_hot. With 30 samples at the four corners ln(R1/R2) spreads 3.4 % to 3.8 %, res_trimmed_mc is met (9.36 MΩ to 10.83 MΩ), res_trimmed_3sigma still misses at ss_cold (R1 11.07 MΩ), and trim_reach reads 2.24 % worst.
     - Kept, and attempt 11.
   * - res_trimmed_3sigma, attempt 11: the nMOS mirror units of gibres_fdamp at four times the area (W 32 µm for 8 µm, their self-cascode devices 64 µm for 16 µm, so the ratio of the two is kept).
     - σ 0.56 mV in gibres_fdamp alone, CM margin 47.6° at ff_hot. Four times the CM pair's area as well gave 0.50 mV but 45.2° at ff_hot, so the pair was left as it was. The same mirror units without wider self-cascode devices turned the CM loop positive at low frequency (the tail's current rising with the common mode).
     - Kept. The four corners' figures after the trim are in the table below.

``make crossings`` on 67265a1 ran the trim bench with 16 samples at ss_cold_low and ff_hot_high, at the sign-off seed and at seed 7, and with 30 samples of seed 7 at the four sign-off corners (doc/crossings.rst). Every one of the 184 samples finds its code, with the monitor at most 1.94 % from 10 MΩ, and res_trimmed_mc holds on every one. The item that the trim range left open (crossings-ff_hot_high, section 10) is closed. At ss_cold_low, mean + 3σ of the in-situ resistance reads 11.18 MΩ (R2, sign-off seed) and 11.00 MΩ (R1, seed 7), which signoff/pending lists.

The spread of the in-situ resistance after the trim is given below at the four corners, as σ of R1 and of R2 over the sign-off run's 30 samples (``signoff sim`` of the trim bench). The first column is c7386db's circuit with the trim of 7303943, which drove the monitor at vcm with 10 mV across it, the second the same circuit with the monitor at the slaves' mean level and 2.5 mV (c7386db), and the third the circuit of this section, with the pull-down stacks, attempts 10 and 11 and the sense stacks of 2 µm units of the THD attempt below (``signoff sim`` of the trim bench). The draws of the first two columns are the same.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Monitor at vcm, R1 / R2
     - Monitor at the slaves' level, R1 / R2
     - This circuit, R1 / R2
   * - tt
     - 2.07 % / 3.39 %
     - 2.58 % / 1.87 %
     - 2.23 % / 2.03 %
   * - ss_cold
     - 2.56 % / 3.59 %
     - 2.67 % / 2.29 %
     - 2.51 % / 2.22 %
   * - ff_hot
     - 2.16 % / 3.43 %
     - 2.91 % / 1.88 %
     - 1.88 % / 1.89 %
   * - sf_cold
     - 2.73 % / 4.04 %
     - 2.59 % / 2.70 %
     - 2.50 % / 2.47 %

With the monitor at vcm, R2 sat on average 1 % to 2 % below R1 and res_trimmed_mc missed 4 of 240 values (9.32 MΩ to 11.20 MΩ). On this circuit mean ± 3σ lies within 9.25 MΩ to 10.93 MΩ at every corner, with the highest at ss_cold (R1, mean 10.17 MΩ), so res_trimmed_3sigma is met. The means sit 0 % to 1.7 % above the trimmed monitor because the tuned resistance rises about 0.9 % from 1.2 V to 1.1 V and about 0.8 % from 27 °C to 0 °C.

THD with mismatch (R41) was run with 16 samples at the four corners (``signoff sim`` of the thd bench) after the pull-down stacks. Mean + 3σ read -39.4 dB (tt), -40.8 dB (ss_cold), -39.3 dB (ff_hot) and -37.4 dB (sf_cold). In the worst draw, sample 13 at sf_cold, THD is -45.6 dB with the second harmonic at -45.8 dB and the third at -58.9 dB, and the output common mode carries the fundamental at -29.4 dB against the differential output. That deck was rerun by hand with one sense replaced at a time by an ideal mean of its two nodes. With the output sense ideal, the common-mode fundamental fell to -40.2 dB and the second harmonic to -52.7 dB, while an ideal tuning-reference sense (vcmt) left the second harmonic at -46.0 dB. A branch of gibres_cmsense conducts about 33 nS at tt, several times the 4.5 nS of its capacitors at 200 Hz, so the mismatch of its 0.5 µm x 16 µm devices turns the differential swing into an output common-mode swing, and the array's common-mode dependence multiplies it with the differential signal into the second harmonic.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - thd_mc, attempt 1: each branch of gibres_cmsense is a stack of four 2 µm x 16 µm devices, 16 times the area at about a quarter of the conductance (about 120 MΩ at tt).
     - With 16 samples at sf_cold, mean + 3σ reads -47.3 dB and the worst sample -50.1 dB, and the nominal THD improves from -59.7 dB to -61.0 dB.
     - Kept.
   * - In-situ R1 settled in 4.05 ms at ss_cold in the release run on 67265a1 (2.17 ms on c7386db), and in 5.49 ms at ss with low passives, 0 °C, 1.1 V in ``make crossings`` (1.84 ms on c7386db), where the monitor itself took 5.26 ms.
     - The attenuating capacitors on vcms and vcmi give each sense a DC gain of 1 through its branches and an AC gain of about 0.29, a doublet whose time constant, the capacitance over the branches' conductance (about 1.6 ms at tt with 8 nS), sets how fast the output common mode reaches its final value after the precharge. R1 moves about 2 % with each mV of it, and the well with it.
     - Tried: branches of four 8 µm x 16 µm units (about 14 nS at tt, 64 times the area of the first device). The start-up bench read 3.70 ms at ss_cold and 4.86 ms at ss with low passives and thd_mc at sf_cold -46.7 dB (``signoff sim``), but in the release run on e3d5465 the output common mode overshot a 5 mV input step by 10.3 % at ff_hot (cm_step_overshoot, at most 10 %). Reverted to the 2 µm units. The start-up at ss with low passives stays a crossing miss, listed in signoff/pending, and a faster sense would again carry the differential swing into the common mode at 200 Hz.

With the sense stacks, attempts 10 and 11 and 16 samples at the four corners (``signoff sim`` of the thd bench), mean + 3σ reads -48.4 dB (tt), -51.0 dB (ss_cold), -48.3 dB (ff_hot) and -47.3 dB (sf_cold), so thd_mc is met. The worst draw is sample 12 at every corner: THD -50.1 dB to -52.9 dB, the second harmonic -50.4 dB to -53.9 dB and the third -60.2 dB to -68.0 dB. The second harmonic still comes from the mismatch of the p and n halves through the senses, whose capacitors now carry most of the signal at 200 Hz but not all of it, and through the tuning reference's sense, whose branches are resistive at 200 Hz by design.

13 Start-up at the supply and temperature ends
----------------------------------------------

The start-up bench took the last sample of its 8 ms record as the final value and read only R1 and the monitor, at the four corners. Read against the live operating point of the same deck, with each of the six slaves read by a copy at its own gate, well and mean level, the slave resistance still moved for several ms after the gate bootstraps were released, most of all at 1.1 V and 0 °C and with vcm rising with the supply (bench/startup_vcm.sp). The gates themselves were released at vg. What moved afterwards were their ends and the master's reference vcmt, and a released gate keeps such a swing for a few ms. The table below gives each step, with the start-up benches run by ``signoff sim`` or rerun by hand from a release run's folders.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - At tt, 1.1 V, 0 °C, R1 read +1.60 % at 5 ms and the monitor +1.03 % at 7 ms, and with vcm rising with the supply the slowest slave took 13.4 ms (on 0f5c317).
     - vip and vin were not precharged and sat 8 mV to 60 mV from vcm when the precharge ended. Through the input pair's tail that step moved the output common mode by 2 mV to 17 mV, which the attenuated CM sense corrects over several ms, and the master ends followed it through vcmt.
     - gibres_precharge holds vip and vin at vcm (xswip, xswin): 1.73 ms and 1.25 ms at tt, 1.1 V, 0 °C.
   * - With those holds the release run read 5.40 ms (startup), 12.6 ms (vcm rising) and 7.77 ms (wake-up) at sf_cold.
     - The outputs were still slewing towards vcmi when the precharge let vcms go, so the CM sense kept a wrong charge, and vcmt, tied to the outputs until then, settled 0.46 mV under them through 2 µm reference-sense devices over several ms.
     - The precharge detector has 7 pF (about 1.1 ms at sf, 0 °C), pgm discharges through eight bias units and releases the gates about four times later (near 4 ms at sf_cold), and the reference-sense devices are 4 µm wide.
   * - Tried with the holds, worst of the three sf_cold decks and vcm rising at tt, 1.1 V, 0 °C.
     - x nodes held as well: no figure at sf_cold (R1 1 % under its live point at 8 ms), 11.70 ms with vcm rising. 8 µm sense alone: 7.83 ms. Later release alone: 12.45 ms. Both: 11.58 ms. Longer precharge alone: 6.95 ms at tt, 1.1 V, 0 °C with vcm rising.
     - Longer precharge and later release with 2 µm, 4 µm and 8 µm sense devices: 4.15 ms, 3.65 ms and 3.12 ms.
   * - With 8 µm sense devices a release run read every start-up row at most 2.99 ms, but in ``make crossings`` mean + 3σ of R1 at ff, 70 °C, 1.3 V with high passives (16 samples, seed 7) read 11.03 MΩ against 10.97 MΩ on 67265a1.
     - The leakage offset of vcmt under the outputs, largest at 70 °C, had lowered the trimmed resistance there. The 8 µm devices cut it and raised the resistance by 0.2 % to 1.2 % over the release points.
     - 4 µm devices: the same trim run reads 10.997 MΩ.

In the release run on 2548e89, with 4 µm devices, every start-up row reads at most 3.48 ms (sf_cold) and the wake-up at most 3.66 ms (sf_cold). The faster reference sense brings vcmt nearer the outputs, which moved other figures against the release run on 67265a1: the trimmed slave resistance rose by 0.1 % to 0.6 % (mean + 3σ of R1 at ss_cold 10.95 MΩ against 10.93 MΩ), THD at tt improved from -61.7 dB to -62.7 dB, thd_mc at sf_cold went from -47.3 dB to -47.0 dB and the output common-mode overshoot at ff_hot from 3.32 % to 3.56 %. Every row holds at each corner where it held before.
