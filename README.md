# GIBRES tuned pseudo-resistor low-pass filter

GIBRES is a fully differential second-order 1 kHz Butterworth low-pass filter for the front end of a wearable ECG chip in SKY130. It draws about 1.24 µA from 1.2 V and runs from 1.1 V to 1.3 V and 0 °C to 70 °C. Its six 10 MΩ resistors are subthreshold pfet_01v8 devices in one shared n-well. A master/slave tuning loop holds them to value. Two two-stage Miller op-amps with deliberately unbalanced bulk-driven pMOS input pairs force their designed offset across a master device centred on the filter's output common mode, and OA1 drives the shared n-well until the master conducts a trimmed PTAT current. The tuning circuit follows Vlassis and Khateb, "Automatic tuning circuit for bulk-controlled subthreshold MOS resistors" (Electronics Letters, 2014), as summarised in section 5 of F. Khateb, "New circuit principles for low-voltage low-power analog circuits design".

This release is the first cut on transistors. Every block is a hand-written SPICE subcircuit, and no block is drawn yet.

## 1 Block diagram

```
 trim3..trim0
      |
 [ gibres_ptat ] --iref--> [ gibres_bias ] --ir----------------------------+
   PTAT, start-up,            cascode       --irep, ioa1, ioa2--+          |
   4-bit trim of R_T          mirrors       --ifd-------+       |          |
                                                        |       v          v
                                                        |  [ gibres_tune              ]
                                                        |   OA1 = bdpair + bdamp -> wo (well)
                                                        |   OA2 = bdpair + bdamp -> bo (end B)
                                                        |   vg replica
                                                        |       | well, vg        | ma, mb
                                                        |       v                 v
                                                        |  [ gibres_array: master (4 units), 6 slave
                                                        |    resistors, monitor, dummies, one n-well ]
                                                        v       | R1, R2, R3 per side
 inp, inn --------------------------------> [ MFB network: gibres_array + gibres_biquad ]
                                                        |               |
                                            [ gibres_fdamp: FD Miller op-amp, CT CMFB ] --> outp, outn
                                                        |
                                                       vcms (sensed output common mode) --> gibres_tune
```

## 2 Results

The figures below come from `signoff run signoff/gibres.toml` on this commit. They are simulated on the schematic, with every analog block as transistors, junction areas on every MOSFET and estimated wire loads. Before each full-chip bench the trim code is searched at 27 °C and 1.2 V of the corner's process on the monitor resistor and then held. No figure comes from an extracted layout or from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| -3 dB corner, typical | 950 Hz to 1050 Hz | 1007.7 Hz | | | met |
| -3 dB corner, every corner | 750 Hz to 1250 Hz | 1007.7 Hz | 860.0 Hz | 1159.0 Hz | met |
| Slave resistance after trim (1.1 V and 1.3 V, 0 °C and 70 °C) | 9 MΩ to 11 MΩ | 9.73 to 10.44 MΩ | 10.03 to 10.76 MΩ | 9.78 to 10.50 MΩ | met |
| Slave resistance after trim, stretch | 9.5 MΩ to 10.5 MΩ | | 10.76 MΩ worst | | missed (stretch) |
| Slave resistance at code 8 (reported) | none | 10.13 to 10.86 MΩ | 11.36 to 12.17 MΩ | 8.77 to 9.43 MΩ | reported |
| Well headroom from the nearer rail | at least 100 mV | 262.4 mV | 263.2 mV | 261.9 mV | met |
| Slave-to-slave mismatch, sigma of 30 samples | at most 3 % | 1.73 % | | | met |
| THD, 20 mV peak differential at 200 Hz | at most -40 dB | -62.9 dB | -49.6 dB | -51.9 dB | met |
| Differential output noise, 1 Hz to 1 kHz | at most 80 µV | 41.2 µV | | | met |
| Supply current | at most 2 µA | 1.243 µA | | | met |
| Tuning-loop phase margin, well loop and B loop | at least 45° | 87.9°, 52.2° | 87.1°, 55.0° | 87.2°, 49.5° | met |
| Resistance settled to 1 % after a 100 µs ramp | at most 5 ms | 3.98 ms | 3.32 ms | 2.97 ms | met |
| PTAT current settled to 1 % after a 100 µs / 10 ms ramp | at most 5 ms | 0.003 / 0 ms | 0.020 / 0 ms | 0.002 / 0 ms | met |
| Filter differential loop phase margin | at least 45° | 54.2° | 55.5° | 52.4° | met |
| Filter common-mode loop phase margin | at least 45° | 62.2° | 65.4° | 53.4° | met |
| Model -3 dB corner against the transistors | at most 5 % | | | | not built |
| Monitor error after trim, every one of 30 mismatch samples | at most 2.5 % | 1.88 % worst | | | met |
| In-situ R1 and R2 after trim, every one of 30 mismatch samples | 9 MΩ to 11 MΩ | 9.33 to 10.87 MΩ | | | met |
| In-situ R1 after trim at input common mode vcm ± 5 mV | 9 MΩ to 11 MΩ | 8.49 to 11.75 MΩ | 9.09 to 12.71 MΩ | 8.37 to 11.35 MΩ | missed, pending |

The last three rows are the project's own. The slave resistance figures are the in-situ R1 measured on both sides, ((v(inp) - v(x_p)) - (v(inn) - v(x_n))) / (i(inp) - i(inn)) with a 5 mV DC differential input, which cancels the first-order common-mode error of a one-sided reading. The PTAT start-up figure is 0 ms on the 10 ms ramp because the current is within 1 % of its final value before the ramp ends. Both start-up benches fail unless the final value lies within 5 % of a live operating point solved separately at the same corner and code.

Every row not met and every part not built is listed in signoff/pending, which CI prints. The sign-off verdict is therefore SIGNOFF OPEN, not SIGNOFF PASS.

## 3 Pins

The top-level subcircuit is `gibres` in ip/gibres.spice. Its pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 V to 1.3 V |
| inp, inn | input | differential input, common mode at vcm (at vcm ± 5 mV R1 leaves its limits, see section 2) |
| outp, outn | output | differential output, DC gain +1, common mode at vcm, load 2 pF each side |
| vcm | input | 0.80 V reference from the host, independent of vdd, gate and replica load of a few nA |
| trim3..trim0 | input | static trim code at vdd/vss levels, R_T rises with the code, code 8 nominal |
| mon_p, mon_n | analog | ends of the monitor resistor for production trim, tied to vcm in use |

`gibres_core` in ip/gibres_core.spice holds the same circuit with every feedback loop open at a port pair, which `gibres` joins. The stability benches insert their probes between the two ports of a pair.

| Pair | Loop |
|---|---|
| wo, well | OA1 output to the array's n-well |
| bo, mb | OA2 output to master end B |
| oap, outp and oan, outn | filter amplifier outputs, differential loop |
| cmo, cmi | CMFB amplifier output to the controlled node, common-mode loop |

## 4 Blocks

Each block is one subcircuit in its own file under ip/. The array and the bulk-driven pair will be drawn, so they hold no wire-load capacitors.

| File | Function |
|---|---|
| gibres_ptat.spice | self-biased PTAT, K = 8, res_high_po R_T of 0.91 MΩ to 1.71 MΩ over the codes, start-up |
| gibres_bias.spice | cascode mirrors for ir (12.5 nA), irep (5 nA), ioa1 and ioa2 (20 nA), ifd (100 nA) |
| gibres_bdpair.spice | unbalanced bulk-driven pMOS pair, 10:9 tiles of 80 µm x 9 µm in two wells |
| gibres_bdamp.spice | two-stage Miller op-amp around an external bdpair, about 100 nA |
| gibres_tune.spice | OA1 and OA2 with opposite offsets (about 15.5 mV each), vg replica |
| gibres_array.spice | master, six slave resistors, monitor and dummies, 40 µm x 1.5 µm devices, one n-well |
| gibres_fdamp.spice | fully differential Miller op-amp with nulling resistors and continuous-time CMFB, vcms |
| gibres_biquad.spice | C_F = 7.50 pF per side and C_X = 16.9 pF floating, on cap_mim_m3_1 |

## 5 Use

The project needs ngspice, Python 3, the SKY130 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off. Only SIGNOFF PASS on the last line of `signoff run` is signed off. On a fresh machine, two commands are needed:

```
make          # the typical-corner benches, printing the results table
make check    # the tests and the whole sign-off of every configuration in signoff/
```

`bash .ci/run` installs the Python packages and runs `make check`, as CI does. One bench at one corner runs with `signoff sim signoff/gibres.toml BENCH --corner tt`.

## 6 What was not run

No block is drawn or extracted, so the rows that the specification states on the extracted core (slave resistance after trim, slave mismatch) are met on the schematic only. The Verilog-A model, the planted faults, the crossing runs and the datasheet are not built. The design review findings and their coverage are in doc/design_review.rst, and the design failures met so far in doc/failures.rst.
