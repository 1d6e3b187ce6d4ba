GIBRES tuned pseudo-resistor low-pass filter
=============================================

1 Description
-------------

GIBRES is a fully differential second-order Butterworth low-pass filter with a 1 kHz corner for the front end of a wearable ECG chip in SKY130. It draws about 1.36 µA from a 1.2 V supply and works from 1.1 V to 1.3 V and from 0 °C to 70 °C. The filter is one multiple-feedback (MFB) biquad around a fully differential two-stage Miller op-amp. Its six 10 MΩ resistors are subthreshold pfet_01v8 devices, two in series for each resistor, in one shared n-well.

A master/slave tuning loop holds the resistors to value. Two two-stage Miller op-amps (OA1 and OA2) have deliberately unbalanced bulk-driven pMOS input pairs, whose designed offset V_os (about 15.5 mV, proportional to absolute temperature) is forced across a master device that sits at the filter's common mode. OA1 drives the shared n-well until the master conducts a copy of a trimmed PTAT current, so every slave's resistance is the ratio of two PTAT quantities. The tuning follows S. Vlassis and F. Khateb, "Automatic tuning circuit for bulk-controlled subthreshold MOS resistors" (Electronics Letters, 2014), as summarised in section 5 of F. Khateb, "New circuit principles for low-voltage low-power analog circuits design".

The block diagram below shows the signal path (bottom) and the tuning path (top).

.. code-block:: text

    trim3..trim0
         |
    [ gibres_ptat ] --iref--> [ gibres_bias ] --ir----------------------------+
      PTAT, start-up,            cascode       --irep, ioa1, ioa2--+          |
      4-bit trim of R_T          mirrors       --ifd-------+       |          |
                                                           |       v          v
                                                           |  [ gibres_tune              ]
                                                           |   OA1 = bdpair + bdamp -> well, sink limited
                                                           |   OA2 = bdpair + bdamp -> master end B
                                                           |   vg replica, well clamp from vcm
                                                           |       | well, vg        | ma, mb
                                                           |       v                 v
                                                           |  [ gibres_array: master (4 units), 6 slave
                                                           |    resistors, monitor, dummies, one n-well ]
                                                           v       | R1, R2, R3 per side
    inp, inn --+-----------------------------> [ MFB network: gibres_array + gibres_biquad ]
               |                                           |               |
               |                               [ gibres_fdamp: FD Miller op-amp, CT CMFB ] --> outp, outn
               |                                      ^ vcmi     ^ vcms        |
               +--> [ gibres_cmsense, input ] --vcmi--+          +-- [ gibres_cmsense, output ]
                     [ gibres_precharge ] holds vcmi, vcmt,          [ gibres_refsense ] --vcmt--> gibres_tune
                     ma and mb at vcm until the bias is up

Per side, R1 runs from the input to the node x, R2 from x to the opposite output and R3 from x to the op-amp input. C_F (7.50 pF a side) feeds back from each output to the opposite op-amp input, and C_X (16.9 pF) floats between the two x nodes. The CMFB holds the output common mode at vcmi, the sensed input common mode, so every filter node and the master sit at the input common mode. The tuning loop takes its reference vcmt from a third, low-resistance sense at the outputs, which also carries the wells of one half of each bulk-driven pair.

2 Pins
------

The top-level subcircuit is ``gibres`` in ip/gibres.spice. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.1 V to 1.3 V, vss is the substrate
   * - inp, inn
     - input
     - differential input, common mode at vcm within ±5 mV, source impedance up to 10 kΩ a side
   * - outp, outn
     - output
     - differential output, DC gain +1, common mode equal to the input's, 2 pF load a side
   * - vcm
     - input
     - 0.80 V reference from the host, independent of vdd, through up to 10 kΩ
   * - trim3..trim0
     - input
     - static trim code at vdd and vss levels, R_T rises with the code, code 8 nominal
   * - mon_p, mon_n
     - analog
     - ends of the monitor resistor for the production trim, tied to vcm in use

3 Electrical characteristics
----------------------------

ELECTRICAL

4 Typical curves
----------------

CURVES

5 Trim procedure
----------------

The trim is one point at 27 °C and 1.2 V, and the code is then held over supply and temperature. R_T of gibres_ptat is 17 fixed LSB units of res_high_po plus one unit for each step of the code, so the code sets the tuned resistance from 0.68 to 1.28 times its value at code 8 in steps of 4 % of code 8. The procedure is:

1. Hold inp and inn at vcm within 0.25 mV, and apply vcm ± 5 mV to mon_p and mon_n.
2. Step the code from 0 to 15 and measure the monitor current at each code. The monitor resistance is 10 mV divided by that current.
3. Keep the code whose monitor resistance lies nearest 10 MΩ, and tie mon_p and mon_n back to vcm.

The inputs must sit at vcm during the search, because the master follows the input common mode while the monitor sits at vcm. A monitor outside 2 MΩ to 50 MΩ at the kept code is a dead or latched chip. The benches' trim (bench/lib/trim_search.spice) stops the run in both cases. TRIMTEXT

6 Integration notes
-------------------

The host supplies vcm at 0.80 V, independent of vdd. vcm biases the vg replica, the well clamp and the precharge, and it is the level at which the monitor and the production trim sit. It supplies the replica's bias current irep (5 nA), and every bench drives it through 10 kΩ. The input common mode must lie at vcm within ±5 mV, the range over which the in-situ R1 is held (res_input_cm). The CMFB then places the output common mode at the input's, and every filter node and the master follow it.

The benches drive inp and inn through 10 kΩ a side and load outp and outn with 2 pF a side. Each input feeds R1 and the input common-mode sense only, so a source impedance of 10 kΩ adds about 0.1 % to R1. The output stage sinks 250 nA a side. No resistive load was simulated, so only a capacitive load of about 2 pF a side is characterised.

After the supply rises, the PTAT start-up circuit brings up the bias, the precharge holds vcmi, vcmt and both master ends at vcm until the PTAT current flows, and the tuning loop then settles the well. The slave resistance is within 1 % of its final value at most 5 ms after a 100 µs ramp of the supply at every corner (figures in section 3). The inputs rise with the supply in that test, as the front end before the filter does.

The trim pins must sit at the supply levels, because the trim inverters run from vdd. A code set with pins that float is undefined.

7 Drawn core
------------

The resistor array (gibres_array) and the bulk-driven pair (gibres_bdpair) are drawn in Magic from the kit's pfet_01v8 generator by one Tcl script each (layout/gibres_array.tcl and layout/gibres_bdpair.tcl), with the straps drawn by hand and no general router. ``make layout`` writes build/layout/*.gds, which is never committed, and ``make layout-png`` draws the figures below from it. Every sign-off run simulates both cells from their extraction (capacitance only), and signoff/core.toml judges their DRC, LVS and the rows on each block alone.

The array is one row of 26 devices of 40 µm x 1.5 µm in one n-well (22 active and 4 dummies), mirror-symmetric about the monitor in the order r1p r2p r3p, master units 1 and 2, monitor, master units 3 and 4, r3n r2n r1n, with both devices of a resistor side by side, two dummies at each end, n-tap columns against latch-up and a substrate ring. It measures 82.8 µm x 44.8 µm.

.. figure:: gibres_array.png
   :width: 100%

   gibres_array, from build/layout/gibres_array.gds (``make layout-png``).

The pair is a row of 19 tiles of 80 µm x 9 µm, each in its own n-well island tied to wa (10 tiles) or wb (9 tiles), interleaved on one centroid with a dummy tile at each end. It measures 264.5 µm x 87.5 µm. The extraction puts 1.14 pF from wa and 1.03 pF from wb to the substrate, and 0.43 pF on the array's well.

.. figure:: gibres_bdpair.png
   :width: 100%

   gibres_bdpair, from build/layout/gibres_bdpair.gds (``make layout-png``).

The other blocks and the routing between blocks are not drawn. Their nets carry estimated wire loads in the schematics.

8 Verilog-A model
-----------------

model/gibres.va holds one Verilog-A module, gibres_filter, with the ports inp, inn, outp and outn. ``make model`` compiles it with OpenVAF into build/model/gibres.osdi, which signoff/gibres.toml loads for every run. Each of the six resistors is a subthreshold channel between its ends a and b, with the well and gate held at their tuned values:

.. code-block:: text

    I = 2 v_s / R * exp(k_cm * ((V_a + V_b)/2 - V_icm)) * sinh((V_a - V_b) / (2 v_s))

R is the resistance at the input common mode V_icm, k_cm the rise of the conductance with the channel's common mode, and v_s the voltage scale of the sinh. A pure subthreshold channel gives k_cm = 1/U_T and v_s = U_T. C_F, C_X and each node's capacitance to ground are linear. The op-amp has a DC gain a0 and one dominant pole at fu/a0, and its outputs sit at V_icm ± V_od/2, which is what the CMFB holds.

The model bench (``python3 -m gibres.model``, bench model in signoff/gibres.toml) takes every parameter from simulations of the transistor blocks at the corner of the run:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Simulation
   * - r1, r2
     - in-situ R1 and R2 of the whole chip after the trim search, with a 5 mV DC differential input, as the trim bench measures them
   * - r3
     - r1 scaled by the ratio of R3 to R1 in gibres_array alone, because R3 carries no DC current in use
   * - kcm, vsig
     - gibres_array alone with the well and gate at the chip's tuned values: slope of ln G of R1 over the common mode ±20 mV, and the sinh scale from R1's current at 60 mV across it
   * - cfp, cfn, cx, cpx, cpv
     - gibres_biquad alone, each node driven in turn at 1 kHz
   * - a0, fu
     - the amplifier's own gain (v(outp) - v(outn))/(v(vip) - v(vin)) in the chip's AC response after the trim, at 1 Hz and at unity

The bench then runs the model and the whole transistor circuit in the same fixture (10 kΩ sources, 2 pF loads) and prints both -3 dB corners and model.fc_error_pct. The parameters and corners of the run are listed below.

MODELTABLE

9 Changes from the published design
-----------------------------------

The published tuning circuit (section 5 of "New circuit principles for low-voltage low-power analog circuits design") tunes one 1.2 MΩ resistor of an inverting amplifier from a 1 V supply in a 0.35 µm process, with V_CM = V_DD/2 and an offset of about 50 mV. GIBRES keeps its principle and changes the points below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Change
     - Reason
   * - 1.2 V nominal supply (1.1 V to 1.3 V)
     - The SKY130 pfet_01v8 has a threshold near 1 V at long L, and the PTAT and bias mirrors need about 1 V of gate drive at 50 nA even as lvt devices. A 1 V supply leaves no headroom for the cascode mirrors and the op-amps at ss, 0 °C.
   * - Fully differential MFB biquad in place of one inverting stage
     - The ECG front end is differential. Each resistor sees only half the signal, even-order distortion of the exponential channel cancels between the sides, and the THD row is met with 20 mV peak differential at every corner.
   * - 10 MΩ resistors, two devices in series
     - A 1 kHz corner with on-chip capacitors of 7.5 pF and 16.9 pF needs 10 MΩ. Two devices halve the voltage each one sees, which halves the sinh distortion of the channel.
   * - vcm is a 0.80 V host reference, not V_DD/2
     - At 0.6 V the slaves would need W/L in the thousands, and OA1 could pull the well into a false lock on junction current.
   * - Replica gate bias (vg)
     - With a fixed gate the well would have to move about 8 mV/K and would leave the rails at ff, 70 °C, 1.1 V. A diode-connected replica at vcm, fed by a PTAT current, keeps the well near 0.84 V at every corner.
   * - Master referred to the sensed output common mode (vcmt)
     - The channel conductance moves about 4 %/mV with its common mode. The master must sit where the slaves sit, not at a fixed reference, or every CMFB and input offset moves R.
   * - Input common-mode reference (vcmi) for the CMFB
     - The filter nodes follow the input common mode through R1. The CMFB holds the output common mode at the sensed input common mode, so every filter node sits at one level whatever the source's common mode within ±5 mV.
   * - 10:9 tiles in the bulk-driven pairs, V_os about 15.5 mV
     - The slope factor of long pfet_01v8 is about 1.7 in this kit and its bulk coefficient smaller still, so the bulk drive is weak. 10:9 tiles of 720 µm² give the wanted offset with a sigma under 1 mV.
   * - OA1's sink limited, a well clamp and a level-detected precharge
     - Without them the well fell to vss during start-up at sf, 0 °C, 1.1 V, the array junctions clamped the filter nodes, and the chip stayed there with 27 µA from the supply.
   * - 4-bit trim of R_T at 27 °C
     - The untrimmed resistance spreads 9.2 MΩ to 12.4 MΩ over process and temperature, outside the ±10 % row.

10 Verification status
----------------------

STATUS
