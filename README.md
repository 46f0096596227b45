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

No switch sits in the high-gain path, so high gain pays only for the capacitance of the off switches, which lmatch cancels. With en low every switch is open and the core is off in both modes. Each switch's gate is driven through a 20 kohm rppd resistor, so its channel capacitance floats, and each RF port of the bypass and the inductors is DC-blocked by cap_cmim, so that every channel sits at ground where its switch is on and at vcc where it is off. The gain switch is not drawn yet: it is a schematic with estimated wire loads, and its inductors are lumped models with Q = 10 like the others.

The drawn core (`lna_core`) holds every block but the inductors and the gain switch. The top level is composed once, in `cells/lna_top.spice`: the gain switch, the core, the series inductance and resistance of its six RF routes (`cells/lna_core_routes.spice`, generated from the drawn rectangles), the lumped transformer and the tank inductor. `cells/lna.spice` includes those instance lines inside its subcircuit, and every testbench includes them at its own top level, where signoff maps the core's inner nets to the extracted netlist.

## Results

The datasheet (`doc/datasheet.rst`) gives every figure at every corner with its plots. Figures from one `signoff run signoff/ennead_front.toml`, which ends SIGNOFF PASS, on the extracted core (build/gds/lna_core.gds through signoff's capacitance-only extraction) with the route inductance, the lumped transformer and the tank inductor, copied in `runs/signoff_extracted.csv`. The worst column covers the lock's five corners and the kept crossing ss_bcs_cold.

| Row | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 14.12 dB | 11.45 dB | ss_bcs_cold | extracted, sp bench |
| S11 over 2.40 to 2.4835 GHz | at most -8 dB | -13.00 dB | -10.00 dB | ss_hot | extracted, sp bench |
| Noise figure at 2.44 GHz | at most 3.5 dB | 1.65 dB | 2.29 dB | ss_hot | extracted, noise bench |
| mu, 0.1 to 20 GHz | at least 1.05 | 1.125 | 1.124 | ss_cold | extracted, stability bench |
| TFD loop margin, 0.1 to 20 GHz | at least 6 dB | 8.45 dB | 7.36 dB | ff_hot | extracted, loop bench |
| Transient gain after enable | at least 10 dB | 14.02 dB | 11.37 dB | ss_bcs_cold | extracted, tran bench |
| Supply power | at most 50 mW | 42.1 mW | | tt only | extracted, tran bench |
| Largest DC collector-emitter voltage, 1.98 V and 85 C | at most 1.4 V | | 1.287 V | ss_bcs_cold | extracted, op bench |
| S21, 20 mismatch samples | at least 10 dB | 13.88 dB least | | tt | extracted, sp bench |
| S11, 20 mismatch samples | at most -8 dB | -12.54 dB worst | | tt | extracted, sp bench |
| Noise figure, stretch | at most 2.8 dB | 1.65 dB | | tt only | extracted, noise bench |
| Input 1 dB compression, stretch | at least -18 dBm | -13.92 dBm | | tt only | schematic with wire loads, compression bench |
| IIP3 at 2.440/2.441 GHz | at least -8 dBm | -1.74 dBm | -4.92 dBm | ss_hot | model fitted on the schematic with wire loads, model bench |
| Model S21 against transistors | at most 0.5 dB | 0.08 dB | 0.09 dB | ss_bcs_cold | model against extracted core, model bench |
| Collector-emitter voltage with en low, own row | at most 1.4 V | | 0.164 V | ss_cold | extracted, op bench |
| IIP3 fit window difference, own row | at most 0.2 dB | 0.001 dB | | tt only | schematic with wire loads, compression bench |
| Mirror step overshoot, own row | at most 20% | 0.0% | 0.0% | every corner | extracted, mirror_step bench |

All figures are in high gain with the gain switch in place. S21 keeps 1.45 dB above its limit at the weakest corner and S11 2.0 dB at ss_hot. Against the last run without the gain switch (`runs/signoff_extracted_before_mode.csv`), S21 fell by 0.31 to 0.38 dB at every corner, the noise figure rose by 0.13 dB at tt (1.52 to 1.65 dB, against 0.5 dB allowed over the 1.54 dB before the routes), and the loop margin fell from 8.80 to 7.36 dB at its weakest corner, because lmatch lowers the impedance that the loop sees near 1.2 GHz. S11 improved at every corner.

The model bench fits the real-number model (`model/lna_model.sv`) at every corner. It measures the input bias network's time constant from a source step (14.2 ns at tt, 11.7 to 16.4 ns over the corners), drives the schematic with the wire loads of `cells/lna_core_wires.spice` at five levels from -36 to -21 dBm, each held for five time constants before its recorded 20 ns, fits a1 and a3 to the fundamental over whole cycles in two windows, and runs the model's two-tone testbench under Icarus. S21 and NF come from the extracted core. The model's IIP3 is -1.74 dBm at tt and -4.92 dBm at ss_hot, the worst corner. Two tones through the wired schematic at -30 dBm a tone give -2.50 dBm at tt and -4.56 dBm at ss_cold (`runs/two_tone.txt`, `make two-tone`), within 0.3 dB of the model there.

The 13-level compression bench stays on the same schematic at tt. Its cubic fit reaches up to the 1 dB point, where the amplifier compresses faster than a cubic, so it gives a lower IIP3 of -4.78 dBm (`iip3_fit_dbm`), and -5.50 dBm at ff_hot_low, the worst of the crossings (`runs/crossings.csv`). The same sweep on the extracted core at tt gives a small-signal gain of 14.47 dB, P1dB -14.27 dBm and an IIP3 fit of -4.64 dBm (`runs/compression_extracted.txt`, `make compression-extracted`).

The drawn core, from `signoff run signoff/lna_core.toml` (`runs/signoff_core.csv`), which ends SIGNOFF OPEN with only the LVS fault below open:

| Figure | Value | Source |
|---|---|---|
| Area (lvs check) | 142,824 um2 (438 by 326 um) | extracted layout |
| Wiring capacitance | 2,525 fF | extracted layout |
| DRC errors (kit deck) | 0 | layout |
| LVS | match | layout |
| Largest distance to a contacted substrate tie (own row) | 17.8 um, at most 20 | layout, rules bench |
| Wide-metal spacing violations (own row) | 0 | layout, rules bench |
| Emitter windows unlike the row's (own row) | 0 | layout, rules bench |

The wire loads of the schematic-only wrapper are regenerated from the extracted core's capacitance on each net (`make wire-loads`). With them the schematic reads S21 0.10 dB above the extracted core at tt and the same S11 within 0.01 dB (`runs/wire_load_gap.txt`).

The planted fault `tests/faults/buffer_sink_width.patch` draws the output buffer's sink at half its width, which leaves every stage biased. The model bench then reads an IIP3 of -10.31 dBm at ss_cold and -9.89 dBm at ss_hot, so the iip3 row fails, and -7.24, -2.90, -4.47 and -6.53 dBm at tt, ff_cold, ff_hot and ss_bcs_cold (`runs/fault_buffer_sink_width.csv`). The planted transformer-polarity fault fails S11 at every corner.

Every open item of the specification, with its reason, is listed in `signoff/pending`, which CI prints. The reference device drawn with another emitter length still passes signoff's LVS, which compares npn13G2 devices by emitter count only, so the own row emitter_match catches that fault and the LVS fault stays open with a 'tool:' reason.

### Low-gain mode

The low-gain rows are the project's own, at every corner, from the same signoff run. S21, S11, NF, mu and the operating points are on the extracted core. The two-tone, compression and mode-step transients are command benches on the schematic with estimated wire loads, because on the extracted core they took 5 to 25 minutes a corner. Each prints S21 in both modes on the extracted core beside the wired schematic's (14.12 against 14.21 dB and -5.56 against -5.55 dB at tt), and the same benches run once on the extracted core gave the same figures (`runs/low_gain_transients_extracted.txt`).

| Corner | S21 high / low | Step | S11 high / low | NF high / low | mu high / low | IIP3 high / low | Power high / low | Settling fall / rise |
|---|---|---|---|---|---|---|---|---|
| tt | 14.12 / -5.56 dB | 19.68 dB | -13.00 / -12.50 dB | 1.65 / 5.20 dB | 1.125 / 1.097 | -1.74 / 29.40 dBm | 42.1 mW / 63 nW | 270 / 107 ns |
| ss_cold | 13.03 / -5.38 dB | 18.41 dB | -12.97 / -11.58 dB | 1.44 / 4.33 dB | 1.124 / 1.098 | -4.26 / 26.88 dBm | 31.6 mW / 19 nW | 365 / 123 ns |
| ss_hot | 13.46 / -6.46 dB | 19.92 dB | -10.00 / -11.31 dB | 2.29 / 6.81 dB | 1.138 / 1.115 | -4.92 / 25.08 dBm | 34.0 mW / 13 nW | 480 / 111 ns |
| ff_cold | 13.34 / -5.04 dB | 18.38 dB | -12.77 / -13.44 dB | 1.20 / 3.84 dB | 1.125 / 1.090 | 1.55 / 32.72 dBm | 50.7 mW / 81 nW | 156 / 115 ns |
| ff_hot | 14.69 / -5.84 dB | 20.54 dB | -13.05 / -12.94 dB | 1.80 / 5.97 dB | 1.125 / 1.098 | 0.42 / 30.68 dBm | 55.2 mW / 82 nW | 209 / 115 ns |
| ss_bcs_cold | 11.45 / -5.90 dB | 17.35 dB | -11.75 / -12.31 dB | 1.55 / 4.72 dB | 1.133 / 1.098 | -1.89 / 26.53 dBm | 33.1 mW / 56 nW | 283 / 102 ns |

The limits: step at least 15 dB, S11 at most -8 dB, NF at most 8 dB, mu at least 1.05, IIP3 at least +5 dBm and input 1 dB compression at least 0 dBm in low gain, power at most 5 mW at tt, settling at most 1 us. High-gain IIP3 is the model's, low-gain IIP3 the two tones' (2.440 and 2.460 GHz, -10 dBm a tone, over whole 50 ns beat periods). Power is from vcc in the mode-step transient's settled segments. No corner compresses by 1 dB up to +5 dBm in low gain, the sweep's top, so p1db_low reads +5 dBm as a lower bound. With en low the supply current is at most 0.084 uA in either state of gain (ff, 1.98 V, 85 C), and the largest collector-emitter voltage in low gain is 0.164 V. The real-number model takes its low-gain a1 from the low-gain S21, its a3 from the two-tone run and its NF from the low-gain noise run, and its gain lies within 0.001 dB of the low-gain S21.

The topology was chosen by `runs/low_gain_study.csv` (`make low-gain-study`), at tt on the wired schematic:

| Topology | S11 high / low | Step | NF high (cost) | NF low | IIP3 low | Power low |
|---|---|---|---|---|---|---|
| (A) switched pi-pad at rf_in, core on | -10.13 / -17.11 dB | 14.45 dB | 2.61 dB (+1.10) | 17.13 dB | 12.73 dBm | 42.1 mW |
| (B) series switch to the core, bypass, core off | -10.18 / -11.70 dB | 19.22 dB | 2.59 dB (+1.08) | 6.03 dB | 24.52 dBm | 0 |
| (B) with the core's input tuned out, built | -12.97 / -12.57 dB | 19.76 dB | 1.64 dB (+0.13) | 5.20 dB | 29.40 dBm | 0 |

(A) misses the low-gain noise figure and power by a wide margin, and both switched forms cost over 1 dB of high-gain NF, mostly through the kit's lossy bulk network under a wide switch (`doc/failures.rst`). The built form keeps (B)'s bypass but tunes out the core's input instead of switching it out. The permanent shunt inductor lmatch also re-centres the high-gain match; its value trades S11 at ss_hot against the loop margin at ff_hot (`runs/lmatch_sweep.csv`, `make lmatch-sweep`).

The planted fault `tests/faults/shunt_gate_phase.patch` drives the shunt inductor's switch from the inverted enable, so that the inductor is in for high gain and out for low gain, and the s11_low row fails at every corner.

### Crossings

Each block's shortest bench, in both modes, and the compression fit ran on the wired schematic with the routes and the gain switch at the crossings of the specification's ranges (`make crossings`, `runs/crossings.csv`), with the project's own rows judged beside the specification's. Before the first gain mend, slow transistors with fast passives at -40 C gave S21 9.75 dB and a transient gain of 9.68 dB (`runs/crossings_before_mend.csv`), so that crossing is kept as the corner ss_bcs_cold. Every row that was measured holds at every crossing. Supply power is a tt-only row, and the 51.1 mW at ff_wcs_hot is recorded beside it. At ss with wcs passives and 1.98 V, the op and op_low benches (run at 85 C) failed on the wired schematic with "timestep too small" in the transient operating point, so vce, vce_disabled, vce_low and idd_off were not measured there. The same conditions on the extracted core (the ss corners at 1.98 V and 85 C) pass in the sign-off run. The loop margin is thinnest at ff with wcs passives, 6.60 dB at 85 C.

| Crossing | S21 high | Step | S11 high / low | NF high / low | mu high / low | Loop margin | IIP3 low | Settling |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 13.70 dB | 18.55 dB | -14.28 / -11.65 dB | 1.40 / 3.83 dB | 1.125 / 1.090 | 7.96 dB | 30.56 dBm | 262 ns |
| ff, 1.62 V, 85 C | 14.18 dB | 20.56 dB | -11.79 / -12.62 dB | 1.82 / 6.60 dB | 1.125 / 1.104 | 9.08 dB | 27.79 dBm | 279 ns |
| ss, bcs passives, -40 C | 11.55 dB | 17.44 dB | -11.76 / -12.36 dB | 1.54 / 4.72 dB | 1.133 / 1.098 | 10.31 dB | 26.53 dBm | 283 ns |
| ss, bcs passives, 85 C | 12.47 dB | 19.49 dB | -10.19 / -11.96 dB | 2.34 / 7.31 dB | 1.145 / 1.110 | 10.47 dB | 24.82 dBm | 373 ns |
| ff, wcs passives, -40 C | 15.09 dB | 19.61 dB | -15.88 / -12.90 dB | 1.10 / 3.52 dB | 1.113 / 1.086 | 6.63 dB | 32.62 dBm | 205 ns |
| ff, wcs passives, 85 C | 16.06 dB | 21.33 dB | -13.47 / -12.84 dB | 1.72 / 5.52 dB | 1.113 / 1.098 | 6.60 dB | 30.60 dBm | 270 ns |

No crossing compresses by 1 dB in low gain up to +5 dBm.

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

`make k-sweep` redesigns L1 and n for each k on the wired schematic at tt, starting from the calculator's lossy match and settling on the worst in-band S11 (`runs/k_sweep.csv`, `runs/k_sweep.png`). Every design keeps k^2/n below 0.5. The k = 0.9 design misses S11 at -6.99 dB. A search with bounds twice as wide settled at the same point (`runs/k_sweep_k09_wide.csv`), and a third search that also freed Cex's area settled at its upper bound (40 um square) with S11 -7.39 dB and S21 7.38 dB (`runs/k_sweep_k09_cex.csv`, `python3 runs/k_sweep.py --free-cex`). After those three attempts the miss stays printed in `signoff/pending` with its best figure. The designs at k = 0.7 and 0.8 match, but their loop margins of 5.8 and 5.4 dB fall below the loop row.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, DC blocked inside the core and in the gain switch |
| rf_out | output | emitter-follower output into 50 ohm, DC blocked inside the core |
| vcc | supply | 1.62 to 1.98 V |
| gnd | supply | ground and substrate |
| iref | input | 0.5 mA reference current sunk into the mirror; the pin sits at two VBE, 1.46 to 1.75 V, above vcc at -40 C, so it must be fed from a current source on a rail of at least 2.2 V |
| en | input | static enable, high at vcc; low opens the supply header, sinks iref, pulls Q1's collector to ground and opens every switch of the gain switch |
| gain | input | static mode, vcc for high gain and ground for low gain, in which the core is off and the bypass carries the signal |

The transformer (L1 = 0.60 nH, n = 0.785, k = 0.4) and the tank inductor (2.5 nH) are lumped models with a series loss that gives Q = 10 at 2.44 GHz, each standing for its winding and its leads to the core's pins. They sit outside the drawn core and connect at emit and fb (the emit pin at the centre of Q1's row, fb at the left edge) and at tank and vsw (side by side at Ctank's edge).

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file; `gain_switch.spice` is the low-gain mode's switch, `lna_top.spice` holds the top level's instance lines, which `lna.spice` and every testbench include, `lna_core.spice` is the drawn core, and `lna_wired.spice` with `lna_top_wired.spice` the schematic-only top level with the wire loads of `lna_core_wires.spice`; `lna_top_loop.spice` and its wired twin break the fb wire for the loop bench; `lna_core_wires.spice` and `lna_core_routes.spice` are generated |
| benches/ | ngspice testbenches: op, sp (both modes), noise, stability, loop, mirror_step, tran, their low-gain twins noise_low, stability_low and op_low, and the command benches compression, model and, through `wired_bench.sh`, mode_step, two_tone_low and tone_sweep_low |
| measure/ | noise figure, stability factor, loop gain, mirror step, compression, model-fit, two-tone, tone-sweep and mode-settling measurements |
| model/ | real-number SystemVerilog passband model and its self-checking Icarus testbench |
| calc/ | design calculator for the transformer-feedback match |
| layout/ | the core's layout script, its plot, the own rule measurements, the route and the wire-load generators |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| runs/ | recorded runs and the scripts and commands that made them |
| doc/ | datasheet with its plots and their script, design review table and design failures |
| tests/ | pytest tests; own inputs in tests/cases/, planted faults in tests/faults/ |

## Tools

The project needs ngspice (45), KLayout (0.30) and Icarus Verilog (12 or 13, with vvp from the same release) on the PATH, Python 3.11 with the packages in `requirements.txt`, GNU make, the IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine, which runs the kit's DRC in KLayout and LVS and extraction in Magic and netgen. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

Set up a fresh machine and run the main job (package install, tests, the layout and both sign-off runs):

    bash .ci/run

Set up a fresh machine and pass the tests:

    apt-get update && apt-get install -y --no-install-recommends make iverilog && make deps test

`make check` runs the tests and the model's testbench, draws the core (`make layout`) and runs `signoff run` on `signoff/lna_core.toml` and `signoff/ennead_front.toml`; it is the command that CI runs. `signoff sim signoff/ennead_front.toml sp --corner tt` runs one bench at one corner. `make model-test` runs the model's testbench on a typical parameter file, which must pass, and on one with a3 of the wrong sign, one without a3 and one without the low-gain entries, which must all fail.

Recorded runs, too long or too specific for CI, each write their result under runs/ with failures included:

| Target | Result |
|---|---|
| `make crossings` | `runs/crossings.csv`, both modes |
| `make low-gain-study` | `runs/low_gain_study.csv`, the low-gain topologies at tt |
| `make lmatch-sweep` | `runs/lmatch_sweep.csv`, high-gain S11, S21 and loop margin against lmatch |
| `make k-sweep` | `runs/k_sweep.csv`, `runs/k_sweep.png` |
| `make recentre` | `runs/k_sweep_routes_k04.csv`, L1 and n searched on the worst S11 over the six corners with the routes in place |
| `make routes` | `cells/lna_core_routes.spice`, from the layout build |
| `make tran-crossing` | `runs/tran_ss_bcs_hot.txt`, the transient bench on the extracted core at ss with bcs passives and 85 C |
| `make runs/route_inductance.txt` | the rows of the last sign-off run beside those before the routes |
| `make wire-loads` | `cells/lna_core_wires.spice`, `runs/wire_load_gap.txt` |
| `make compression-extracted` | `runs/compression_extracted.txt` |
| `make two-tone` | `runs/two_tone.txt`, two tones through the wired schematic at tt and ss_cold |
| `make curves` | `runs/sparameters_tt.csv`, `runs/noise_figure_tt.csv`, `runs/compression_schematic_tt.txt` |
| `make corner-figures` | `runs/corner_figures.csv`, every figure of the last sign-off run at each corner |
| `make plots` | the datasheet's plots in doc/ |
| `make layout-plot` | `doc/layout.png` |
| `make runs` | the first-cut calculation, the emitter impedance and `runs/signoff_extracted.csv` |
