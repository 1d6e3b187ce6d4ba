GIBRES tuned pseudo-resistor low-pass filter
=============================================

1 Description
-------------

GIBRES is a fully differential second-order Butterworth low-pass filter with a 1 kHz corner for the front end of a wearable ECG chip in SKY130. It draws about 1.38 µA from a 1.2 V supply and works from 1.1 V to 1.3 V and from 0 °C to 70 °C. The filter is one multiple-feedback (MFB) biquad around a fully differential two-stage Miller op-amp. Its six 10 MΩ resistors are subthreshold pfet_01v8 devices, two in series for each resistor, in one shared n-well.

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
                     [ gibres_precharge ] holds vcmi, ma, mb,        [ gibres_refsense ] --vcmt--> gibres_tune
                     vip, vin and the well at vcm, vcmt and vcms at the outputs, until the bias is up

Per side, R1 runs from the input to the node x, R2 from x to the opposite output and R3 from x to the op-amp input. C_F (7.16 pF a side, read from gibres_biquad alone by the model bench at tt) feeds back from each output to the opposite op-amp input, and C_X (16.1 pF) floats between the two x nodes. Each slave device's gate is coupled to the mean of its two ends by a gibres_gateboot cell (two 1 pF capacitors, a 1 GΩ subthreshold bias to vg and a reset), so the channel's conductance does not follow its own common mode at signal frequencies; the master's gate follows master end B in the same way. The CMFB holds the output common mode at vcmi, the sensed input common mode, so every filter node and the master sit at the input common mode. The tuning loop takes its reference vcmt from a third, low-resistance sense at the outputs, which also carries the wells of one half of each bulk-driven pair.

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
     - differential input, source impedance up to 10 kΩ a side. Common mode at vcm within ±5 mV for the tuned resistance (res_input_cm), and within vcm ± 50 mV for fc within 5 % at tt, ss_cold and sf_cold, from vcm - 25 mV to vcm + 50 mV at ff_hot (fc_input_cm)
   * - outp, outn
     - output
     - differential output, DC gain +1, common mode equal to the input's, 2 pF load a side
   * - vcm
     - input
     - 0.80 V reference from the host, independent of vdd, through up to 10 kΩ. It carries under 30 nA in use, but sources up to 18 µA as the supply starts to rise and takes back up to 9 µA from about 0.1 ms to 0.26 ms, while the vg replica starts from vss and the precharge settles the filter nodes (ff_hot, startup bench); the host's reference must hold through that. vcm must reach 0.80 V before the supply rises or rise with it. A vcm that arrives after the supply fails the 5 ms start-up row.
   * - trim3..trim0
     - input
     - static trim code at vdd and vss levels, R_T rises with the code, code 8 nominal
   * - mon_p, mon_n
     - analog
     - ends of the monitor resistor for the production trim, tied to vcm in use
   * - pd
     - input
     - static power-down at vdd and vss levels, high powers the filter down, low runs it

3 Electrical characteristics
----------------------------

The figures below come from ``signoff run signoff/gibres.toml --release`` on commit 2548e89 at the four corners of the specification: tt (tt, 1.2 V, 27 °C), ss_cold (ss, res and cap high, 1.1 V, 0 °C), ff_hot (ff, res and cap low, 1.3 V, 70 °C) and sf_cold (sf, typical passives, 1.1 V, 0 °C), with pd at vss. In that run gibres_array and gibres_bdpair are simulated from their extracted layouts (capacitance only) and every other block from its schematic, with junction areas and estimated wire loads. Each full-chip bench first searches the trim code as in section 5 and then holds it. The amplitude of 1 % THD and the dynamic range come from ``signoff sim signoff/gibres.toml thd --corner tt,ss_cold,ff_hot,sf_cold --samples 0 --at amplitude=0.06,0.07,0.08,0.09,0.1`` on the same commit, listed below the table. The source column says which view a figure comes from.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - Source
   * - -3 dB corner
     - 950 Hz to 1050 Hz at tt, 750 Hz to 1250 Hz
     - 993.4 Hz
     - 874.8 Hz
     - 1131.5 Hz
     - 997.0 Hz
     - extracted core
   * - Trim code found
     - none
     - 7
     - 6
     - 8
     - 7
     - extracted core
   * - Slave resistance after trim, at 1.1 V and 1.3 V, 0 °C and 70 °C
     - 9 MΩ to 11 MΩ, stretch 9.5 MΩ to 10.5 MΩ
     - 10.04 to 10.25 MΩ
     - 9.94 to 10.15 MΩ
     - 10.04 to 10.29 MΩ
     - 9.82 to 10.08 MΩ
     - extracted core
   * - Slave resistance at code 8, same points
     - none
     - 10.39 to 10.61 MΩ
     - 10.69 to 10.94 MΩ
     - 10.04 to 10.29 MΩ
     - 10.15 to 10.42 MΩ
     - extracted core
   * - Well headroom from the nearer rail, same points
     - at least 100 mV
     - 302.4 mV
     - 303.4 mV
     - 300.7 mV
     - 308.2 mV
     - extracted core
   * - Slave-to-slave mismatch, sigma of 30 samples
     - at most 3 %
     - 1.65 %
     - 
     - 
     - 
     - extracted array
   * - THD, 20 mV peak differential at 200 Hz
     - at most -40 dB, stretch -55 dB
     - -62.7 dB
     - -60.2 dB
     - -66.9 dB
     - -61.2 dB
     - extracted core
   * - THD, 50 mV peak differential at 200 Hz
     - stretch, at most -40 dB
     - -46.0 dB
     - -46.1 dB
     - -49.9 dB
     - -49.3 dB
     - extracted core
   * - THD, 20 mV at 200 Hz, mean + 3σ of 16 mismatch samples
     - at most -40 dB
     - -48.0 dB
     - -50.7 dB
     - -48.0 dB
     - -47.0 dB
     - extracted core
   * - Peak differential amplitude of 1 % THD at 200 Hz
     - none
     - 69.2 mV
     - 71.5 mV
     - 82.4 mV
     - 90.6 mV
     - extracted core
   * - Differential output noise, 1 Hz to 1 kHz
     - at most 80 µV
     - 41.2 µV
     - 
     - 
     - 
     - extracted core
   * - Dynamic range, noise to the rms amplitude of 1 % THD
     - none
     - 61.5 dB
     - 
     - 
     - 
     - extracted core
   * - Supply current
     - at most 2 µA
     - 1.380 µA
     - 
     - 
     - 
     - extracted core
   * - Tuning-loop phase margin, worse of the well and B loops
     - at least 45°
     - 55.1°
     - 59.7°
     - 51.1°
     - 56.3°
     - extracted core
   * - Slowest slave (R1, R2, R3 of both sides) within 1 % of its live point after a 100 µs ramp of supply and inputs
     - at most 5 ms
     - 2.33 ms
     - 2.78 ms
     - 1.63 ms
     - 3.48 ms
     - extracted core
   * - The same at 1.1 V and 1.3 V, 0 °C and 70 °C
     - at most 5 ms
     - 1.66 to 2.61 ms
     - 1.84 to 3.01 ms
     - 1.63 to 2.25 ms
     - 
     - extracted core
   * - The same with vcm rising with the supply
     - at most 5 ms
     - 2.32 ms
     - 2.77 ms
     - 1.64 ms
     - 3.48 ms
     - extracted core
   * - The same with vcm rising, at 1.1 V and 1.3 V, 0 °C and 70 °C
     - at most 5 ms
     - 1.65 to 2.65 ms
     - 1.84 to 3.01 ms
     - 1.64 to 2.25 ms
     - 
     - extracted core
   * - Monitor within 1 % of its live point after the first of those ramps
     - none
     - 2.35 ms
     - 2.79 ms
     - 1.59 ms
     - 3.46 ms
     - extracted core
   * - PTAT current within 1 % of final after a 100 µs or 10 ms ramp
     - at most 5 ms
     - 0.003 ms
     - 0.023 ms
     - 0.000 ms
     - 0.028 ms
     - extracted core
   * - Filter amplifier differential loop phase margin
     - at least 45°
     - 53.1°
     - 54.7°
     - 53.3°
     - 51.3°
     - extracted core
   * - Filter amplifier common-mode loop phase margin
     - at least 45°
     - 59.5°
     - 61.4°
     - 55.9°
     - 60.4°
     - extracted core
   * - Model -3 dB corner against the transistors
     - at most 5 %
     - 0.12 %
     - 0.51 %
     - 0.17 %
     - 1.08 %
     - model
   * - Model slave resistance against the in-situ R1, worst of six points
     - at most 5 %
     - 1.59 %
     - 1.55 %
     - 1.75 %
     - 1.49 %
     - model
   * - Monitor error after the trim, every one of 30 mismatch samples
     - at most 2.5 %
     - 1.94 %
     - 1.94 %
     - 1.57 %
     - 2.02 %
     - extracted core
   * - In-situ R1 and R2 after the trim, every one of 30 mismatch samples
     - 9 MΩ to 11 MΩ
     - 9.68 to 10.63 MΩ
     - 9.67 to 10.82 MΩ
     - 9.66 to 10.46 MΩ
     - 9.49 to 10.65 MΩ
     - extracted core
   * - In-situ R1 after the trim, mean ± 3σ of 30 mismatch samples
     - 9 MΩ to 11 MΩ
     - 9.38 to 10.72 MΩ
     - 9.42 to 10.95 MΩ
     - 9.51 to 10.65 MΩ
     - 9.32 to 10.73 MΩ
     - extracted core
   * - In-situ R2 after the trim, mean ± 3σ of 30 mismatch samples
     - 9 MΩ to 11 MΩ
     - 9.40 to 10.62 MΩ
     - 9.51 to 10.87 MΩ
     - 9.35 to 10.47 MΩ
     - 9.32 to 10.82 MΩ
     - extracted core
   * - In-situ R1 after the trim, input common mode at vcm ± 5 mV
     - 9 MΩ to 11 MΩ
     - 10.04 to 10.09 MΩ
     - 10.11 to 10.18 MΩ
     - 10.08 to 10.12 MΩ
     - 9.88 to 9.98 MΩ
     - extracted core
   * - Change of fc with both inputs at vcm - 50 mV / vcm + 50 mV, code from the trim at vcm
     - stretch -5 % to 5 %
     - +1.83 % / -2.22 %
     - +3.47 % / -2.50 %
     - -21.3 % / -1.91 %
     - +3.81 % / -4.80 %
     - extracted core
   * - Change of in-situ R1 with the input sense fed apart
     - -0.5 % to 0.5 %
     - 0.000 %
     - 0.000 %
     - 0.000 %
     - -0.001 %
     - extracted core
   * - Output common-mode shift after a 5 mV input common-mode step
     - 4.5 mV to 5.5 mV
     - 4.997 mV
     - 4.857 mV
     - 4.999 mV
     - 4.783 mV
     - extracted core
   * - Output common-mode overshoot after that step
     - at most 10 %
     - 0.03 %
     - 0.32 %
     - 3.56 %
     - 1.93 %
     - extracted core

"Extracted core" means the whole chip as transistors with the array and the pair extracted. The THD stretch rows, the mismatch rows of THD and of the trim, the model's resistance row and the rows from the monitor error down are the project's own, and the power-down rows are in section 6. Every figure with a limit meets it except the stretch row on fc against the input common mode, which misses at ff_hot below vcm, and the run ended SIGNOFF PASS. The mismatch rows use the sign-off run's 30 samples (16 for THD). The rows on mean ± 3σ judge the spread of the draws rather than each one, so new draws do not tip them the way one draw 0.2 % inside its limit did before (doc/failures.rst, sections 11 and 12). The slave resistance is the in-situ R1 measured on both sides, ((v(inp) - v(x_p)) - (v(inn) - v(x_n))) / (i(inp) - i(inn)), with a 5 mV DC differential input, less the current of the input sense. It moves about 2 % with each mV between the output common mode and vcmt, the master's reference. The well moves about 4.5 times any input common-mode shift, so at ff_hot with the inputs at vcm - 50 mV it sits near 0.6 V and the array's junctions conduct at 70 °C. The filter_ac deck of that corner, rerun by hand on 67265a1, read -2.4 % at vcm - 25 mV and -10.6 % at vcm - 40 mV. The start-up rows take the slowest of the in-situ R1 and the six slaves, each slave read by a copy of a slave device at its own gate, well and mean level, and measure each from the start of the supply ramp until it stays within 1 % of its live point, the operating point that the same deck solves at full supply and code. A record still outside that band in its last tenth, or one that ends more than 5 % from its live point, gives no figure and fails. No deck of the run reached its operating point through ngspice's transient fallback. The PTAT figure is 0 ms where the current is within 1 % before the ramp ends.

THD against the peak differential amplitude at 200 Hz, from the transistors (extracted core), is listed below. The 20 mV and 50 mV points are the release run's, the others the amplitude sweep named above. The amplitude of 1 % THD is interpolated in log amplitude between the two points on either side of -40 dB. The dynamic range is 20 log10((A / √2) / 41.2 µV) at tt, where A is that amplitude, and is given at tt only, because the noise was simulated there only. It rises about 40 dB a decade from 20 mV to 60 mV and less steeply above.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - 20 mV
     - 50 mV
     - 60 mV
     - 70 mV
     - 80 mV
     - 90 mV
     - 100 mV
   * - tt
     - -62.7 dB
     - -46.0 dB
     - -42.6 dB
     - -39.8 dB
     - -37.5 dB
     - -35.5 dB
     - -34.0 dB
   * - ss_cold
     - -60.2 dB
     - -46.1 dB
     - -43.0 dB
     - -40.4 dB
     - -38.1 dB
     - -36.2 dB
     - -34.6 dB
   * - ff_hot
     - -66.9 dB
     - -49.9 dB
     - -46.1 dB
     - -43.0 dB
     - -40.5 dB
     - -38.4 dB
     - -36.7 dB
   * - sf_cold
     - -61.2 dB
     - -49.3 dB
     - -46.6 dB
     - -44.2 dB
     - -42.0 dB
     - -40.1 dB
     - -38.4 dB

4 Typical curves
----------------

The curves below are drawn by ``make plots`` (gibres/plots.py) from the records of the release run on 2548e89 named in section 3, except the long spectrum, which ``make records`` draws from the model (doc/records.rst). Each plot names its run in a footnote.

.. figure:: plots/frequency_response.png
   :width: 100%

   Differential gain at every corner, the transistors (extracted core, solid) and the Verilog-A model on the parameters of the same corner (dashed).

.. figure:: plots/thd_spectrum.png
   :width: 100%

   Output spectrum for 20 mV peak differential at 200 Hz at every corner (extracted core). The odd harmonics dominate, as the differential structure cancels the even ones.

.. figure:: plots/long_spectrum.png
   :width: 100%

   Output spectrum of the model at tt over a 1 s record (model, outside CI).

.. figure:: plots/noise_density.png
   :width: 100%

   Differential output noise density at tt from .noise (extracted core).

.. figure:: plots/startup.png
   :width: 100%

   In-situ R1 after a 100 µs ramp of the supply and inputs at every corner, with its settling time to 1 % of the live point (extracted core).

.. figure:: plots/tuning_loops.png
   :width: 100%

   Loop gain of the well loop (OA1) and the B loop (OA2) at every corner, from the double-injection probes of the tuning_loop bench (extracted core).

.. figure:: plots/trim_code.png
   :width: 100%

   Monitor resistance against the trim code at 27 °C and 1.2 V, the search of section 5 at every corner (extracted core).

5 Trim procedure
----------------

The trim is one point at 27 °C and 1.2 V, and the code is then held over supply and temperature. R_T of gibres_ptat is 22 fixed LSB of n+ diffusion, and bits 0 to 2 add 1, 2 and 4 LSB of res_high_po. Bit 3 switches in a second string of 8 LSB with its own segments on bits 0 to 2, so it multiplies R_T by 30/22 whatever the lower bits. The code sets the tuned resistance from about 0.73 to 1.32 times its value at code 8, a range of 1.80:1, and a step is at most 1/22 of R_T (4.5 %) at any code, 4.3 % of the monitor at codes 0 and 8 at tt. A linear 4-bit trim over the same range has steps of 5.9 % at code 0, which left up to 2.7 % after the trim (doc/failures.rst, section 10). Mismatch spreads the untrimmed resistance by 4.3 % to 5.3 % (σ over 30 samples at the four corners), most of it from the master current and the tuning op-amps' offsets (doc/failures.rst, section 12). With 16 mismatch samples at the corners whose passives are crossed against the process, at the sign-off seed and at seed 7, and 30 samples of seed 7 at the four sign-off corners, every one of 184 samples finds its code with the monitor within 1.94 % of 10 MΩ (``make crossings``, doc/crossings.rst). The procedure is:

1. Hold inp and inn at vcm within 0.25 mV, and measure the output common mode (outp + outn)/2 with mon_p and mon_n at vcm.
2. Apply m ± 1.25 mV to mon_p and mon_n, where m = vcm + ((outp + outn)/2 - vcm)/2 is the mean of the input and output common modes, the level at which the slaves sit.
3. Step the code from 0 to 15 and measure the monitor current at each code, about 0.25 nA. The monitor resistance is 2.5 mV divided by that current.
4. Keep the code whose monitor resistance lies nearest 10 MΩ, and tie mon_p and mon_n back to vcm.

The inputs must sit at vcm during the search, because the master follows the common mode of the filter nodes. The monitor is driven at the slaves' mean level and not at vcm, because its conductance moves about 3 % a mV with its common mode while the output common mode sits up to a few mV off the input's with the CMFB's offset. It carries 2.5 mV, as each slave does in the in-situ measurement, because with 10 mV across it reads the chord of its sinh characteristic, about 1 % under the small-signal resistance at ss, 27 °C. Trimmed at vcm with 10 mV, the monitor left the in-situ R1 at up to 11.2 MΩ over 120 mismatch draws (doc/failures.rst, section 11). A monitor outside 2 MΩ to 50 MΩ at the kept code is a dead or latched chip. The benches' trim (bench/lib/trim_search.spice) stops the run in both cases. The sweep at each corner is plotted in section 4, and doc/records.rst compares it with the proportional law of R_T.

6 Integration notes
-------------------

The host supplies vcm at 0.80 V, independent of vdd. vcm biases the vg replica, the well clamp and the precharge, and it is the level at which the monitor and the production trim sit. It supplies the replica's bias current irep (5 nA), and every bench drives it through 10 kΩ. The input common mode must lie at vcm within ±5 mV for the in-situ R1 to hold its limits (res_input_cm). The -3 dB corner stays within 5 % from vcm - 50 mV to vcm + 50 mV at tt, ss_cold and sf_cold, and from vcm - 25 mV to vcm + 50 mV at ff_hot, where the well, which moves about 4.5 times the common mode, nears the array's junctions at 70 °C (section 3). The CMFB then places the output common mode at the input's, and every filter node and the master follow it.

The benches drive inp and inn through 10 kΩ a side and load outp and outn with 2 pF a side. Each input feeds R1 and the input common-mode sense only, so a source impedance of 10 kΩ adds about 0.1 % to R1. The output stage sinks 250 nA a side. No resistive load was simulated, so only a capacitive load of about 2 pF a side is characterised.

After the supply rises, the PTAT start-up circuit brings up the bias. The precharge holds vcmi, both master ends, the amplifier inputs and the well at vcm and ties vcmt and vcms to the outputs, while the op-amps' bias comes up, the CMFB brings the outputs to vcmi and each tuning op-amp's stage 1 is reset. It ends a fixed charge after the PTAT current flows, about 1.1 ms at sf, 0 °C, and the tuning loop then settles the well. Meanwhile every array gate is tied to vg by its gibres_gateboot cell, and vg is held at vss until the PTAT current flows (pge), so that the charge the rising filter nodes couple into the gates is sunk. The replica then lifts vg. The gates are released on pgm, about four times later than the precharge ends (near 4 ms at sf_cold), after the output common mode and vcmt have settled from the precharge, because a released gate keeps any later swing of its ends for a few ms. Meanwhile vcm sources up to 18 µA and takes back up to 9 µA within the first 0.3 ms (ff_hot, startup bench), which the host's reference must carry. Each slave resistor, R1, R2 and R3 of both sides, is within 1 % of its live operating point at most 3.5 ms after a 100 µs ramp of the supply at every corner and at the supply and temperature ends of tt, ss_cold and ff_hot, with vcm at 0.80 V before the ramp or rising with the supply (section 3). vcm must reach 0.80 V before the supply rises or rise with it. A vcm that arrives after the supply fails the 5 ms start-up row. The inputs rise with the supply in those tests, as the front end before the filter does.

The trim pins must sit at the supply levels, because the trim inverters run from vdd. A code set with pins that float is undefined.

With pd high every bias branch is off. The PTAT's start-up stack is opened, the bias mirrors and all three op-amps carry no current, and the filter op-amp's output drivers are cut from vdd by a header each. The outputs are held at vcm, and the precharge holds vcmi, both master ends, the amplifier inputs and the array's well at vcm and ties vcmt and vcms to the outputs, so the slaves keep every filter node at vcm and no junction of the array or the pairs is forward-biased. vcm, the trim pins and the inputs stay applied. When pd falls after 11 ms of power-down the chip wakes up through the same precharge as after a supply ramp, and a supply ramp with pd high keeps the chip off. The power-down figures are listed below, from ``signoff run signoff/gibres.toml --release`` on 2548e89, with the array and the pair extracted and the other blocks on the schematic. The supply current is taken from a transient 9 ms after pd rises, and the extraction holds capacitance only, so n-well leakage to the substrate is in no figure. The outputs sit within 23 mV of vcm in power-down (23 mV below it at ss_cold), because the senses' leakage loads the output holds through the sense resets.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - Supply current, pd high for 9 ms
     - at most 10 nA
     - 0.19 nA
     - 0.14 nA
     - 2.67 nA
     - 0.14 nA
   * - Supply current after a supply ramp with pd high
     - at most 10 nA
     - 0.118 nA
     - 0.037 nA
     - 2.575 nA
     - 0.050 nA
   * - Current into each of inp and inn, held at vcm through 10 kΩ
     - at most 1 nA
     - 6.1 pA
     - 6.0 pA
     - 6.0 pA
     - 2.4 pA
   * - Output level in power-down
     - vcm
     - 0.800 V
     - 0.777 V
     - 0.800 V
     - 0.784 V
   * - After 11 ms of power-down, monitor within 1 % of its live point after pd falls
     - at most 5 ms
     - 1.87 ms
     - 2.76 ms
     - 1.71 ms
     - 3.66 ms

The input current in power-down rose from under 2 pA on 74c86bf to about 10 pA with the gate bootstrap cells, whose pull-down of vg is held off in power-down (doc/failures.rst, section 11), and fell to 2.4 pA to 6.1 pA once the amplifier inputs were held at vcm. Its path was not traced further, because it stays two decades inside the limit.

7 Drawn core
------------

The resistor array (gibres_array) and the bulk-driven pair (gibres_bdpair) are drawn in Magic from the kit's pfet_01v8 generator by one Tcl script each (layout/gibres_array.tcl and layout/gibres_bdpair.tcl), with the straps drawn by hand and no general router. ``make layout`` writes ``build/layout/*.gds``, which is never committed, and ``make layout-png`` draws the figures below from it. Every sign-off run simulates both cells from their extraction (capacitance only), and signoff/core.toml judges their DRC, LVS and the rows on each block alone.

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

model/gibres.va holds one Verilog-A module, gibres_filter, with the ports inp, inn, outp and outn and the instance parameter code. ``make model`` compiles it with OpenVAF into build/model/gibres.osdi, which signoff/gibres.toml loads for every run. The model predicts the tuned resistance from the tuning law at its code and at the simulator's temperature:

.. code-block:: text

    R_T(code)   = 22 + rho(T) * poly_units(code)            fixed and poly LSB of R_T
    I_master    = I_0(T) * 22 / R_T(code)                   I_0 at code 0
    V_AB        = V_0(T) * (I_master / I_0(T))^b(T)         V_os1 + V_os2
    R_slave     = 4 V_AB / I_master * ssf(T)                ssf, small-signal over chord

Each of I_0, rho, V_0, b and ssf is a quadratic in T about 27 °C. Each of the six resistors is a subthreshold channel between its ends a and b, with the well held and its own gate node g:

.. code-block:: text

    I = 2 v_s / R_slave * exp(k_cm ((V_a + V_b)/2 - V_icm) - k_g V_g) * sinh((V_a - V_b) / (2 v_s))

k_cm is the rise of the conductance with the channel's common mode, k_g its fall with the gate and v_s the voltage scale of the sinh, each scaled with absolute temperature. Each gate node couples to both ends of its resistor through c_ga and c_gb, has c_gg to ground and r_gate to its rest level, as gibres_gateboot does. C_F, C_X and each node's capacitance to ground are linear. The op-amp has a DC gain a0 and one dominant pole at fu/a0, and its outputs sit at V_icm ± V_od/2, which is what the CMFB holds.

The model bench (``python3 -m gibres.model``, bench model in signoff/gibres.toml) takes every parameter from blocks simulated alone, at 0 °C, 27 °C and 70 °C and at the supply of each comparison, with the corner's process:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Simulation
   * - I_0, rho
     - gibres_ptat with gibres_bias at codes 0 and 15, ir into a node held at master end A, less the current of OA1's pair well on ma
   * - V_0, b
     - gibres_tune alone (OA1 with a bench servo on ma, OA2 joined to mb and sinking I_master), biased by gibres_ptat and gibres_bias at codes 0 and 15
   * - ssf
     - gibres_array alone: I_master forced into the master, mb held, the well servoed until ma - mb = V_AB with every gate at vg from the same gibres_tune run, and R1's small-signal resistance read there
   * - k_cm, k_g, v_s
     - gibres_array alone at that well: slopes of ln G of R1 over its common mode and its gate, and the sinh scale from R1's current at 60 mV across it
   * - c_ga, c_gb, c_gg, r_gate
     - gibres_gateboot alone with the array's gate capacitance, driven at 1 kHz, and its bias device's conductance at rest
   * - cfp, cfn, cx, cpx, cpv
     - gibres_biquad alone, each node driven in turn at 1 kHz
   * - a0, fu
     - gibres_fdamp alone, loaded with 2 pF and C_F, biased by gibres_ptat and gibres_bias, with its DC feedback through resistors as R1 and R2 give it

The bench then runs the model and the whole transistor circuit in the same fixture (10 kΩ sources, 2 pF loads) and prints both -3 dB corners and model.fc_error_pct. It compares the model's resistance with the in-situ R1 of the transistors after the trim at 0 °C and 70 °C, 1.1 V and 1.3 V, and at codes 0 and 15 at 27 °C, and prints each difference as model.r_error_pct. The parameters at the corner of each run are listed below, from ``signoff run signoff/gibres.toml --release`` on 2548e89.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - Trim code
     - 7
     - 6
     - 8
     - 7
   * - V_AB at the code
     - 30.90 mV
     - 29.57 mV
     - 33.72 mV
     - 28.85 mV
   * - I_master at the code
     - 13.23 nA
     - 12.28 nA
     - 14.66 nA
     - 12.12 nA
   * - Pair-well current on ma
     - 6.8 pA
     - 5.0 pA
     - 113.0 pA
     - 5.2 pA
   * - ssf
     - 1.067
     - 1.052
     - 1.079
     - 1.052
   * - R_slave, model
     - 9.983 MΩ
     - 10.138 MΩ
     - 9.925 MΩ
     - 10.010 MΩ
   * - k_cm, k_g
     - 32.9 /V, 25.6 /V
     - 33.8 /V, 26.2 /V
     - 31.1 /V, 23.8 /V
     - 34.0 /V, 26.2 /V
   * - v_s
     - 35.0 mV
     - 40.3 mV
     - 32.4 mV
     - 39.8 mV
   * - c_ga, c_gg, r_gate
     - 1.04 pF, 0.19 pF, 1.05 GΩ
     - 1.16 pF, 0.19 pF, 1.07 GΩ
     - 0.93 pF, 0.19 pF, 1.08 GΩ
     - 1.04 pF, 0.19 pF, 0.74 GΩ
   * - cfp = cfn, cx
     - 7.16 pF, 16.13 pF
     - 8.04 pF, 18.11 pF
     - 6.33 pF, 14.26 pF
     - 7.16 pF, 16.13 pF
   * - a0, fu
     - 75.8 dB, 91.0 kHz
     - 72.2 dB, 81.3 kHz
     - 74.3 dB, 102.0 kHz
     - 59.9 dB, 84.3 kHz
   * - -3 dB corner, transistors and model
     - 993.3 Hz, 992.1 Hz
     - 874.7 Hz, 870.2 Hz
     - 1131.2 Hz, 1129.3 Hz
     - 997.0 Hz, 986.2 Hz
   * - model.fc_error_pct (at most 5 %)
     - 0.12 %
     - 0.51 %
     - 0.17 %
     - 1.08 %
   * - model.r_error_pct, worst of six (at most 5 %)
     - 1.59 %
     - 1.55 %
     - 1.75 %
     - 1.49 %

The model reads from 1.7 % under to 1.5 % over the in-situ R1, its worst at code 15 and at sf_cold, 0 °C, 1.3 V. In the chip vcmt sits a fraction of a mV off the outputs with the pair wells' current through the reference sense, which the blocks alone cannot see, and ssf is taken at the trimmed code. cpx and cpv read zero, because the kit's cap_mim_m3_1 has no terminal to the substrate. The bench knows the law at 0 °C, 27 °C and 70 °C and at 1.1 V, 1.2 V and 1.3 V only, and fails at any other corner. The model takes no noise, start-up or tuning loop, and the leakage offset of the gates is not in it, so it serves for the response and the distortion of a tuned chip only.

``make records`` runs the model for the records too long for CI and writes them, failures too, into doc/records.rst: the THD against amplitude at every corner, a 1 s output spectrum at tt, the trim law over codes 0 to 15 and the temperature drift from 0 °C to 70 °C, each with the transistors beside it (run on 69d598c, whose circuit is the release run's).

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
     - A 1 kHz corner with on-chip capacitors of 7.16 pF and 16.1 pF needs 10 MΩ. Two devices halve the voltage each one sees, which halves the sinh distortion of the channel.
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
     - At code 8 the slave resistance spreads 10.28 MΩ to 11.33 MΩ over the four corners alone and 8.53 MΩ to 13.08 MΩ over their 120 mismatch samples (run b4731a4), outside the ±10 % row. The trim search picks codes 3 to 14 over those samples.

10 Verification status
----------------------

The sign-off is ``signoff run`` on the two configurations in signoff/, which CI runs whole on every commit (``bash .ci/run``). The runs and records behind this datasheet are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run signoff/gibres.toml --release`` on 2548e89
     - SIGNOFF PASS. Every locked row, every project row and the THD stretch rows are met at the four corners with the array and pair extracted, fc_input_cm (stretch) misses at ff_hot below vcm, and the three planted circuit faults are caught. The figures of sections 3, 6 and 8 come from this run.
   * - ``signoff sim signoff/gibres.toml thd --corner tt,ss_cold,ff_hot,sf_cold --samples 0 --at amplitude=0.06,0.07,0.08,0.09,0.1`` on 2548e89
     - THD from 60 mV to 100 mV at every corner, for the amplitude of 1 % THD and the dynamic range of section 3. It is not a sign-off: the rows it prints judge these amplitudes against the limits of 20 mV and 50 mV, which do not apply there, so they read as missed.
   * - ``signoff sim`` of the benches oa_offset, master_current, array_spread, cm_offset, trim and thd with mismatch samples, on ff2b107 and on each attempt of doc/failures.rst, section 12
     - The split of the untrimmed spread, the attempts on the in-situ resistance and on THD with mismatch, and the spread of R1 and R2 before and after the trim moved to the slaves' level.
   * - ``signoff run signoff/core.toml`` on 2548e89 (and in CI)
     - SIGNOFF PASS: DRC, LVS and the block rows of the drawn array and pair, and the planted layout fault.
   * - ``make records`` on 2548e89
     - doc/records.rst: the model's cards, THD against amplitude, the long spectrum, the trim law and the temperature drift with the transistors beside them.
   * - ``make crossings`` on 2548e89
     - doc/crossings.rst: each block's shortest bench and the power-down bench at six crossed corners with no transient fallback, the trim bench with 16 mismatch samples at the two crossed passive corners at the sign-off seed and at seed 7, and the trim rows with 30 samples of seed 7 at the four corners. Every sample finds its code and meets res_trimmed_mc, and the start-up rows are met at every crossed corner. The misses, all listed in signoff/pending, are mean + 3σ of the in-situ resistance at ss with low passives (11.199 MΩ, 11.005 MΩ and 11.019 MΩ), and the stretch rows fc_input_cm below vcm at the 70 °C corners and res_trimmed_5pct at fs, 70 °C, 1.1 V.

The three planted circuit faults are patches under tests/faults/ that the sign-off applies to a copy. In the release run on 2548e89, biquad_cf_unit leaves out one C_F unit of one side (5.7 pF against 7.2 pF), which moves the -3 dB corner at tt to 1097.4 Hz, so fc_typical fails. oa2_miller_cap leaves OA2 with one Miller capacitor, so the B loop's margin falls to 17.0° at ff_hot and tuning_pm fails. pd_startup_stack leaves the PTAT's start-up stack on in power-down, and the supply current after a ramp with pd high reads 20.0 nA at ff_hot, so pd_ramp_current fails.

Only gibres_array and gibres_bdpair are drawn. The other blocks and the routing between blocks are schematic with estimated wire loads, so the chip's area and the parasitics of its routing are not known. The model holds no noise, start-up or tuning loop. Every design failure met on the way is kept with its cause and fix in doc/failures.rst, and the design review in doc/design_review.rst.
