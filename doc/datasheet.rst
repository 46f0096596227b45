ennead-front datasheet
======================

ennead-front is a low-noise amplifier macro for the 2.4 GHz ISM band (2.40 to 2.4835 GHz) on IHP SG13G2. An npn13G2 common-emitter input stage (Q1) with a common-base cascode (Q2) drives a resistively loaded LC tank, and an emitter follower (Q6) buffers the tank into 50 ohm. The input is matched by transformer-feedback degeneration as described in "Concept of Transformer-Feedback Degeneration of Low-Noise Amplifiers" (Tasic, Serdijn and Long), Sections 2.3 and 3.2. The transformer primary (L1) is placed in Q1's emitter, and a feedback emitter follower (Q3), AC-coupled from Q1's collector, drives the secondary (L2). The feedback cancels the input reactance, so the input needs no series base inductor.

A beta-helper current mirror sets Q1's bias at 24 times iref through an rppd base resistor (Rb). A pMOS header switches the supply of the core (vsw), and the cascode base is held by a decoupled rppd divider. The transformer (L1 = 0.58 nH, n = 0.80, k = 0.4) and the tank inductor (Ltank = 1.5 nH) are lumped models with Q = 10 at 2.44 GHz and are connected outside the drawn core.

::

                     vcc         en         iref
                      |           |           |
                +-----+-----------+-----------+------+
                | pMOS header     beta-helper mirror |
                +-----+-----------------------+------+
                      |                       |
                     vsw                  base bias (Rb)
                                              |
     rf_in --Cin--+-------------------------- Q1 ---------+-- Rsense -- Q2 ---- tank --Cbuf-- Q6 --Cout--+-- rf_out
                  |                           |           |                       |                      |
               Rshunt                        emit        sense               Rload, Ctank,             Rterm
                  |                           |           |                  Ltank to vsw                |
                 gnd                          |          Cfb1                                           gnd
                                              |           |
                                              |        Q3 follower
                                              |           |
                                              |          Cfb2
                                              |           | fb
                                              L1 === k === L2
                                              |           |
                                             gnd          gnd

The tank, Q3, Q6 and the cascode divider are supplied from vsw. Cin, Cout and the feedback capacitors are cap_cmim, and Rshunt (2 kohm) and Rterm (500 ohm) terminate the input and output at low frequency so that the macro stays stable down to 0.1 GHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 68

   * - Pin
     - Direction
     - Layer
     - Description
   * - rf_in
     - input
     - TopMetal2
     - RF input from a 50 ohm source, DC blocked inside the core.
   * - rf_out
     - output
     - Metal5
     - Emitter-follower output into 50 ohm, DC blocked inside the core.
   * - vcc
     - supply
     - TopMetal2
     - Supply, 1.62 to 1.98 V.
   * - gnd
     - supply
     - Metal2
     - Ground and substrate.
   * - iref
     - input
     - Metal2
     - Reference current of 0.5 mA sunk into the mirror. The pin sits at 1.46 to 1.75 V over the corners, which is above vcc at -40 C (1.75 V at ss_cold with vcc at 1.62 V), so iref must come from a current source on a rail above vcc. The testbenches use a 3.3 V rail with 100 kohm beside the source.
   * - en
     - input
     - Metal1
     - Static enable, high at vcc. Low opens the supply header and sinks iref to ground.
   * - emit
     - analog
     - TopMetal2
     - Q1's emitter, to the transformer primary (L1 to gnd).
   * - fb
     - analog
     - TopMetal2
     - Feedback follower output, to the transformer secondary (L2 to gnd).
   * - tank
     - analog
     - TopMetal2
     - Cascode collector, to the tank inductor.
   * - vsw
     - analog
     - TopMetal2
     - Switched supply, the other end of the tank inductor.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Condition
   * - Supply vcc
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current iref
     - 0.5 mA, from a rail above vcc
   * - Enable en
     - static, at vcc or gnd
   * - Source and load
     - 50 ohm at rf_in and rf_out
   * - Band
     - 2.40 to 2.4835 GHz
   * - Trim
     - none, every figure is untrimmed

Every figure is judged at the corners below. The five corners of the specification are joined by ss_bcs_cold, where slow transistors meet fast passives at -40 C. That crossing missed S21 before the gain was mended and is kept as a corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Corner
     - Process
     - vcc
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - wcs, wcs, wcs
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - wcs, wcs, wcs
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - bcs, bcs, bcs
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - bcs, bcs, bcs
   * - ss_bcs_cold
     - ss
     - 1.62 V
     - -40 C
     - bcs, bcs, wcs

Characteristics
---------------

Each figure names its source (model, schematic or extracted layout) and the run that made it. The runs are listed under Records. A dash means that the figure is not run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 17 11 7 7 7 7 7 7 16 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_bcs_cold
     - Source
     - Run
   * - S21 at 2.44 GHz (dB)
     - at least 10
     - 13.94
     - 12.77
     - 12.82
     - 13.35
     - 14.41
     - 11.38
     - extracted layout, sp bench
     - sign-off run
   * - S11, worst in band (dB)
     - at most -8
     - -11.67
     - -11.62
     - -9.59
     - -10.67
     - -11.50
     - -10.19
     - extracted layout, sp bench
     - sign-off run
   * - S22, worst in band (dB)
     - none
     - -2.63
     - -3.13
     - -3.66
     - -1.86
     - -2.19
     - -2.88
     - extracted layout, sp bench
     - sign-off run
   * - Noise figure at 2.44 GHz (dB)
     - at most 3.5, stretch 2.8 at tt
     - 1.54
     - 1.35
     - 2.22
     - 1.09
     - 1.67
     - 1.46
     - extracted layout, noise bench
     - sign-off run
   * - mu, least of mu and mu' over 0.1 to 20 GHz
     - at least 1.05
     - 1.115
     - 1.114
     - 1.128
     - 1.116
     - 1.117
     - 1.126
     - extracted layout, stability bench
     - sign-off run
   * - TFD loop margin over 0.1 to 20 GHz (dB)
     - at least 6
     - 10.10
     - 11.57
     - 12.26
     - 8.75
     - 8.86
     - 11.82
     - extracted layout, loop bench
     - sign-off run
   * - IIP3 at 2.440/2.441 GHz (dBm)
     - at least -8
     - -2.02
     - -4.36
     - -4.66
     - 1.06
     - 0.10
     - -2.22
     - model, fitted on the schematic with estimated wire loads
     - sign-off run, model bench
   * - Model S21 against the extracted transistors at 2.44 GHz (dB)
     - at most 0.5
     - 0.09
     - 0.08
     - 0.07
     - 0.09
     - 0.10
     - 0.10
     - model against extracted layout
     - sign-off run, model bench
   * - Input 1 dB compression (dBm)
     - at least -18 at tt, stretch
     - -13.89
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - IIP3 of the cubic fit to the compression sweep (dBm)
     - none
     - -4.65
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - Transient gain at 2.44 GHz after enable (dB)
     - at least 10
     - 13.82
     - 12.61
     - 12.61
     - 13.28
     - 14.36
     - 11.31
     - extracted layout, tran bench
     - sign-off run
   * - Supply power, enabled (mW)
     - at most 50 at tt
     - 42.3
     - 31.7
     - 34.0
     - 51.0
     - 55.3
     - 33.3
     - extracted layout, tran bench
     - sign-off run
   * - Supply current, enabled (mA)
     - none
     - 23.5
     - 19.6
     - 21.0
     - 25.7
     - 28.0
     - 20.5
     - extracted layout, tran bench
     - sign-off run
   * - Settling after enable (ns)
     - none
     - 124
     - 149
     - 118
     - 128
     - 117
     - 115
     - extracted layout, tran bench
     - sign-off run
   * - iref pin voltage, enabled (V)
     - none
     - 1.60
     - 1.75
     - 1.56
     - 1.70
     - 1.46
     - 1.74
     - extracted layout, tran bench
     - sign-off run
   * - Supply current with en low, at 1.98 V and 85 C (nA)
     - none
     - 29
     - 13
     - 13
     - 88
     - 88
     - 13
     - extracted layout, op bench
     - sign-off run
   * - Largest DC collector-emitter voltage, at 1.98 V and 85 C (V)
     - at most 1.4
     - 1.268
     - 1.282
     - 1.282
     - 1.259
     - 1.259
     - 1.287
     - extracted layout, op bench
     - sign-off run
   * - Largest collector-emitter voltage with en low, at 1.98 V and 85 C (V)
     - at most 1.4
     - 0.148
     - 0.164
     - 0.164
     - 0.135
     - 0.135
     - 0.164
     - extracted layout, op bench
     - sign-off run
   * - Mirror step overshoot (%)
     - at most 20
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - extracted layout, mirror_step bench
     - sign-off run
   * - S21 at 2.44 GHz, least of 20 mismatch samples (dB)
     - at least 10
     - 13.58
     - \-
     - \-
     - \-
     - \-
     - \-
     - extracted layout, sp bench
     - sign-off run
   * - S11 in band, worst of 20 mismatch samples (dB)
     - at most -8
     - -11.30
     - \-
     - \-
     - \-
     - \-
     - \-
     - extracted layout, sp bench
     - sign-off run
   * - Difference of the IIP3 fits of the last two windows (dB)
     - at most 0.2
     - 0.0008
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - Core area (um2)
     - none
     - 143,466
     - \-
     - \-
     - \-
     - \-
     - \-
     - drawn layout, lvs check
     - core run

The specification states supply power at the typical corner only, so the 51.0 and 55.3 mW at ff_cold and ff_hot are recorded and judged against no limit. Power and supply current count the vcc supply alone, since iref comes from its own rail. Both are averaged over the settled end of a transient in which en rises at 20 ns and a -30 dBm tone at 2.44 GHz is applied through 50 ohm. Settling is the time from the end of the enable edge until the supply current, through a 2 ns low-pass, last crosses 98% of its settled value.

IIP3 is the model's figure. At each corner the model bench measures the input bias network's time constant from a 10 mV step of the source (11.7 to 16.3 ns, 14.1 ns at tt), drives the schematic with estimated wire loads at -36, -31, -27, -24 and -21 dBm, each held for five time constants before its recorded 20 ns, and fits a1 and a3 of the cubic to the fundamental. The model's two-tone testbench then reads IM3 at 2.439 and 2.442 GHz. The model's gain comes from the fitted a1 and lies 0.07 to 0.10 dB above S21 of the extracted core. Two tones through the schematic at -30 dBm a tone give -2.31 dBm at tt and -4.26 dBm at ss_cold (``runs/two_tone.txt``), within 0.3 dB of the model. At -25 dBm a tone they give -3.02 and -5.43 dBm, because the amplifier compresses faster than a cubic above about -20 dBm.

The IIP3 of the cubic fit in the table above comes from the 13-level compression sweep, whose fit reaches up to the 1 dB point, and so reads lower than the model's. The same sweep on the extracted core at tt gives P1dB -13.81 dBm and an IIP3 fit of -4.51 dBm (``runs/compression_extracted.txt``).

The core occupies 143,466 um2, a bounding box of 440 by 326 um, without the transformer and the tank inductor.

Curves
------

Every curve is at tt. The S-parameters, stability factors and noise figure are from the extracted layout, and the compression sweep is from the schematic with estimated wire loads.

.. figure:: sparameters.png
   :width: 600

   S11, S21, S22 and S12 of the extracted layout at tt from 0.1 to 20 GHz, with the band shaded (curves run, ``runs/sparameters_tt.csv``). The sweep has 87 points a decade, so its S21 at 2.44 GHz is interpolated and reads 13.92 dB against the 13.94 dB of the sp bench.

.. figure:: stability.png
   :width: 600

   Stability factors mu and mu' of the extracted layout at tt from 0.1 to 20 GHz against the limit of 1.05 (curves run, ``runs/sparameters_tt.csv``). The least value, 1.115, is mu' at 0.1 GHz.

.. figure:: noise_figure.png
   :width: 600

   Noise figure of the extracted layout at tt from 2.3 to 2.6 GHz, with the source referred to 290 K, against the limit of 3.5 dB (curves run, ``runs/noise_figure_tt.csv``).

.. figure:: compression.png
   :width: 600

   Output power against input power at 2.44 GHz, schematic with estimated wire loads at tt (curves run, ``runs/compression_schematic_tt.txt``). The cubic fit covers the levels below 1 dB compression. The small-signal line is its linear term, the dashed line of slope 3 is its third-order product, and the two meet at the IIP3 of -4.65 dBm. P1dB is -13.89 dBm.

.. figure:: layout.png
   :width: 600

   The drawn core (``build/gds/lna_core.gds``), drawing layers only. The transformer connects at emit and fb on the left, and the tank inductor at tank and vsw on the right.

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 14 36 24 26

   * - Run
     - Command
     - Netlist
     - Recorded in
   * - sign-off run
     - The last whole ``signoff run signoff/ennead_front.toml`` (signoff 1.6c, verdict SIGNOFF PASS)
     - extracted core, except the compression bench, which sweeps the schematic with estimated wire loads
     - ``runs/corner_figures.csv`` (``make corner-figures``) and ``runs/signoff_extracted.csv``
   * - core run
     - The lvs check of ``signoff run signoff/lna_core.toml``, figure lna_core.area_um2
     - drawn layout
     - ``runs/signoff_core.csv``
   * - curves run
     - ``make curves``, which runs ``signoff sim`` at tt on its own configuration and decks (``runs/curves_sp.spice``, ``runs/curves_noise.spice``) and ``signoff sim signoff/ennead_front.toml compression --corner tt``
     - extracted core, and the schematic with estimated wire loads for the compression sweep
     - ``runs/sparameters_tt.csv``, ``runs/noise_figure_tt.csv``, ``runs/compression_schematic_tt.txt``
   * - model bench
     - The bench model of the same sign-off run, at every corner
     - model, fitted on the schematic with estimated wire loads, against the extracted core
     - ``runs/corner_figures.csv`` and ``runs/signoff_extracted.csv``
   * - two-tone run
     - ``make two-tone``, two tones at 2.440 and 2.441 GHz at tt and ss_cold
     - schematic with estimated wire loads
     - ``runs/two_tone.txt``

The plots are made by ``make plots`` (``doc/plots.py``) from these records and the drawn core.
