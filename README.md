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

Figures from `signoff run signoff/ennead_front.toml` of the schematic with estimated wire loads, copied in `runs/signoff_schematic.csv`. The core is not drawn yet, so no figure comes from an extracted layout. IIP3 and the model's S21 come from the model, which is not built yet.

| Row | Limit | tt | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 12.41 dB | 11.28 dB | ss_cold | schematic, sp bench |
| S11 over 2.40 to 2.4835 GHz | at most -8 dB | -11.29 dB | -8.60 dB | ss_hot | schematic, sp bench |
| Noise figure at 2.44 GHz | at most 3.5 dB | 1.59 dB | 2.28 dB | ss_hot | schematic, noise bench |
| mu, 0.1 to 20 GHz | at least 1.05 | 1.111 | 1.108 | ff_hot | schematic, stability bench |
| Transient gain after enable | at least 10 dB | 12.31 dB | 11.14 dB | ss_cold | schematic, tran bench |
| Supply power | at most 50 mW | 42.3 mW | | tt only | schematic, tran bench |
| Largest DC collector-emitter voltage, 1.98 V and 85 C, both enable states | at most 1.4 V | | 1.282 V | ss | schematic, op bench |
| S21, 20 mismatch samples | at least 10 dB | 12.17 dB least | | tt | schematic, sp bench |
| S11, 20 mismatch samples | at most -8 dB | -10.78 dB worst | | tt | schematic, sp bench |
| Noise figure, stretch | at most 2.8 dB | 1.59 dB | | tt | schematic, noise bench |
| Input 1 dB compression, stretch | at least -18 dBm | -13.0 dBm | | tt | schematic, compression bench |
| IIP3 at 2.440/2.441 GHz | at least -8 dBm | not measured | | | model, not built |
| Model S21 against transistors | at most 0.5 dB | not measured | | | model, not built |
| Largest collector-emitter voltage with en low, own row | at most 1.4 V | | 0.164 V | ss | schematic, op bench |
| IIP3 fit window difference, own row | at most 0.2 dB | 0.002 dB | | tt | schematic, compression bench |

The schematic compression sweep at tt fits an IIP3 of -3.58 dBm from a cubic fitted to its levels below the 1 dB point (compression bench, `iip3_fit_dbm`). That figure is not the specification's row, which is judged on the model.

Every open item of the specification, with its reason, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, DC blocked inside the core |
| rf_out | output | emitter-follower output into 50 ohm, DC blocked inside the core |
| vcc | supply | 1.62 to 1.98 V |
| gnd | supply | ground and substrate |
| iref | input | 0.5 mA reference current sunk into the mirror; the pin sits at 1.46 to 1.75 V, above vcc at -40 C, so it must be fed from a higher rail |
| en | input | static enable, high at vcc; low opens the supply header and sinks iref |

The transformer (L1 = 0.545 nH, n = 0.80, k = 0.4) and the tank inductor (1.5 nH) are lumped models with a series loss that gives Q = 10 at 2.44 GHz. They sit outside the drawn core.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file; `lna.spice` is the top level |
| benches/ | ngspice testbenches: op, sp, noise, stability, tran, compression |
| measure/ | noise figure, stability factor and compression measurements |
| calc/ | design calculator for the transformer-feedback match |
| signoff/ | sign-off configuration, the locked limits and the open items |
| runs/ | recorded runs and the commands that made them |
| doc/ | design review table and design failures |
| tests/ | pytest tests; own inputs in tests/cases/ |

## Tools

The project needs ngspice (45), Python 3.11 with the packages in `requirements.txt`, GNU make, the IHP SG13G2 PDK in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

Set up a fresh machine and run the main job (package install, tests and the sign-off run):

    bash .ci/run

Set up a fresh machine and pass the tests:

    make deps test

`make check` runs the tests and `signoff run signoff/ennead_front.toml`, and is the command that CI runs. `signoff sim signoff/ennead_front.toml sp --corner tt` runs one bench at one corner. `make runs` renews the recorded runs.
