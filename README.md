# GIBRES tuned pseudo-resistor low-pass filter

GIBRES is a fully differential second-order 1 kHz Butterworth low-pass filter for the front end of a wearable ECG chip in SKY130. It draws about 1.38 µA from 1.2 V and runs from 1.1 V to 1.3 V and 0 °C to 70 °C. Its six 10 MΩ resistors are subthreshold pfet_01v8 devices in one shared n-well. A master/slave tuning loop holds them to value. Two two-stage Miller op-amps with deliberately unbalanced bulk-driven pMOS input pairs force their designed offset across a master device centred on the filter's common mode, and OA1 drives the shared n-well until the master conducts a trimmed PTAT current. Each resistor's gate is coupled to the mean of its ends, so its conductance does not follow the filter's own common-mode swing. The tuning circuit follows Vlassis and Khateb, "Automatic tuning circuit for bulk-controlled subthreshold MOS resistors" (Electronics Letters, 2014), as summarised in section 5 of F. Khateb, "New circuit principles for low-voltage low-power analog circuits design".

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
                  [ gibres_precharge ] holds vcmi, ma, mb,        [ gibres_refsense ] --vcmt--> gibres_tune
                  vip, vin and the well at vcm, vcmt and vcms at the outputs, until the bias is up
```

The CMFB holds the output common mode at vcmi, the sensed input common mode, so every filter node and the master sit at the input common mode. The tuning loop takes its reference vcmt from a third, low-resistance sense at the outputs, which also carries the wells of one half of each bulk-driven pair.

## 2 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the full characteristics, typical curves, trim procedure, integration notes, the drawn core, the Verilog-A model and the changes from the published design.

The figures below come from `signoff run signoff/gibres.toml --release` on commit 2548e89, at the four corners of the specification, with pd at vss except in the power-down rows. gibres_array and gibres_bdpair are extracted from their layouts (capacitance only), and every other block is simulated on the schematic. Before each full-chip bench the trim code is searched at 27 °C and 1.2 V of the corner's process on the monitor resistor, with the inputs held at vcm and the monitor at the slaves' mean level, and then held. The corners are tt (1.2 V, 27 °C), ss_cold (ss, res and cap high, 1.1 V, 0 °C), ff_hot (ff, res and cap low, 1.3 V, 70 °C) and sf_cold (sf, typical passives, 1.1 V, 0 °C). Only the two model rows come from the Verilog-A model, compared there with the transistors. Every locked row and every project row is met, the THD stretch rows are met, the input common-mode stretch row misses at ff_hot, and the three planted circuit faults are caught. The run ended SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|
| -3 dB corner, typical | 950 Hz to 1050 Hz | 993.4 Hz |  |  |  | met |
| -3 dB corner, every corner | 750 Hz to 1250 Hz | 993.4 Hz | 874.8 Hz | 1131.5 Hz | 997.0 Hz | met |
| Slave resistance after trim, at 1.1 V and 1.3 V, 0 °C and 70 °C (extracted array) | 9 MΩ to 11 MΩ | 10.04 to 10.25 MΩ | 9.94 to 10.15 MΩ | 10.04 to 10.29 MΩ | 9.82 to 10.08 MΩ | met |
| Slave resistance after trim, stretch | 9.5 MΩ to 10.5 MΩ | 10.25 MΩ | 10.15 MΩ | 10.29 MΩ | 9.82 MΩ | met (stretch) |
| Slave resistance at code 8 (reported) | none | 10.39 to 10.61 MΩ | 10.69 to 10.94 MΩ | 10.04 to 10.29 MΩ | 10.15 to 10.42 MΩ | reported |
| Well headroom from the nearer rail | at least 100 mV | 302.4 mV | 303.4 mV | 300.7 mV | 308.2 mV | met |
| Slave-to-slave mismatch, sigma of 30 samples (extracted array) | at most 3 % | 1.65 % |  |  |  | met |
| THD, 20 mV peak differential at 200 Hz | at most -40 dB | -62.7 dB | -60.2 dB | -66.9 dB | -61.2 dB | met |
| THD, 20 mV peak differential at 200 Hz, stretch (thd_margin) | at most -55 dB | -62.7 dB | -60.2 dB | -66.9 dB | -61.2 dB | met (stretch) |
| THD, 50 mV peak differential at 200 Hz, stretch (thd_50mv) | at most -40 dB | -46.0 dB | -46.1 dB | -49.9 dB | -49.3 dB | met (stretch) |
| THD, 20 mV at 200 Hz, mean + 3σ of 16 mismatch samples (thd_mc) | at most -40 dB | -48.0 dB | -50.7 dB | -48.0 dB | -47.0 dB | met |
| Differential output noise, 1 Hz to 1 kHz | at most 80 µV | 41.2 µV |  |  |  | met |
| Supply current | at most 2 µA | 1.380 µA |  |  |  | met |
| Tuning-loop phase margin, worst of the well and B loops | at least 45° | 55.1° | 59.7° | 51.1° | 56.3° | met |
| Slowest slave (R1, R2, R3 of both sides) within 1 % of its live point after a 100 µs ramp of supply and inputs | at most 5 ms | 2.33 ms | 2.78 ms | 1.63 ms | 3.48 ms | met |
| The same at 1.1 V and 1.3 V, 0 °C and 70 °C (settle_ends) | at most 5 ms | 1.66 to 2.61 ms | 1.84 to 3.01 ms | 1.63 to 2.25 ms |  | met |
| The same with vcm rising with the supply (settle_vcm) | at most 5 ms | 2.32 ms | 2.77 ms | 1.64 ms | 3.48 ms | met |
| The same with vcm rising, at 1.1 V and 1.3 V, 0 °C and 70 °C (settle_vcm_ends) | at most 5 ms | 1.65 to 2.65 ms | 1.84 to 3.01 ms | 1.64 to 2.25 ms |  | met |
| PTAT current settled to 1 % after a 100 µs or 10 ms ramp, worst | at most 5 ms | 0.003 ms | 0.023 ms | 0.000 ms | 0.028 ms | met |
| Filter differential loop phase margin | at least 45° | 53.1° | 54.7° | 53.3° | 51.3° | met |
| Filter common-mode loop phase margin | at least 45° | 59.5° | 61.4° | 55.9° | 60.4° | met |
| Model -3 dB corner against the transistors (model) | at most 5 % | 0.12 % | 0.51 % | 0.17 % | 1.08 % | met |
| Model slave resistance against the in-situ R1, worst of six points (model) | at most 5 % | 1.59 % | 1.55 % | 1.75 % | 1.49 % | met |
| Monitor error after trim, every one of 30 mismatch samples | at most 2.5 % | 1.94 % | 1.94 % | 1.57 % | 2.02 % | met |
| In-situ R1 and R2 after trim, every one of 30 mismatch samples | 9 MΩ to 11 MΩ | 9.68 to 10.63 MΩ | 9.67 to 10.82 MΩ | 9.66 to 10.46 MΩ | 9.49 to 10.65 MΩ | met |
| In-situ R1 after trim, mean ± 3σ of 30 mismatch samples (res_trimmed_3sigma) | 9 MΩ to 11 MΩ | 9.38 to 10.72 MΩ | 9.42 to 10.95 MΩ | 9.51 to 10.65 MΩ | 9.32 to 10.73 MΩ | met |
| In-situ R2 after trim, mean ± 3σ of 30 mismatch samples (res_trimmed_3sigma_r2) | 9 MΩ to 11 MΩ | 9.40 to 10.62 MΩ | 9.51 to 10.87 MΩ | 9.35 to 10.47 MΩ | 9.32 to 10.82 MΩ | met |
| In-situ R1 after trim at input common mode vcm ± 5 mV | 9 MΩ to 11 MΩ | 10.04 to 10.09 MΩ | 10.11 to 10.18 MΩ | 10.08 to 10.12 MΩ | 9.88 to 9.98 MΩ | met |
| Change of in-situ R1 with the input sense fed apart | -0.5 % to 0.5 % | 0.000 % | 0.000 % | 0.000 % | -0.001 % | met |
| fc change with both inputs at vcm - 50 mV / vcm + 50 mV, code from the trim at vcm (fc_input_cm) | -5 % to 5 % | +1.83 % / -2.22 % | +3.47 % / -2.50 % | -21.3 % / -1.91 % | +3.81 % / -4.80 % | missed at ff_hot (stretch) |
| Output common-mode shift after a 5 mV input common-mode step | 4.5 mV to 5.5 mV | 4.997 mV | 4.857 mV | 4.999 mV | 4.783 mV | met |
| Output common-mode overshoot after that step | at most 10 % | 0.03 % | 0.32 % | 3.56 % | 1.93 % | met |
| Supply current with pd high, 9 ms after pd rises | at most 10 nA | 0.19 nA | 0.14 nA | 2.67 nA | 0.14 nA | met |
| Current into each input with pd high, inputs at vcm through 10 kΩ | at most 1000 pA | 6.1 pA | 6.0 pA | 6.0 pA | 2.4 pA | met |
| After 11 ms of power-down, monitor within 1 % of its live point after pd falls | at most 5 ms | 1.87 ms | 2.76 ms | 1.71 ms | 3.66 ms | met |
| Supply current after a supply ramp with pd high | at most 10 nA | 0.118 nA | 0.037 nA | 2.575 nA | 0.050 nA | met |

The THD stretch rows, thd_mc, the model's resistance row and the rows from the monitor error down are the project's own. No deck of the run reached its operating point through ngspice's transient fallback, which the trim bench also refuses. The slave resistance figures are the in-situ R1 measured on both sides, ((v(inp) - v(x_p)) - (v(inn) - v(x_n))) / (i(inp) - i(inn)) with a 5 mV DC differential input, less the input sense's current, which the bench measures with ammeters at its own port pair. The start-up rows drive the inputs to vcm ± 2.5 mV through 10 kΩ with the supply, with vcm at 0.80 V before the ramp (startup) or rising with the supply (startup_vcm). Each takes the slowest of seven readings: the in-situ R1, and each of the six slaves read by a copy of a slave device at that slave's own gate, well and mean level. A reading settles once it stays within 1 % of its live point, the operating point that the same deck solves at full supply with the same code, and a record still outside that band in its last tenth gives no figure. The monitor settles in 2.35 ms, 2.79 ms, 1.59 ms and 3.46 ms beside the first. The PTAT start-up figure is 0 ms on the 10 ms ramp because the current is within 1 % of its final value before the ramp ends, and both PTAT and start-up benches fail unless the record ends within 5 % of a live point that lies in a running range.

The mismatch rows run with the sign-off run's fixed seeds. res_trimmed_3sigma and thd_mc judge the mean and sigma of the samples instead of each draw, so a new draw does not tip them the way it tipped res_trimmed_mc before (doc/failures.rst, sections 11 and 12). The reported rows of the split benches at tt read σ(V_os1 + V_os2) 0.71 mV (spread_vab), I_master 3.4 % and I_PTAT 2.7 % of their means (spread_imaster, spread_iptat), the monitor against the master 1.5 % (spread_monitor, extracted array), R1 against the monitor 1.59 % (spread_slaves) and the output common-mode offset of gibres_fdamp alone 0.56 mV (spread_cm_offset). fc_input_cm misses at ff_hot below vcm: the well moves about 4.5 times any common-mode shift, and at vcm - 50 mV it sits about 0.6 V, where the array's junctions conduct at 70 °C. The filter_ac deck of that corner, rerun by hand at other levels on 67265a1, read -2.4 % at vcm - 25 mV and -10.6 % at vcm - 40 mV.

THD against amplitude from the transistors at 200 Hz (the thd bench, `signoff sim signoff/gibres.toml thd --samples 0 --at amplitude=...` on 2548e89) crosses 1 % (-40 dB) at 69.2 mV peak differential at tt, 71.5 mV at ss_cold, 82.4 mV at ff_hot and 90.6 mV at sf_cold, interpolated in log amplitude between the two nearest of 50 mV (the release run) and 60 mV to 100 mV in 10 mV steps. Against the 41.2 µV of output noise at tt, the dynamic range from the noise to the rms amplitude of 1 % THD is 61.5 dB at tt. Noise was simulated at tt only, so the other corners have no dynamic-range figure. The datasheet lists every point. The model's THD from 2 mV to 100 mV at every corner is in doc/records.rst.

The run also plants three circuit faults, each a patch under tests/faults/ applied to a copy, and all three were caught. biquad_cf_unit leaves out one C_F unit of one side (5.7 pF against 7.2 pF): the -3 dB corner at tt rises to 1097.4 Hz and fc_typical fails. The model, which reads C_F from the block, moves with it. oa2_miller_cap leaves OA2 with one Miller capacitor: the B loop's phase margin falls to 17.0° at ff_hot, and tuning_pm fails. pd_startup_stack leaves the PTAT's start-up stack on in power-down: the supply current after a ramp with pd high reads 20.0 nA at ff_hot, and pd_ramp_current fails.

`signoff run signoff/core.toml` judges the drawn core: zero DRC errors (KLayout's deck and Magic's full rules) and an LVS match for both cells, the mismatch bench on the extracted array alone, a pair bench on the extracted gibres_bdpair alone (designed offset within 13.8 mV to 18.7 mV at every corner), and a planted layout fault that LVS must catch. Its last line was SIGNOFF PASS on 2548e89.

The run above is the release run, `signoff run signoff/gibres.toml --release` on 2548e89, and it ended **SIGNOFF PASS**. CI (`bash .ci/run`) runs the same sign-off on every commit. signoff/pending holds the items outside the sign-off's gating rows: misses of `make crossings` and stretch rows (section 8).

## 3 Pins

The top-level subcircuit is `gibres` in ip/gibres.spice. Its pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.1 V to 1.3 V |
| inp, inn | input | differential input, source impedance up to 10 kΩ; common mode at vcm ± 5 mV for the tuned resistance, and vcm ± 50 mV for fc within 5 % except at ff_hot, where it holds from vcm - 25 mV to vcm + 50 mV |
| outp, outn | output | differential output, DC gain +1, common mode equal to the input's, load 2 pF each side |
| vcm | input | 0.80 V reference from the host, independent of vdd, for the vg replica, the well clamp, the precharge and the production trim. vcm must reach 0.80 V before the supply rises or rise with it. A vcm that arrives after the supply fails the 5 ms start-up row. |
| trim3..trim0 | input | static trim code at vdd/vss levels, R_T rises with the code, code 8 nominal |
| mon_p, mon_n | analog | ends of the monitor resistor for production trim, tied to vcm in use |
| pd | input | static power-down at vdd/vss levels, high powers the filter down, low runs it |

The production trim searches the code at 27 °C and 1.2 V on the monitor, driven at m ± 1.25 mV, where m is the mean of vcm and the output common mode, the level at which the slaves sit, and keeps the code nearest 10 MΩ (datasheet, section 5). The inputs must sit at vcm within 0.25 mV during the search, because the master follows the common mode of the filter nodes. The trim snippet of the benches (bench/lib/trim_search.spice) stops the run when they do not, or when the monitor at the kept code lies outside 2 MΩ to 50 MΩ.

`gibres_core` in ip/gibres_core.spice holds the same circuit with every feedback loop open at a port pair, which `gibres` joins. The stability benches insert their probes between the two ports of a pair, and the trim bench reaches the input sense through its own pair.

| Pair | Loop or path |
|---|---|
| wo, well | OA1 output to the array's n-well |
| bo, mb | OA2 output to master end B |
| oap, outp and oan, outn | filter amplifier outputs, differential loop |
| cmo, cmi | CMFB amplifier output to the controlled node, common-mode loop |
| sip, sin | input common-mode sense to inp and inn |

With pd high every bias branch is off, the outputs, the well, vcmi, both master ends and the amplifier inputs are held at vcm, vcmt and vcms at the outputs, and after 11 ms of power-down the chip wakes up through the same precharge as after a supply ramp. The datasheet, section 6, gives the power-down figures.

## 4 Blocks

Each block is one subcircuit in its own file under ip/. The drawn cells hold no wire-load capacitors, and their nets take their wiring and n-well capacitance from the extraction.

| File | Function |
|---|---|
| gibres_ptat.spice | self-biased PTAT, K = 8, R_T of 0.95 MΩ to 1.72 MΩ over the codes with steps of at most 4.5 % (fixed part in n+ diffusion for its temperature coefficient, trim units in res_high_po, bit 3 a ×30/22 string), start-up |
| gibres_bias.spice | cascode mirrors for ir (12.5 nA), irep (5 nA), ioa1 and ioa2 (20 nA), ifd (100 nA) |
| gibres_bdpair.spice | unbalanced bulk-driven pMOS pair, 10:9 tiles of 80 µm x 9 µm, each in its own well (drawn) |
| gibres_bdamp.spice | two-stage Miller op-amp around an external bdpair, output sink limited near 200 nA, stage-1 pull-downs as stacks of four long units for the input offset |
| gibres_tune.spice | OA1 and OA2 with opposite offsets (about 15.5 mV each), stage-1 resets for the precharge, vg replica, well clamp |
| gibres_array.spice | master, six slave resistors, monitor and dummies, 26 devices of 40 µm x 1.5 µm, one n-well, a gate pin per resistor (drawn) |
| gibres_fdamp.spice | fully differential Miller op-amp with nulling resistors and a continuous-time CMFB, its loads and diodes degenerated by 1 MΩ and 0.5 MΩ of res_high_po and its nMOS mirror in 640 µm² units for a low output common-mode offset |
| gibres_cmsense.spice | high-resistance common-mode sense, used at the outputs (vcms) and at the inputs (vcmi), each branch a stack of four 2 µm x 16 µm devices (about 120 MΩ at tt) so that its capacitors carry the signal at 200 Hz |
| gibres_refsense.spice | low-resistance output common-mode sense for the tuning loop (vcmt) |
| gibres_precharge.spice | holds vcmi, both master ends, the amplifier inputs and the well at vcm, and ties vcmt and vcms to the outputs, until about 1.1 ms after the PTAT current flows (sf, 0 °C) and throughout power-down, and holds the outputs at vcm in power-down; pulls vg to vss until the PTAT current flows (pge), and releases the gate bootstraps about four times later than the rest (pgm) |
| gibres_gateboot.spice | gate bootstrap of one array resistor: two 1 pF capacitors couple the gate to the mean of the resistor's ends, a subthreshold device of about 1 GΩ holds it at vg, and a switch ties it to vg until pgm falls; nine cells (six slaves, two for the master's gate from end B, the monitor) |
| gibres_biquad.spice | C_F = 7.16 pF per side and C_X = 16.1 pF floating (read from the block alone at tt by the model bench), on cap_mim_m3_1 |

## 5 Drawn core

layout/gibres_array.tcl and layout/gibres_bdpair.tcl each place the kit's pfet_01v8 generator and draw the straps by hand in Magic. `make layout` writes build/layout/*.gds, which is never committed. The array is one row of 26 devices in one n-well, mirror-symmetric about the monitor, with two dummies at each end, n-tap columns against latch-up and a substrate ring (82.8 µm x 44.8 µm). The pair is a row of 19 tiles, each in its own n-well island tied to wa or wb, interleaved on one centroid with a dummy tile at each end (264.5 µm x 87.5 µm). doc/gibres_array.png and doc/gibres_bdpair.png are made from the built GDS by `make layout-png` (layout/plot.py). The extraction puts 1.14 pF from wa and 1.03 pF from wb to the substrate in each pair and 0.43 pF on the array well.

## 6 Verilog-A model

model/gibres.va is one Verilog-A module of the tuned filter, gibres_filter, with the trim code as an instance parameter and the simulator's temperature as its second input. It predicts the tuned resistance from the tuning law: R_T(code) sets the master current I_master = I_0 · 22 / R_T, the two op-amps' offsets give V_AB = V_0 (I_master / I_0)^b, and every slave is R = 4 V_AB / I_master times ssf, the small-signal factor over the chord (the channel's current grows as a sinh, so the chord reads 3 % to 5 % low). Each of the six resistors is a subthreshold channel whose current is 2 v_s / R exp(k_cm (V_mean - V_icm) - k_g V_g) sinh(V / (2 v_s)), with its gate node coupled to its ends as gibres_gateboot does. The capacitors are linear and the op-amp has a DC gain and one pole. `make model` compiles it with OpenVAF into build/model/gibres.osdi, which signoff/gibres.toml loads through [spice] osdi.

The model bench (`python3 -m gibres.model`) takes every parameter from blocks simulated alone at the corner, temperature and supply of each comparison, never from the whole chip: I_0 and the trim law from gibres_ptat with gibres_bias at codes 0 and 15; V_0 and b from gibres_tune (OA1 and OA2, each a gibres_bdpair with its gibres_bdamp); ssf, k_cm, k_g and v_s from gibres_array alone with I_master forced through the master at V_AB; the gate network from gibres_gateboot alone; C_F and C_X from gibres_biquad alone; a0 and fu from gibres_fdamp alone. It then runs the model and the transistors in one fixture and prints model.fc_error_pct, and compares the model's resistance with the transistors' in-situ R1 at the res_trimmed points and at codes 0 and 15 (model.r_error_pct, row model_r). The datasheet, section 8, lists the parameters at every corner.

## 7 Use

The project needs ngspice, OpenVAF, Magic, Netgen, KLayout, Python 3, the SKY130 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off. Only SIGNOFF PASS on the last line of `signoff run` is signed off. On a fresh machine, two commands are needed:

```
make          # the layout and the model, then the typical-corner benches side by side, printing the results table
make check    # the tests and the whole sign-off of every configuration in signoff/
```

`bash .ci/run` installs the Python packages, builds the layout and the model and runs `make check`, as CI does. One bench at one corner runs with `signoff sim signoff/gibres.toml BENCH --corner tt`. Three targets run outside CI and write their results into doc/, failures too:

| Target | What it writes |
|---|---|
| `make plots` | the datasheet's curves in doc/plots/ from the records of the last `signoff run signoff/gibres.toml`, and the layout figures |
| `make records` | doc/records.rst and doc/plots/long_spectrum.png: the model's cards, its THD against amplitude from 2 mV to 100 mV at every corner, a 1 s output spectrum at tt, the trim law over codes 0 to 15 and the temperature drift from 0 °C to 70 °C, each with the transistors beside it |
| `make crossings` | doc/crossings.rst: each block's shortest bench at the crossed corners, and the trim with mismatch samples at the crossed passive corners and at a second seed |

## 8 What was not run

`make crossings` was run on 2548e89, the commit of the release run (doc/crossings.rst): each block's shortest bench at six crossed corners, the power-down bench at each, the trim bench with 16 mismatch samples at the two crossed passive corners at the sign-off seed and at seed 7, and the trim rows with 30 samples of seed 7 at the four sign-off corners. No deck fell back to ngspice's transient operating point. Every one of the 184 trimmed samples finds its code within 1.94 % and meets res_trimmed_mc, and the start-up rows are met at every crossed corner (at most 2.78 ms). signoff/pending lists what the crossings miss: mean + 3σ of the in-situ resistance at ss with low passives, 0 °C, 1.1 V reads 11.199 MΩ (R2) and 11.005 MΩ (R1) at the sign-off seed and 11.019 MΩ (R1) at seed 7, the fc_input_cm stretch row misses below vcm at the 70 °C corners, and the res_trimmed_5pct stretch row reads 10.71 MΩ at fs, 70 °C, 1.1 V.

`make plots` was run on the release run's folder, and `make records` on 2548e89. Noise, and so the dynamic range, is simulated at tt only, and THD with mismatch at 20 mV only. The amplitude of 1 % THD comes from a sweep outside the sign-off. Four times the area of the PTAT's pMOS mirror would cut the master current's spread, now the largest share of the untrimmed spread, but was not made. The sf_cold run at vcm - 5 mV and 50 mV peak that R42 names was not made. Only the array and the pair are drawn. The other blocks, among them the gibres_gateboot cells and the CMFB's new resistors and capacitors, and the routing between blocks are not. At power-on vcm sources up to 18 µA and takes back up to 9 µA within the first 0.3 ms at ff_hot. No row judges the host reference's load, and the pin table states it. The start-up rows drive vcm from before the supply ramp or with it, and no deck brings vcm up after the supply. The model has no noise, start-up or tuning loop, so noise, start-up and stability figures come from the transistors only, and its tuning law is known at 0 °C, 27 °C and 70 °C and 1.1 V, 1.2 V and 1.3 V only. The design review findings and their coverage are in doc/design_review.rst, and the design failures in doc/failures.rst.
