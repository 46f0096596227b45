# ennead-front

ennead-front is a 2.4 GHz ISM-band low-noise amplifier macro on IHP SG13G2 for a low-power receiver. A common-emitter npn13G2 stage with a common-base cascode drives a resistively loaded LC tank, and an emitter follower buffers the tank into 50 ohm. The input is matched by transformer-feedback degeneration: the transformer primary sits in the input device's emitter, and a feedback emitter follower, AC-coupled from that device's collector, drives the secondary. The feedback cancels the input reactance, so there is no series base inductor. The method follows "Concept of Transformer-Feedback Degeneration of Low-Noise Amplifiers" (Tasic, Serdijn and Long), Sections 2.3 and 3.2.

```
                 vcc --[pMOS header, en]-- vsw
                                            |
                             Ltank || Ctank || Rload
                                            |
 rf_in --Cin--+-- Q1 --Rsense--+-- Q2 ------+--Cbuf-- Q6 --+--Cout--+-- rf_out
        Rshunt|   |            |   |                       |        |
              |   |          Cfb1  Vcas (rppd divider,    Rsink   Rterm
 iref --mirror-Rb |            |        cap_cmim)
   en -- header,  Cex         Q3 (own divider, sink)
         iref sink|            |
                  L1 ===(k)=== L2 <--Cfb2--+
                  |            |
                 gnd          gnd
```

A static pin `gain` selects the mode. At vcc the macro is the amplifier above. At ground the core is off and a bypass carries the signal round it, about 19 dB below high gain. The gain switch (`cells/gain_switch.spice`) sits beside the core at the macro's pins:

```
 rf_in --+-------------------------------- core (above) -------------------+-- rf_out
         |                                                                  |
         +--Cb--[nMOS 230 um, on in low gain]--Cb---------------------------+
         |
         +--Cb--+-- lmatch 12 nH --Cb-- gnd            (always in, centres the high-gain match)
                |
                +-- lshunt 3.0 nH --[nMOS 280 um, on in low gain]-- gnd
                                      (with lmatch tunes out the core's input, 1.6 pF with the core off)

 en, gain -- NAND, inverter -- core enable (en AND gain)
 en, gain -- inverter, NOR  -- switch enable (en AND NOT gain)
```

No switch sits in the high-gain path, so high gain pays only for the capacitance of the off switches, which lmatch cancels. With en low every switch is open and the core is off in both modes. Each switch's gate is driven through a 20 kohm rppd resistor, so its channel capacitance floats, and each RF port of the bypass and the inductors is DC-blocked by cap_cmim, so that every channel sits at ground where its switch is on and at vcc where it is off. The gain switch is drawn as a leaf block of its own, and its inductors lmatch and lshunt are lumped models with Q = 10 like the others, hung on its TopMetal2 pins.

The macro is drawn as two leaf blocks and a top cell, each by its own KLayout script on the kit's PCells. The core (`lna_core`, `layout/lna_core.py`, 440 by 330 um) holds every block but the inductors and the gain switch. The gain switch (`gain_switch`, `layout/gain_switch.py`, 296 by 196 um) holds the mode logic, the bypass and shunt switches, their DC blocks and their gate resistors, and sits 20 um below the core's lower edge. The top cell (`lna_macro`, `layout/lna_macro.py`) places both and draws their links: rf_in from the macro's pin at the left edge through the switch's rf_in into the core's rf_in lead, a 10 um TopMetal2 bypass line from the switch's rf_out along the gap and up the core's right edge to its rf_out, en_core, vcc and three ground straps, and brings iref, en and gain out to the right edge on Metal4 and Metal5. It also writes the macro's LEF abstract. The macro measures 470 by 544 um (255,694 um2 by signoff's LVS). `layout/draw.py` holds the canvas, boxes, layer table and vias that the three scripts share.

The top level is composed once, in `cells/lna_top.spice`: the gain switch with lmatch and lshunt, the core, the series inductance and resistance of the drawn RF routes of both leaves and of the top cell's links (`cells/lna_core_routes.spice`, `cells/gain_switch_routes.spice` and `cells/lna_macro_routes.spice`, generated from the drawn rectangles), the lumped transformer and the tank inductor. `cells/lna.spice` includes those instance lines inside its subcircuit, and every testbench includes them at its own top level, where signoff maps the blocks' inner nets to their extracted netlists.

Magic extracts the core's supply header, one sg13_hv_pmos of ng = 600 in the schematic, as 600 instances, which made the transient bench take over 11 minutes a corner. `make extracted` therefore builds the GDS, runs `signoff extract` and then `layout/reduce_extraction.py`, which merges instances of one MOS model that share gate, bulk, the unordered drain and source pair and every size parameter into one instance in the schematic's form (widths and fingers summed, junction areas and perimeters summed on their nodes). Every capacitor, resistor, HBT and unmatched device stays as Magic wrote it, so the capacitance is Magic's exactly, and no merge uses m=, which would share one mismatch draw among the copies. The reduced netlist records the hash of the GDS it came from, and a netlists bench in each configuration fails a stale one. The core is simulated from its reduced netlist (1,060 devices written as 460). The gain switch is simulated from signoff's own extraction in the models configuration, since signoff takes a project netlist only where it matches the schematic, which would keep a drawn slip of the switch away from every bench, and its 127 devices would merge only to 121. Magic's netlists and the reduced core agree within 0.001 dB on every row figure of the sp, noise, stability, op and tran benches at tt and ff_hot (S11 at ff_hot and NF differ in the last printed digit), with S22 within 0.003 dB and the least stability factor k within 0.03 (`runs/reduction_comparison.csv`, `make reduction-comparison`, three runs at a time). The transient bench took 638 s at tt and 637 s at ff_hot on Magic's netlist and 85 and 75 s on the reduced one, and the op bench 107 and 92 s against 41 and 40 s.

## Results

The datasheet (`doc/datasheet.rst`) gives the figures at every corner with its plots, from the runs it names. The figures below come from the sign-off of one fresh-clone `bash .ci/run` of commit a5195f4, whose `signoff run signoff/ennead_front.toml` ends SIGNOFF PASS, copied in `runs/signoff_extracted.csv`. Every row figure but p1db_low, whose sweep is new, is the same as in the run before it, because no circuit or drawing changed. The datasheet's tables come from the same run. The core is simulated from its reduced extraction and the gain switch from signoff's extraction, both capacitance-only, with the route inductance of both leaves and of the top cell's links, the lumped transformer, the tank inductor and the switch's inductors. The worst column covers the lock's five corners and the kept crossing ss_bcs_cold.

| Row | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 13.85 dB | 11.19 dB | ss_bcs_cold | extracted, sp bench |
| S11 over 2.40 to 2.4835 GHz | at most -8 dB | -11.82 dB | -9.49 dB | ss_hot | extracted, sp bench |
| Noise figure at 2.44 GHz | at most 3.5 dB | 1.66 dB | 2.31 dB | ss_hot | extracted, noise bench |
| mu, 0.1 to 20 GHz | at least 1.05 | 1.107 | 1.091 | ff_cold | extracted, stability bench |
| TFD loop margin, 0.1 to 20 GHz | at least 6 dB | 8.52 dB | 7.43 dB | ff_hot | extracted, loop bench |
| Transient gain after enable | at least 10 dB | 13.75 dB | 11.11 dB | ss_bcs_cold | extracted, tran bench |
| Supply power | at most 50 mW | 42.1 mW | | tt only | extracted, tran bench |
| Largest DC collector-emitter voltage, 1.98 V and 85 C | at most 1.4 V | | 1.287 V | ss_bcs_cold | extracted, op bench |
| S21, 20 mismatch samples | at least 10 dB | 13.60 dB least | | tt | extracted, sp bench |
| S11, 20 mismatch samples | at most -8 dB | -11.15 dB worst | | tt | extracted, sp bench |
| S21, 20 mismatch samples, own row | at least 10 dB | | 10.94 dB least | ss_bcs_cold | extracted, sp bench |
| S11, 20 mismatch samples, own row | at most -8 dB | | -10.27 dB worst | ss_bcs_cold | extracted, sp bench |
| Noise figure, stretch | at most 2.8 dB | 1.66 dB | | tt only | extracted, noise bench |
| Input 1 dB compression, stretch | at least -18 dBm | -13.57 dBm | | tt only | schematic with wire loads, compression bench |
| IIP3 at 2.440/2.441 GHz | at least -8 dBm | -1.33 dBm | -4.57 dBm | ss_hot | model fitted on the schematic with wire loads, model bench |
| Model S21 against transistors | at most 0.5 dB | 0.05 dB | 0.05 dB | tt | model against the extracted blocks, model bench |
| Collector-emitter voltage with en low, own row | at most 1.4 V | | 0.164 V | ss_cold | extracted, op bench |
| IIP3 fit window difference, own row | at most 0.2 dB | 0.0002 dB | | tt only | schematic with wire loads, compression bench |
| Mirror step overshoot, own row | at most 20% | 0.0% | 0.0% | every corner | extracted, mirror_step bench |
| Stale reduced netlists, own row | 0 | 0 | | tt only | netlists bench |

All figures are in high gain with the drawn gain switch in place. S21 keeps 1.19 dB above its limit at the weakest corner and S11 1.49 dB at ss_hot. Against the last run with the gain switch as a schematic with estimated wire loads (`runs/signoff_extracted_before_switch.csv`), S21 fell by 0.22 to 0.30 dB at every corner and S11 rose by 0.51 dB at ss_hot and by up to 1.34 dB at ff_hot. The rise comes from the drawn switch, whose extraction differs from the estimated wire loads it replaced: the top cell's links alone moved S11 by at most 0.15 dB in one sp run each with and without them at tt, ff_cold and ss_hot. mu fell to 1.091 at ff_cold (from 1.125), the noise figure rose by at most 0.02 dB, and the loop margin rose by 0.06 to 0.08 dB at every corner. In low gain s11_low improved by 0.15 to 0.45 dB at every corner and the step fell by 0.28 to 0.38 dB.

The model bench fits the real-number model (`model/lna_model.sv`) at every corner. It measures the input bias network's time constant from a source step (14.2 ns at tt, 11.7 to 16.4 ns over the corners), drives the schematic with the wire loads of `cells/lna_core_wires.spice` at five levels from -36 to -21 dBm, each held for five time constants before its recorded 20 ns, fits a1 and a3 to the fundamental over whole cycles in two windows, and runs the model's two-tone testbench under Icarus. S21 and NF come from the extracted blocks. The model's IIP3 is -1.33 dBm at tt and -4.57 dBm at ss_hot, the worst corner. Two tones through the wired schematic at -30 dBm a tone give -1.48 dBm at tt and -3.60 dBm at ss_cold (`runs/two_tone.txt`, `make two-tone`, rerun with the gain switch in place), within 0.3 dB of the model there.

The 13-level compression bench stays on the same schematic at tt. Its cubic fit reaches up to the 1 dB point, where the amplifier compresses faster than a cubic, so it gives a lower IIP3 of -4.14 dBm (`iip3_fit_dbm`) in the same sign-off run, and -5.50 dBm at ff_hot_low, the worst of the crossings (`runs/crossings.csv`). The same sweep on the extracted core at tt, recorded before the gain switch was added, gave a small-signal gain of 14.47 dB, P1dB -14.27 dBm and an IIP3 fit of -4.64 dBm (`runs/compression_extracted.txt`, `make compression-extracted`).

The drawn cells, each from its own `signoff run` in the same `make signoff` (`runs/signoff_drawn.csv`). The core's configuration ends SIGNOFF OPEN with only the LVS fault below open, and the switch's and the macro's end SIGNOFF PASS.

| Figure | lna_core | gain_switch | lna_macro | Source |
|---|---|---|---|---|
| Area (lvs check) | 142,824 um2 (438 by 326 um) | 57,244 um2 (296 by 196 um) | 255,694 um2 (470 by 544 um) | extracted layout |
| Wiring capacitance | 2,525 fF | 487 fF | 3,240 fF | extracted layout |
| LEF abstract (lef check) | none | none | `lef/lna_macro.lef`, 14 pins, all metal covered | layout |
| DRC errors (kit deck) | 0 | 0 | 0 | layout |
| LVS | match | match | match, against `cells/lna_macro.spice` | layout |
| Largest distance to a contacted substrate tie (own row, at most 20 um) | 17.8 um | 3.2 um | 17.8 um | layout, rules bench |
| Wide-metal spacing violations (own row) | 0 | 0 | 0 | layout, rules bench |
| Emitter windows unlike the row's (own row) | 0 | no npn | 0 | layout, rules bench |
| Stale reduced netlists (own row) | 0 | 0 | 0 | netlists bench |
| Block row | S21 13.04 dB at ss_cold, at least 10 | off-bypass isolation 29.06 dB at ss_cold, at least 25 | gain step 18.37 dB at ss_cold, at least 15 | extracted, the configuration's own sp bench |

The switch's row is the loss from rf_in to rf_out in high gain, with the switch alone between 50 ohm ports and lmatch and lshunt in place. Its limit catches the finger straps that once shorted the off bypass (21.2 dB, `doc/failures.rst`). The macro's row is the gain step of the extracted macro with its links drawn, so that it sees the links' capacitance, which the models configuration's leaves do not (about 12 fF more at rf_in and 42 fF at rf_out). The iref, en and gain lines that bring those pins to the macro's edge add 38, 15 and 15 fF of wiring to DC nets.

The wire loads of the schematic-only wrapper are regenerated from the extracted core's capacitance on each net (`make wire-loads`). With them the schematic reads S21 0.10 dB above the extracted core at tt and the same S11 within 0.01 dB (`runs/wire_load_gap.txt`).

The planted fault `tests/faults/buffer_sink_width.patch` draws the output buffer's sink at half its width, which leaves every stage biased. The model bench then reads an IIP3 of -10.31 dBm at ss_cold and -9.89 dBm at ss_hot, so the iip3 row fails, and -7.24, -2.90, -4.47 and -6.53 dBm at tt, ff_cold, ff_hot and ss_bcs_cold (`runs/fault_buffer_sink_width.csv`). The planted transformer-polarity fault fails S11 at every corner.

Every open item of the specification, with its reason, is listed in `signoff/pending`, which CI prints. The reference device drawn with another emitter length still passes signoff's LVS, which compares npn13G2 devices by emitter count only, so the own row emitter_match catches that fault and the LVS fault stays open with a 'tool:' reason.

### Low-gain mode

The low-gain rows are the project's own, at every corner, from the same signoff run, all on the extracted blocks. The two-tone, tone-sweep and mode-step transients ran on the schematic with estimated wire loads until the core's netlist was reduced, because on Magic's netlist they took 5 to 25 minutes a corner. They now run on the configured netlists like the other benches, in 72 to 180 s a corner (one `signoff sim` of each at tt and ss_hot), and each log must name the KLU solver. The tone sweep, which now runs to +16 dBm at reltol 1e-3, took about 90 s a corner (one `signoff sim` of four corners at once). The mode-step transient runs with a 40 ps step, so it gives only settling times and power; the gains come from the sp bench, because a 40 ps step with gear reads the settled high-gain tone 2.7 dB low. The model and compression benches, which stay on the wired schematic, print S21 in both modes on the configured netlist beside the wired schematic's (13.85 against 13.81 dB and -5.50 against -5.53 dB at tt).

| Corner | S21 high / low | Step | S11 high / low | NF high / low | mu high / low | IIP3 high / low | P1dB low | Power high / low | Settling fall / rise |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.85 / -5.50 dB | 19.35 dB | -11.82 / -12.80 dB | 1.66 / 5.11 dB | 1.107 / 1.098 | -1.33 / 29.54 dBm | 13.39 dBm | 42.1 mW / 48 nW | 275 / 98 ns |
| ss_cold | 12.79 / -5.34 dB | 18.13 dB | -11.89 / -11.79 dB | 1.45 / 4.25 dB | 1.112 / 1.100 | -3.85 / 26.89 dBm | 13.14 dBm | 31.6 mW / 17 nW | 369 / 115 ns |
| ss_hot | 13.24 / -6.41 dB | 19.64 dB | -9.49 / -11.48 dB | 2.31 / 6.71 dB | 1.115 / 1.112 | -4.57 / 25.17 dBm | 11.28 dBm | 34.0 mW / 10 nW | 484 / 94 ns |
| ff_cold | 13.05 / -4.99 dB | 18.04 dB | -11.57 / -13.59 dB | 1.21 / 3.79 dB | 1.091 / 1.091 | 1.96 / 32.86 dBm | 15.28 dBm | 50.7 mW / 63 nW | 156 / 102 ns |
| ff_hot | 14.39 / -5.77 dB | 20.16 dB | -11.71 / -13.39 dB | 1.82 / 5.88 dB | 1.101 / 1.099 | 0.83 / 30.87 dBm | 13.64 dBm | 55.2 mW / 99 nW | 209 / 94 ns |
| ss_bcs_cold | 11.19 / -5.83 dB | 17.02 dB | -10.65 / -12.52 dB | 1.57 / 4.62 dB | 1.107 / 1.099 | -1.51 / 26.60 dBm | 13.26 dBm | 33.1 mW / 42 nW | 283 / 90 ns |

The worst high-gain S11 is -9.49 dB at ss_hot, the worst loop margin 7.43 dB at ff_hot, the worst s11_low -11.48 dB at ss_hot and the worst mu_low 1.091 at ff_cold. Before the switch was drawn (`runs/signoff_extracted_before_switch.csv`) they were -10.00 dB at ss_hot, 7.36 dB at ff_hot, -11.31 dB at ss_hot and 1.090 at ff_cold.

The limits: step at least 15 dB, S11 at most -8 dB, NF at most 8 dB, mu at least 1.05, IIP3 at least +5 dBm and input 1 dB compression at least 0 dBm in low gain, power at most 5 mW at tt, settling at most 1 us. High-gain IIP3 is the model's, low-gain IIP3 the two tones' (2.440 and 2.460 GHz, -10 dBm a tone, over whole 50 ns beat periods). Power is from vcc in the mode-step transient's settled segments. The low-gain tone sweep runs -10, 0 and +4 to +16 dBm in 1 dB steps in one transient, each level from +10 dBm held 60 ns, and the point is read between the levels around the first 1 dB change, so p1db_low is a figure at every corner. The bypass nMOS sets it at every corner but ss_hot, where the off core's input device Q1 does, its junctions driven through Cin (`runs/p1db_low_devices.csv`, `make p1db-devices`, each device's dissipation at the levels around the point). That point is not a largest input: in low gain, and with en low in either mode, rf_in drives the off Q1's emitter-base junction in reverse through Cin, past npn13G2's BVEBO of 1.0 V least below the point (datasheet, Low-gain mode). Mismatch at ss_bcs_cold, 20 samples in both modes: S21 10.94 to 11.40 dB, S11 -10.90 to -10.27 dB, s11_low -12.67 to -12.28 dB and a step of 16.76 to 17.24 dB, all within the rows. With en low the supply current is at most 0.084 uA in either state of gain (ff, 1.98 V, 85 C), and the largest collector-emitter voltage in low gain is 0.164 V. The real-number model takes its low-gain a1 from the low-gain S21, its a3 from the two-tone run and its NF from the low-gain noise run, and its gain lies within 0.001 dB of the low-gain S21.

The topology was chosen by `runs/low_gain_study.csv` (`make low-gain-study`), at tt on the wired schematic:

| Topology | S11 high / low | Step | NF high (cost) | NF low | IIP3 low | Power low |
|---|---|---|---|---|---|---|
| (A) switched pi-pad at rf_in, core on | -10.13 / -17.11 dB | 14.45 dB | 2.61 dB (+1.10) | 17.13 dB | 12.73 dBm | 42.1 mW |
| (B) series switch to the core, bypass, core off | -10.18 / -11.70 dB | 19.22 dB | 2.59 dB (+1.08) | 6.03 dB | 24.52 dBm | 0 |
| (B) with the core's input tuned out, built | -12.97 / -12.57 dB | 19.76 dB | 1.64 dB (+0.13) | 5.20 dB | 29.40 dBm | 0 |

(A) misses the low-gain noise figure and power by a wide margin, and both switched forms cost over 1 dB of high-gain NF, mostly through the kit's lossy bulk network under a wide switch (`doc/failures.rst`). The built form keeps (B)'s bypass but tunes out the core's input instead of switching it out. The permanent shunt inductor lmatch also re-centres the high-gain match; its value trades S11 at ss_hot against the loop margin at ff_hot (`runs/lmatch_sweep.csv`, `make lmatch-sweep`).

The planted fault `tests/faults/shunt_gate_phase.patch` is a drawn slip: it hangs the shunt switch's gate resistor on the other phase in `layout/gain_switch.py`, so that lshunt is in for high gain and out for low gain. Its build is `make extracted`. LVS of the switch's configuration catches it, and in the models configuration s11_low reads -3.90 dB at tt against -12.48 dB unfaulted, so that row fails. The planted fault `tests/faults/macro_core_enable.patch` wires the core's enable to the macro's en pin in the top cell in place of en_core, which LVS of the macro's configuration catches.

### Crossings

Each block's shortest bench, in both modes, and the compression fit ran on the wired schematic with the routes and the gain switch's generated wire loads at the crossings of the specification's ranges (`make crossings`, `runs/crossings.csv`), with the project's own rows judged beside the specification's. Before the first gain mend, slow transistors with fast passives at -40 C gave S21 9.75 dB and a transient gain of 9.68 dB (`runs/crossings_before_mend.csv`), so that crossing is kept as the corner ss_bcs_cold. Every row holds at every crossing. Supply power is a tt-only row, and the 51.1 mW at ff_wcs_hot is recorded beside it. The op and op_low benches now start their transients from zero charge, which mended their failure to converge at ss with wcs passives, 1.98 V and 85 C (`doc/failures.rst`); there the largest collector-emitter voltage is 1.282 V, 0.164 V with en low, and the supply current with en low 0.0071 uA. S11 is thinnest at ss with bcs passives and 85 C, -9.12 dB, and the loop margin at ff with wcs passives, 6.68 dB at 85 C.

| Crossing | S21 high | Step | S11 high / low | NF high / low | mu high / low | Loop margin | IIP3 low | Settling |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 13.32 dB | 18.18 dB | -12.51 / -11.85 dB | 1.43 / 3.78 dB | 1.109 / 1.092 | 8.03 dB | 30.58 dBm | 266 ns |
| ff, 1.62 V, 85 C | 13.75 dB | 20.08 dB | -10.27 / -13.09 dB | 1.87 / 6.52 dB | 1.103 / 1.105 | 9.17 dB | 27.90 dBm | 283 ns |
| ss, bcs passives, -40 C | 11.17 dB | 17.03 dB | -10.33 / -12.54 dB | 1.58 / 4.65 dB | 1.105 / 1.099 | 10.39 dB | 26.61 dBm | 287 ns |
| ss, bcs passives, 85 C | 12.09 dB | 19.06 dB | -9.12 / -12.24 dB | 2.39 / 7.22 dB | 1.113 / 1.111 | 10.57 dB | 24.90 dBm | 377 ns |
| ff, wcs passives, -40 C | 14.67 dB | 19.19 dB | -13.84 / -13.18 dB | 1.12 / 3.50 dB | 1.098 / 1.088 | 6.69 dB | 32.66 dBm | 209 ns |
| ff, wcs passives, 85 C | 15.64 dB | 20.91 dB | -11.96 / -13.20 dB | 1.75 / 5.47 dB | 1.104 / 1.099 | 6.68 dB | 30.65 dBm | 275 ns |

The crossings were run with the low-gain tone sweep as it then was, to +5 dBm, and none compressed by 1 dB there. They have not been rerun with the sweep that continues to the 1 dB point.

### Routes and the gain re-mend

Capacitance-only extraction sees no inductance, so the layout build computes each RF route's partial self-inductance and resistance from the rectangles it draws (`layout/routes.py`, the straight-bar formula with each metal's thickness and sheet resistance from the PDK's process file) and writes them into `cells/lna_core_routes.spice`. `make routes` copies the build's file there, and the rebuilt check of `signoff/lna_core.toml` fails when the committed file differs from the build's.

| Route | Inductance | Resistance | Drawn |
|---|---|---|---|
| emit | 5.55 pH | 0.0095 ohm | TopMetal2 strap over Q1's row, pin at its centre |
| fb | 2.02 pH | 0.0086 ohm | TopMetal2 over Cfb2's plates |
| tank | 0.58 pH | 0.0024 ohm | TopMetal2 lead over Ctank's edge |
| vsw | 4.72 pH | 0.0496 ohm | Metal5 tab and TopMetal2 lead beside it |
| rf_in | 1.24 pH | 0.0030 ohm | TopMetal2 over Cin's plates |
| rf_out | 14.33 pH | 0.391 ohm | Metal5 from Cout's plates |

The emit route first ran along the row on Metal3 and to the core's left edge on TopMetal2, 98 pH by the same formula (one run on that layout, not kept), and 0.12 nH there took 1.0 dB of S21 at tt. The emit pin now sits at the centre of a TopMetal2 strap over the whole row, and the tank and vsw pins sit at Ctank's edge. L1 is the winding alone. The gain was then re-mended for the low-gain mode's series switch: the tank inductor went from 1.5 to 2.5 nH, whose loss resistance Q*w*L loads the tank less, with Ctank cut from 42 to 32 um square, and L1 and n moved to 0.60 nH and 0.785. `make recentre` searches L1 and n from the design before the routes on the worst S11 over the six corners (`runs/k_sweep_routes_k04.csv`). It settles at 0.626 nH and 0.768, with worst S11 -10.35 dB and worst S21 11.66 dB on the wired schematic. The design takes the point halfway, which keeps 0.2 dB more S21 at ss_bcs_cold for 0.4 dB less S11 margin at ss_hot.

With en low, Q1's collector and Q2's emitter had no DC path but junction leakage, which stalled the transient at ss with bcs passives and 85 C. An sg13_hv nMOS driven by the enable inverter now pulls sense to ground with en low, and no testbench sets rshunt (`tests/test_decks.py`). The transient bench at that crossing, on the extracted core, now ends in 273 s with a transient gain of 12.59 dB and 36.0 mW (`runs/tran_ss_bcs_hot.txt`, `make tran-crossing`).

### k sweep

`make k-sweep` redesigns L1 and n for each k on the wired schematic at tt, starting from the calculator's lossy match and settling on the worst in-band S11 (`runs/k_sweep.csv`, `runs/k_sweep.png`). Every design keeps k^2/n below 0.5. The k = 0.9 design misses S11 at -6.99 dB. A search with bounds twice as wide settled at the same point (`runs/k_sweep_k09_wide.csv`), and a third search that also freed Cex's area settled at its upper bound (40 um square) with S11 -7.39 dB and S21 7.38 dB (`runs/k_sweep_k09_cex.csv`, `python3 runs/k_sweep.py --free-cex`). After those three attempts the miss stays printed in `signoff/pending` with its best figure. The designs at k = 0.7 and 0.8 match, but their loop margins of 5.8 and 5.4 dB fall below the loop row. The calculator explains the miss (`runs/calc_k_sweep.txt`, design review Y1). The real-part match makes L1, and so the primary's loss, grow as 1/(1 - k^2), and the winding-loss term y/((1 - k^2) Q) of the feedback needed is 1.90 at k = 0.9 against 0.71 at k = 0.7 with the first cut's device and bias, so D' is 2.34 and the loop gain of Eq. 8 at the match 1.15. With Q1 and its bias fixed, D' reaches 1 only at a winding Q of 33.9 or with Q1's capacitance 3.4 times larger, which costs 10.6 dB of S21, so no fourth search is made.

## Ports

| Port | Direction | Layer, edge | Description |
|---|---|---|---|
| rf_in | input | TopMetal2, left | RF input from a 50 ohm source, DC blocked inside the core and in the gain switch |
| rf_out | output | TopMetal2, right | emitter-follower output into 50 ohm, DC blocked inside the core |
| vcc | supply | TopMetal2, top | 1.62 to 1.98 V |
| gnd | supply | Metal2, left | ground and substrate |
| iref | input | Metal4, right | 0.5 mA reference current sunk into the mirror; the pin sits at two VBE, 1.46 to 1.75 V, above vcc at -40 C, so it must be fed from a current source on a rail of at least 2.2 V |
| en | input | Metal5, right | static enable, high at vcc; low opens the supply header, sinks iref, pulls Q1's collector to ground and opens every switch of the gain switch |
| gain | input | Metal5, right | static mode, vcc for high gain and ground for low gain, in which the core is off and the bypass carries the signal |

The macro's LEF abstract (`lef/lna_macro.lef`, written by `layout/lna_macro.py` and checked by signoff's lef check in `signoff/lna_macro.toml`) gives these seven pins on the macro's edge and covers every metal layer with an obstruction over the whole outline, less each pin and its spacing. The transformer (L1 = 0.60 nH, n = 0.785, k = 0.4), the tank inductor (2.5 nH), lmatch and lshunt are lumped models with a series loss that gives Q = 10 at 2.44 GHz, each standing for its winding and its leads. They are not drawn, and connect at the other seven pins inside the outline: emit and fb (the emit pin at the centre of Q1's row, fb at the core's left edge), tank and vsw (side by side at Ctank's edge), and shunt_top, match_foot and shunt_foot at the gain switch's lower edge. The datasheet gives every pin's position.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file; `lna_core.spice` and `gain_switch.spice` (on `gain_switch_body.spice`) are the drawn leaves, `lna_macro.spice` the top cell's two instances, `gain_switch_inductors.spice` holds lmatch and lshunt, `lna_top.spice` holds the top level's instance lines, which `lna.spice` and every testbench include, and `lna_wired.spice` with `lna_top_wired.spice` the schematic-only top level with the wire loads of `lna_core_wires.spice` and `gain_switch_wires.spice`; `lna_top_loop.spice` and its wired twin break the fb wire for the loop bench; the wire-load and routes files (`*_wires.spice`, `*_routes.spice`) are generated |
| benches/ | ngspice testbenches: op, sp (both modes), noise, stability, loop, mirror_step, tran, their low-gain twins noise_low, stability_low and op_low, the low-gain transients mode_step, two_tone_low and tone_sweep_low, the command benches compression and model, the touchstone deck that `make touchstone` runs, and the drawn cells' own switch_sp and macro_sp |
| measure/ | noise figure, stability factor, loop gain, mirror step, compression, model-fit, two-tone, tone-sweep and mode-settling measurements, and the Touchstone writer |
| model/ | real-number SystemVerilog passband model and its self-checking Icarus testbench |
| calc/ | design calculator for the transformer-feedback match |
| layout/ | the layout scripts of the core, the gain switch and the macro's top cell on their shared drawing module, the plot, the own rule measurements, the extraction's reduction, the route and the wire-load generators |
| lef/ | the macro's LEF abstract, generated by the layout build |
| signoff/ | the models configuration, the drawn cells' configurations (core, gain switch, macro), the locked limits and the open items |
| runs/ | recorded runs and the scripts and commands that made them |
| doc/ | datasheet with its plots and their script, its per-corner tables (doc/tables/, generated by `doc/tables.py`), design review table and design failures |
| tests/ | pytest tests; own inputs in tests/cases/, planted faults in tests/faults/ |

## Tools

The project needs ngspice (45), KLayout (0.30) and Icarus Verilog (12 or 13, with vvp from the same release) on the PATH, Python 3.11 with the packages in `requirements.txt`, GNU make, the IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine, which runs the kit's DRC in KLayout and LVS and extraction in Magic and netgen. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

Set up a fresh machine and run the main job (package install, tests, the layout and the four sign-off runs):

    bash .ci/run

Set up a fresh machine and pass the tests:

    apt-get update && apt-get install -y --no-install-recommends make iverilog && make deps test

`make check` runs the model's testbench, draws the three cells and builds their reduced netlists (`make extracted`), and then runs `signoff run` on `signoff/ennead_front.toml`, which runs beside `signoff/lna_core.toml`, `signoff/gain_switch.toml` and `signoff/lna_macro.toml`. Beside the sign-off, `make test` writes the Touchstone files (`make touchstone`, which the tests read back against the sp bench) and runs the tests, logged in build/test.log and printed at the end. It is the command that CI runs, and it fails when any of them fails. `make test` alone also builds the layout and the Touchstone files first, about 2.5 minutes before pytest starts. A fresh-clone `env HOME=<empty> bash .ci/run` of commit a5195f4 took 20 min 19 s (1219 s) on this machine, with pytest at 343 s beside the sign-off (197 s in the work tree beside a recorded run of two simulations at a time). `signoff sim signoff/ennead_front.toml sp --corner tt` runs one bench at one corner. `make model-test` runs the model's testbench on a typical parameter file, which must pass, and on one with a3 of the wrong sign, one without a3 and one without the low-gain entries, which must all fail.

Recorded runs, too long or too specific for CI, each write their result under runs/ with failures included:

| Target | Result |
|---|---|
| `make crossings` | `runs/crossings.csv`, both modes |
| `make low-gain-study` | `runs/low_gain_study.csv`, the low-gain topologies at tt |
| `make lmatch-sweep` | `runs/lmatch_sweep.csv`, high-gain S11, S21 and loop margin against lmatch |
| `make k-sweep` | `runs/k_sweep.csv`, `runs/k_sweep.png` |
| `make recentre` | `runs/k_sweep_routes_k04.csv`, L1 and n searched on the worst S11 over the six corners with the routes in place |
| `make routes` | `cells/lna_core_routes.spice`, `cells/gain_switch_routes.spice` and `cells/lna_macro_routes.spice`, from the layout build |
| `make reduction-comparison` | `runs/reduction_comparison.csv`, Magic's netlists against the reduced core at tt and ff_hot, with wall times |
| `make tran-crossing` | `runs/tran_ss_bcs_hot.txt`, the transient bench on the extracted core at ss with bcs passives and 85 C |
| `make runs/route_inductance.txt` | the rows of the last sign-off run beside those before the routes |
| `make wire-loads` | `cells/lna_core_wires.spice`, `cells/gain_switch_wires.spice`, `runs/wire_load_gap.txt` |
| `make compression-extracted` | `runs/compression_extracted.txt` |
| `make two-tone` | `runs/two_tone.txt`, two tones through the wired schematic at tt and ss_cold |
| `make touchstone` | `build/touchstone/ennead_front_CORNER_MODE.s2p`, the macro's S-parameters from 0.1 to 20 GHz at every corner in both modes (not kept; CI makes them before the tests) |
| `make views` | `lef/lna_macro.lef`, the macro's LEF abstract from the layout build |
| `make p1db-devices` | `runs/p1db_low_devices.csv`, each device's dissipation at the levels around p1db_low at every corner |
| `make curves` | `runs/sparameters_tt_high.csv`, `runs/sparameters_tt_low.csv` (from the tt Touchstone files), `runs/noise_figure_tt_high.csv`, `runs/noise_figure_tt_low.csv`, `runs/compression_schematic_tt.txt` |
| `make corner-figures` | `runs/corner_figures.csv`, every figure of the last sign-off run at each corner |
| `make tables` | `doc/tables/*.rst`, the datasheet's per-corner tables from the records of the last sign-off run |
| `make plots` | the datasheet's plots in doc/ |
| `make layout-plot` | `doc/layout.png` (the macro) and `doc/layout_core.png` |
| `make runs` | the first-cut calculation, the calculator's k sweep (`runs/calc_k_sweep.txt`), the emitter impedance, `runs/signoff_extracted.csv` and `runs/signoff_drawn.csv` |
