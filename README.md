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

## Results

The datasheet (`doc/datasheet.rst`) gives every figure at every corner with its plots. Figures from one `signoff run signoff/ennead_front.toml`, which ends SIGNOFF PASS, on the extracted core (build/gds/lna_core.gds through signoff's capacitance-only extraction, with the lumped transformer and tank inductor), copied in `runs/signoff_extracted.csv`. The worst column covers the lock's five corners and the kept crossing ss_bcs_cold.

| Row | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 13.94 dB | 11.38 dB | ss_bcs_cold | extracted, sp bench |
| S11 over 2.40 to 2.4835 GHz | at most -8 dB | -11.67 dB | -9.59 dB | ss_hot | extracted, sp bench |
| Noise figure at 2.44 GHz | at most 3.5 dB | 1.54 dB | 2.22 dB | ss_hot | extracted, noise bench |
| mu, 0.1 to 20 GHz | at least 1.05 | 1.115 | 1.114 | ss_cold | extracted, stability bench |
| TFD loop margin, 0.1 to 20 GHz | at least 6 dB | 10.10 dB | 8.75 dB | ff_cold | extracted, loop bench |
| Transient gain after enable | at least 10 dB | 13.82 dB | 11.31 dB | ss_bcs_cold | extracted, tran bench |
| Supply power | at most 50 mW | 42.3 mW | | tt only | extracted, tran bench |
| Largest DC collector-emitter voltage, 1.98 V and 85 C | at most 1.4 V | | 1.287 V | ss_bcs_cold | extracted, op bench |
| S21, 20 mismatch samples | at least 10 dB | 13.58 dB least | | tt | extracted, sp bench |
| S11, 20 mismatch samples | at most -8 dB | -11.30 dB worst | | tt | extracted, sp bench |
| Noise figure, stretch | at most 2.8 dB | 1.54 dB | | tt only | extracted, noise bench |
| Input 1 dB compression, stretch | at least -18 dBm | -13.89 dBm | | tt only | schematic with wire loads, compression bench |
| IIP3 at 2.440/2.441 GHz | at least -8 dBm | -2.02 dBm | -4.66 dBm | ss_hot | model fitted on the schematic with wire loads, model bench |
| Model S21 against transistors | at most 0.5 dB | 0.09 dB | 0.10 dB | ff_hot | model against extracted core, model bench |
| Collector-emitter voltage with en low, own row | at most 1.4 V | | 0.164 V | ss_cold | extracted, op bench |
| IIP3 fit window difference, own row | at most 0.2 dB | 0.001 dB | | tt only | schematic with wire loads, compression bench |
| Mirror step overshoot, own row | at most 20% | 0.0% | 0.0% | every corner | extracted, mirror_step bench |

The model bench fits the real-number model (`model/lna_model.sv`) at every corner. It measures the input bias network's time constant from a source step (14.1 ns at tt, 11.7 to 16.3 ns over the corners), drives the schematic with the wire loads of `cells/lna_core_wires.spice` at five levels from -36 to -21 dBm, each held for five time constants before its recorded 20 ns, fits a1 and a3 to the fundamental over whole cycles in two windows, and runs the model's two-tone testbench under Icarus. S21 and NF come from the extracted core. The model's IIP3 is -2.02 dBm at tt and -4.66 dBm at ss_hot, the worst corner. Two tones through the wired schematic at -30 dBm a tone give -2.31 dBm at tt and -4.26 dBm at ss_cold (`runs/two_tone.txt`, `make two-tone`), within 0.3 dB of the model there.

The 13-level compression bench stays on the same schematic at tt. Its cubic fit reaches up to the 1 dB point, where the amplifier compresses faster than a cubic, so it gives a lower IIP3 of -4.65 dBm (`iip3_fit_dbm`), and -5.1 dBm at ff_hot_low, the worst of the crossings (`runs/crossings.csv`). The same sweep on the extracted core at tt gives a small-signal gain of 13.92 dB, P1dB -13.81 dBm and an IIP3 fit of -4.51 dBm (`runs/compression_extracted.txt`, `make compression-extracted`).

The drawn core, from `signoff run signoff/lna_core.toml` (`runs/signoff_core.csv`), which ends SIGNOFF OPEN with only the LVS fault below open:

| Figure | Value | Source |
|---|---|---|
| Area (lvs check) | 143,466 um2 (440 by 326 um) | extracted layout |
| Wiring capacitance | 2,540 fF | extracted layout |
| DRC errors (kit deck) | 0 | layout |
| LVS | match | layout |
| Largest distance to a contacted substrate tie (own row) | 17.8 um, at most 20 | layout, rules bench |
| Wide-metal spacing violations (own row) | 0 | layout, rules bench |
| Emitter windows unlike the row's (own row) | 0 | layout, rules bench |

The wire loads of the schematic-only wrapper are regenerated from the extracted core's capacitance on each net (`make wire-loads`). With them the schematic reads S21 0.10 dB above the extracted core at tt and the same S11 within 0.01 dB (`runs/wire_load_gap.txt`).

The planted fault `tests/faults/buffer_sink_width.patch` draws the output buffer's sink at half its width, which leaves every stage biased. The model bench then reads an IIP3 of -9.47 dBm at ss_cold and -8.75 dBm at ss_hot, so the iip3 row fails, and -6.56, -2.59, -3.81 and -6.13 dBm at tt, ff_cold, ff_hot and ss_bcs_cold (`runs/fault_buffer_sink_width.csv`). The planted transformer-polarity fault fails S11 at every corner.

Every open item of the specification, with its reason, is listed in `signoff/pending`, which CI prints. The reference device drawn with another emitter length still passes signoff's LVS, which compares npn13G2 devices by emitter count only, so the own row emitter_match catches that fault and the LVS fault stays open with a 'tool:' reason.

### Crossings

Each block's shortest bench, and the compression fit, ran on the wired schematic at the crossings of the specification's ranges (`make crossings`, `runs/crossings.csv`). Before the gain mend, slow transistors with fast passives at -40 C gave S21 9.75 dB and a transient gain of 9.68 dB (`runs/crossings_before_mend.csv`), so that crossing is kept as the corner ss_bcs_cold. Supply power is a tt-only row, and the 51.3 mW at ff_wcs_hot is recorded beside it.

| Crossing | S21 | S11 | NF | mu | Loop margin | IIP3 fit | P1dB |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 13.46 dB | -12.66 dB | 1.31 dB | 1.115 | 9.68 dB | -3.43 dBm | -12.73 dBm |
| ff, 1.62 V, 85 C | 13.88 dB | -10.49 dB | 1.70 dB | 1.117 | 10.58 dB | -5.14 dBm | -14.60 dBm |
| ss, bcs passives, -40 C | 11.48 dB | -10.21 dB | 1.45 dB | 1.126 | 11.68 dB | -4.40 dBm | -13.76 dBm |
| ss, bcs passives, 85 C | 12.10 dB | -9.33 dB | 2.24 dB | 1.139 | 12.14 dB | -4.33 dBm | -13.78 dBm |
| ff, wcs passives, -40 C | 14.93 dB | -13.20 dB | 1.00 dB | 1.102 | 8.15 dB | -4.24 dBm | -13.59 dBm |
| ff, wcs passives, 85 C | 15.54 dB | -12.87 dB | 1.59 dB | 1.102 | 8.46 dB | -4.49 dBm | -13.77 dBm |

### k sweep

`make k-sweep` redesigns L1 and n for each k on the wired schematic at tt, starting from the calculator's lossy match and settling on the worst in-band S11 (`runs/k_sweep.csv`, `runs/k_sweep.png`). Every design keeps k^2/n below 0.5. The k = 0.9 design misses S11 at -6.99 dB. A search with bounds twice as wide settled at the same point (`runs/k_sweep_k09_wide.csv`), and a third search that also freed Cex's area settled at its upper bound (40 um square) with S11 -7.39 dB and S21 7.38 dB (`runs/k_sweep_k09_cex.csv`, `python3 runs/k_sweep.py --free-cex`). After those three attempts the miss stays printed in `signoff/pending` with its best figure. The designs at k = 0.7 and 0.8 match, but their loop margins of 5.8 and 5.4 dB fall below the loop row.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, DC blocked inside the core |
| rf_out | output | emitter-follower output into 50 ohm, DC blocked inside the core |
| vcc | supply | 1.62 to 1.98 V |
| gnd | supply | ground and substrate |
| iref | input | 0.5 mA reference current sunk into the mirror; the pin sits at 1.46 to 1.75 V, above vcc at -40 C, so it must be fed from a higher rail |
| en | input | static enable, high at vcc; low opens the supply header and sinks iref |

The transformer (L1 = 0.58 nH, n = 0.80, k = 0.4) and the tank inductor (1.5 nH) are lumped models with a series loss that gives Q = 10 at 2.44 GHz. They sit outside the drawn core.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file; `lna.spice` is the top level, `lna_core.spice` the drawn core, and `lna_wired.spice` the schematic-only top level with the wire loads of `lna_core_wires.spice`, which `layout/wire_loads.py` generates |
| benches/ | ngspice testbenches: op, sp, noise, stability, loop, mirror_step, tran, and the compression and model command benches |
| measure/ | noise figure, stability factor, loop gain, mirror step, compression and model-fit measurements |
| model/ | real-number SystemVerilog passband model and its self-checking Icarus testbench |
| calc/ | design calculator for the transformer-feedback match |
| layout/ | the core's layout script, its plot, the own rule measurements and the wire-load generator |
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

`make check` runs the tests and the model's testbench, draws the core (`make layout`) and runs `signoff run` on `signoff/lna_core.toml` and `signoff/ennead_front.toml`; it is the command that CI runs. `signoff sim signoff/ennead_front.toml sp --corner tt` runs one bench at one corner. `make model-test` runs the model's testbench on a typical parameter file, which must pass, and on one with a3 of the wrong sign and one without a3, which must both fail.

Recorded runs, too long or too specific for CI, each write their result under runs/ with failures included:

| Target | Result |
|---|---|
| `make crossings` | `runs/crossings.csv` |
| `make k-sweep` | `runs/k_sweep.csv`, `runs/k_sweep.png` |
| `make wire-loads` | `cells/lna_core_wires.spice`, `runs/wire_load_gap.txt` |
| `make compression-extracted` | `runs/compression_extracted.txt` |
| `make two-tone` | `runs/two_tone.txt`, two tones through the wired schematic at tt and ss_cold |
| `make curves` | `runs/sparameters_tt.csv`, `runs/noise_figure_tt.csv`, `runs/compression_schematic_tt.txt` |
| `make corner-figures` | `runs/corner_figures.csv`, every figure of the last sign-off run at each corner |
| `make plots` | the datasheet's plots in doc/ |
| `make layout-plot` | `doc/layout.png` |
| `make runs` | the first-cut calculation, the emitter impedance and `runs/signoff_extracted.csv` |
