# GIBRES tuned pseudo-resistor low-pass filter

GIBRES is a fully differential second-order 1 kHz Butterworth low-pass filter for the front end of a wearable ECG chip in SKY130. It draws about 1.36 µA from 1.2 V and runs from 1.1 V to 1.3 V and 0 °C to 70 °C. Its six 10 MΩ resistors are subthreshold pfet_01v8 devices in one shared n-well. A master/slave tuning loop holds them to value. Two two-stage Miller op-amps with deliberately unbalanced bulk-driven pMOS input pairs force their designed offset across a master device centred on the filter's common mode, and OA1 drives the shared n-well until the master conducts a trimmed PTAT current. The tuning circuit follows Vlassis and Khateb, "Automatic tuning circuit for bulk-controlled subthreshold MOS resistors" (Electronics Letters, 2014), as summarised in section 5 of F. Khateb, "New circuit principles for low-voltage low-power analog circuits design".

Every block is a hand-written SPICE subcircuit. The resistor array (gibres_array) and the bulk-driven pair (gibres_bdpair) are drawn in Magic from the kit's device generators, and every sign-off run simulates them from their extracted layouts. The other blocks stay on the schematic with junction areas and estimated wire loads.

## 1 Block diagram

```
 trim3..trim0
      |
 [ gibres_ptat ] --iref--> [ gibres_bias ] --ir----------------------------+
   PTAT, start-up,            cascode       --irep, ioa1, ioa2--+          |
   4-bit trim of R_T          mirrors       --ifd-------+       |          |
                                                        |       v          v
                                                        |  [ gibres_tune              ]
                                                        |   OA1 = bdpair + bdamp -> wo (well), sink limited
                                                        |   OA2 = bdpair + bdamp -> bo (end B)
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
```

The CMFB holds the output common mode at vcmi, the sensed input common mode, so every filter node and the master sit at the input common mode. The tuning loop takes its reference vcmt from a third, low-resistance sense at the outputs, which also carries the wells of one half of each bulk-driven pair.

## 2 Results

The figures below come from `signoff run signoff/gibres.toml` on commit 29d1425, at the four corners of the specification. Later commits change only comments and documents, and a clean-clone run of `bash .ci/run` on commit ff201bd gave the same verdicts (SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/gibres.toml, exit 0, about 12 minutes on 8 cores). gibres_array and gibres_bdpair are extracted from their layouts (capacitance only), and every other block is simulated on the schematic. Before each full-chip bench the trim code is searched at 27 °C and 1.2 V of the corner's process on the monitor resistor, with the inputs held at vcm, and then held. The corners are tt (1.2 V, 27 °C), ss_cold (ss, res and cap high, 1.1 V, 0 °C), ff_hot (ff, res and cap low, 1.3 V, 70 °C) and sf_cold (sf, typical passives, 1.1 V, 0 °C). No figure comes from the model, which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|
| -3 dB corner, typical | 950 Hz to 1050 Hz | 980.9 Hz | | | | met |
| -3 dB corner, every corner | 750 Hz to 1250 Hz | 980.9 Hz | 852.5 Hz | 1174 Hz | 961.9 Hz | met |
| Slave resistance after trim, at 1.1 V and 1.3 V, 0 °C and 70 °C (extracted array) | 9 MΩ to 11 MΩ | 10.01 to 10.67 MΩ | 9.80 to 10.49 MΩ | 9.87 to 10.40 MΩ | 9.80 to 10.37 MΩ | met |
| Slave resistance after trim, stretch | 9.5 MΩ to 10.5 MΩ | 10.67 MΩ worst | | | | missed (stretch) |
| Slave resistance at code 8 (reported) | none | 10.42 to 11.10 MΩ | 11.63 to 12.41 MΩ | 9.15 to 9.66 MΩ | 10.20 to 10.80 MΩ | reported |
| Well headroom from the nearer rail | at least 100 mV | 258.2 mV | 259.6 mV | 255.2 mV | 263.7 mV | met |
| Slave-to-slave mismatch, sigma of 30 samples (extracted array) | at most 3 % | 1.65 % | | | | met |
| THD, 20 mV peak differential at 200 Hz | at most -40 dB | -49.5 dB | -46.1 dB | -58.4 dB | -47.0 dB | met |
| Differential output noise, 1 Hz to 1 kHz | at most 80 µV | 41.7 µV | | | | met |
| Supply current | at most 2 µA | 1.356 µA | | | | met |
| Tuning-loop phase margin, worst of the well and B loops | at least 45° | 58.7° | 62.4° | 55.0° | 59.1° | met |
| Resistance settled to 1 % after a 100 µs ramp of supply and inputs | at most 5 ms | 2.60 ms | 3.36 ms | 1.74 ms | 3.82 ms | met |
| PTAT current settled to 1 % after a 100 µs / 10 ms ramp | at most 5 ms | 0.005 / 0 ms | 0.015 / 0 ms | 0 / 0 ms | 0.022 / 0 ms | met |
| Filter differential loop phase margin | at least 45° | 54.7° | 56.2° | 55.5° | 52.1° | met |
| Filter common-mode loop phase margin | at least 45° | 61.3° | 65.3° | 57.2° | 61.9° | met |
| Model -3 dB corner against the transistors | at most 5 % | | | | | not built, pending |
| Monitor error after trim, every one of 30 mismatch samples | at most 2.5 % | 2.20 % | 2.32 % | 1.89 % | 2.07 % | met |
| In-situ R1 and R2 after trim, every one of 30 mismatch samples | 9 MΩ to 11 MΩ | 9.39 to 10.68 MΩ | 9.49 to 10.96 MΩ | 8.93 to 10.33 MΩ | 9.46 to 10.96 MΩ | missed at ff_hot (2 of 240), pending |
| In-situ R1 after trim at input common mode vcm ± 5 mV | 9 MΩ to 11 MΩ | 10.24 to 10.29 MΩ | 10.47 to 10.52 MΩ | 9.84 to 9.89 MΩ | 10.32 to 10.41 MΩ | met |
| Change of in-situ R1 with the input sense fed apart | -0.5 % to 0.5 % | 0.000 % | -0.003 % | 0.002 % | 0.000 % | met |
| Output common-mode shift after a 5 mV input common-mode step | 4.5 mV to 5.5 mV | 4.998 mV | 4.997 mV | 4.997 mV | 4.997 mV | met |
| Output common-mode overshoot after that step | at most 10 % | 0.0 % | 0.0 % | 0.0 % | 0.01 % | met |

The last six rows are the project's own. No deck of the run reached its operating point through ngspice's transient fallback, which the trim bench also refuses. The slave resistance figures are the in-situ R1 measured on both sides, ((v(inp) - v(x_p)) - (v(inn) - v(x_n))) / (i(inp) - i(inn)) with a 5 mV DC differential input, less the input sense's current, which the bench measures with ammeters at its own port pair. The PTAT start-up figure is 0 ms on the 10 ms ramp because the current is within 1 % of its final value before the ramp ends. Both start-up benches fail unless the final value lies within 5 % of a live operating point solved separately at the same corner and code. In the mismatch row of R1 and R2, the two values outside the limit are R2 at ff_hot (8.93 MΩ at samples 12 and 19), set by the CMFB's residual offset and by the fall of the tuned resistance from 27 °C to 70 °C (doc/failures.rst, section 6).

`signoff run signoff/core.toml` judges the drawn core: zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match for both cells, the mismatch bench on the extracted array alone, a pair bench on the extracted gibres_bdpair alone (designed offset 15.56 mV at tt, 15.04 mV at ss_cold, 16.93 mV at ff_hot, 14.84 mV at sf_cold, within 13.8 mV to 18.7 mV), and a planted layout fault that LVS must catch. Its last line was SIGNOFF PASS.

Every row not met and every part not built is listed in signoff/pending, which CI prints. The verdict of `signoff run signoff/gibres.toml` is therefore SIGNOFF OPEN, not SIGNOFF PASS.

## 3 Pins

The top-level subcircuit is `gibres` in ip/gibres.spice. Its pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 V to 1.3 V |
| inp, inn | input | differential input, common mode at vcm ± 5 mV, source impedance up to 10 kΩ |
| outp, outn | output | differential output, DC gain +1, common mode equal to the input's, load 2 pF each side |
| vcm | input | 0.80 V reference from the host, independent of vdd, for the vg replica, the well clamp, the precharge and the production trim |
| trim3..trim0 | input | static trim code at vdd/vss levels, R_T rises with the code, code 8 nominal |
| mon_p, mon_n | analog | ends of the monitor resistor for production trim, tied to vcm in use |

The production trim searches the code at 27 °C and 1.2 V on the monitor at vcm ± 5 mV and keeps the code nearest 10 MΩ. The inputs must sit at vcm within 0.25 mV during the search, because the master follows the input common mode while the monitor sits at vcm. The trim snippet of the benches (bench/lib/trim_search.spice) stops the run when they do not, or when the monitor at the kept code lies outside 2 MΩ to 50 MΩ.

`gibres_core` in ip/gibres_core.spice holds the same circuit with every feedback loop open at a port pair, which `gibres` joins. The stability benches insert their probes between the two ports of a pair, and the trim bench reaches the input sense through its own pair.

| Pair | Loop or path |
|---|---|
| wo, well | OA1 output to the array's n-well |
| bo, mb | OA2 output to master end B |
| oap, outp and oan, outn | filter amplifier outputs, differential loop |
| cmo, cmi | CMFB amplifier output to the controlled node, common-mode loop |
| sip, sin | input common-mode sense to inp and inn |

## 4 Blocks

Each block is one subcircuit in its own file under ip/. The drawn cells hold no wire-load capacitors, and their nets take their wiring and n-well capacitance from the extraction.

| File | Function |
|---|---|
| gibres_ptat.spice | self-biased PTAT, K = 8, res_high_po R_T of 0.91 MΩ to 1.71 MΩ over the codes, start-up |
| gibres_bias.spice | cascode mirrors for ir (12.5 nA), irep (5 nA), ioa1 and ioa2 (20 nA), ifd (100 nA) |
| gibres_bdpair.spice | unbalanced bulk-driven pMOS pair, 10:9 tiles of 80 µm x 9 µm, each in its own well (drawn) |
| gibres_bdamp.spice | two-stage Miller op-amp around an external bdpair, output sink limited near 200 nA |
| gibres_tune.spice | OA1 and OA2 with opposite offsets (about 15.5 mV each), vg replica, well clamp |
| gibres_array.spice | master, six slave resistors, monitor and dummies, 26 devices of 40 µm x 1.5 µm, one n-well (drawn) |
| gibres_fdamp.spice | fully differential Miller op-amp with nulling resistors and a continuous-time CMFB |
| gibres_cmsense.spice | high-resistance common-mode sense, used at the outputs (vcms) and at the inputs (vcmi) |
| gibres_refsense.spice | low-resistance output common-mode sense for the tuning loop (vcmt) |
| gibres_precharge.spice | holds vcmi, vcmt and both master ends at vcm until the PTAT current flows |
| gibres_biquad.spice | C_F = 7.50 pF per side and C_X = 16.9 pF floating, on cap_mim_m3_1 |

## 5 Drawn core

layout/gibres_array.tcl and layout/gibres_bdpair.tcl each place the kit's pfet_01v8 generator and draw the straps by hand in Magic. `make layout` writes build/layout/*.gds, which is never committed. The array is one row of 26 devices in one n-well, mirror-symmetric about the monitor, with two dummies at each end, n-tap columns against latch-up and a substrate ring (82.8 µm x 44.8 µm). The pair is a row of 19 tiles, each in its own n-well island tied to wa or wb, interleaved on one centroid with a dummy tile at each end (264.5 µm x 87.5 µm). doc/gibres_array.png and doc/gibres_bdpair.png are made from the built GDS by `make layout-png` (layout/plot.py). The extraction puts 1.14 pF from wa and 1.03 pF from wb to the substrate in each pair and 0.43 pF on the array well.

## 6 Use

The project needs ngspice, Magic, Netgen, KLayout, Python 3, the SKY130 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off. Only SIGNOFF PASS on the last line of `signoff run` is signed off. On a fresh machine, two commands are needed:

```
make          # the layout, then the typical-corner benches side by side, printing the results table
make check    # the tests and the whole sign-off of every configuration in signoff/
```

`bash .ci/run` installs the Python packages, builds the layout and runs `make check`, as CI does. One bench at one corner runs with `signoff sim signoff/gibres.toml BENCH --corner tt`. `make crossings` runs each block's shortest bench at the crossed corners outside CI and writes doc/crossings.rst. `make records` runs the model and thd benches at the four corners, then the Verilog-A model's distortion against amplitude, a 1 s output spectrum at tt and the trim law, and writes doc/records.rst and doc/plots/long_spectrum.png. It is outside CI too.

## 7 What was not run

The Verilog-A model, its agreement row, the two planted circuit faults and the datasheet are not built. The crossings were run on commit 29d1425 (doc/crossings.rst). Every crossed case converges and meets its rows except one sweep point of the trim bench, the code-8 operating point at ff with high passives, 70 °C, 1.1 V, which is reached only through ngspice's transient fallback and is listed in signoff/pending. The mismatch row of in-situ R1 and R2 is missed by 2 of 240 values and is listed there too. Only the array and the pair are drawn; the other blocks and the routing between blocks are not. The design review findings and their coverage are in doc/design_review.rst, and the design failures in doc/failures.rst.
