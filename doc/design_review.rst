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
     - OA1 and OA2 reference vcms, the sensed output common mode. The trimmed figure is the in-situ R1.
     - res_trimmed (in situ), fc_typical 1007.7 Hz, res_input_cm (project row, missed and pending, section 2).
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
