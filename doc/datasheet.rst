ennead-front datasheet
======================

ennead-front is a low-noise amplifier macro for the 2.4 GHz ISM band (2.40 to 2.4835 GHz) on IHP SG13G2, with a switched low-gain mode (see Low-gain mode). An npn13G2 common-emitter input stage (Q1) with a common-base cascode (Q2) drives a resistively loaded LC tank, and an emitter follower (Q6) buffers the tank into 50 ohm. The input is matched by transformer-feedback degeneration as described in "Concept of Transformer-Feedback Degeneration of Low-Noise Amplifiers" (Tasic, Serdijn and Long), Sections 2.3 and 3.2. The transformer primary (L1) is placed in Q1's emitter, and a feedback emitter follower (Q3), AC-coupled from Q1's collector, drives the secondary (L2). The feedback cancels the input reactance, so the input needs no series base inductor.

A beta-helper current mirror sets Q1's bias at 24 times iref through an rppd base resistor (Rb). A pMOS header switches the supply of the core (vsw), and the cascode base is held by a decoupled rppd divider. With en low an nMOS pulls Q1's collector to ground, so that no net of the core is left to junction leakage. The transformer (L1 = 0.60 nH, n = 0.785, k = 0.4) and the tank inductor (Ltank = 2.5 nH) are lumped models with Q = 10 at 2.44 GHz, each standing for its winding and its leads to the core's pins, and are connected outside the drawn core. The routes inside the core from the devices to the emit, fb, tank, vsw, rf_in and rf_out pins are simulated as series inductors and resistors computed from the drawn rectangles (see Routes).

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
     - RF input from a 50 ohm source, DC blocked inside the core and the gain switch. The pin sits at the macro's left edge, in the gap between the core and the gain switch.
   * - rf_out
     - output
     - TopMetal2
     - Emitter-follower output into 50 ohm, DC blocked inside the core, joined to the bypass line at the macro's right edge.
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
     - Reference current of 0.5 mA sunk into the mirror. The pin sits at two VBE of the beta-helper mirror, 1.46 to 1.75 V over the corners, which is above vcc at -40 C (1.75 V at ss_cold with vcc at 1.62 V), so iref must come from a current source on a rail of at least 2.2 V. The testbenches use a 3.3 V rail with 100 kohm beside the source.
   * - en
     - input
     - Metal4
     - Static enable, high at vcc, on the gain switch's lead at the gap. Low opens the supply header, sinks iref to ground and opens every switch of the gain switch.
   * - gain
     - input
     - Metal4
     - Static mode, vcc for high gain and ground for low gain (see Low-gain mode), on the gain switch's lead at the gap.
   * - emit
     - analog
     - TopMetal2
     - Q1's emitter, to the transformer primary (L1 to gnd). The pin sits at the centre of the TopMetal2 strap over Q1's row, inside the core's outline.
   * - fb
     - analog
     - TopMetal2
     - Feedback follower output, to the transformer secondary (L2 to gnd).
   * - tank
     - analog
     - TopMetal2
     - Cascode collector, to the tank inductor. The pin sits at Ctank's edge, beside vsw.
   * - vsw
     - analog
     - TopMetal2
     - Switched supply, the other end of the tank inductor.

Routes
------

Capacitance-only extraction gives no inductance, so each route that carries RF current from a device or plate to a pin is computed from the drawn rectangles by the straight-bar formula, with the thickness and sheet resistance of each metal from the PDK's process file. A bus fed along its length counts a third of its length, and a strap whose two halves meet at the pin counts as the two halves in parallel. Via resistance is left out. The layout build writes the result into ``cells/lna_core_routes.spice``, which every testbench places between the core's pins and the transformer, the tank inductor and the macro's pins.

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - Route
     - Drawn
     - Inductance (pH)
     - Resistance (ohm)
   * - emit
     - TopMetal2 strap over Q1's row, 184 by 17.8 um, pin at its centre
     - 5.55
     - 0.0095
   * - fb
     - TopMetal2, 75 by 8 um, pin at its centre
     - 2.02
     - 0.0086
   * - tank
     - TopMetal2 lead over Ctank's edge, 31.5 by 12 um
     - 0.58
     - 0.0024
   * - vsw
     - Metal5 tab, 16.9 by 36 um, and a TopMetal2 lead, 36 by 4 um
     - 4.72
     - 0.0496
   * - rf_in
     - TopMetal2 over Cin's plates, 65 by 20 um
     - 1.24
     - 0.0030
   * - rf_out
     - Metal5 from Cout's plates, 80 by 6 um
     - 14.33
     - 0.391

Before the emit pin moved to the strap's centre, the emit route ran along the row on Metal3 and to the core's edge on TopMetal2, and the tank and vsw routes ran to the right edge. One run of the same generator on that layout, not kept, gave 98, 128 and 76 pH.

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

The tables of this section come from the last signoff run before the gain switch was added (``runs/signoff_extracted_before_mode.csv`` and the corner figures of that run). With the gain switch in place every row is still met: the high-gain S21, S11, NF, mu, IIP3 and power at every corner are those of the table under Low-gain mode, and every row's figure is in ``runs/signoff_extracted_before_switch.csv``. The figures with the gain switch drawn are in ``runs/signoff_extracted.csv`` and in the README. The gain switch moved S21 by -0.31 to -0.38 dB, the noise figure by +0.13 dB at tt, and the loop margin to 7.36 dB at ff_hot, its weakest corner.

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
     - 14.49
     - 13.38
     - 13.81
     - 13.69
     - 15.07
     - 11.75
     - extracted layout, sp bench
     - sign-off run
   * - S11, worst in band (dB)
     - at most -8
     - -11.97
     - -11.83
     - -10.02
     - -10.55
     - -11.81
     - -10.30
     - extracted layout, sp bench
     - sign-off run
   * - S22, worst in band (dB)
     - none
     - -2.78
     - -3.27
     - -3.81
     - -2.00
     - -2.33
     - -3.03
     - extracted layout, sp bench
     - sign-off run
   * - Noise figure at 2.44 GHz (dB)
     - at most 3.5, stretch 2.8 at tt
     - 1.52
     - 1.33
     - 2.15
     - 1.09
     - 1.65
     - 1.45
     - extracted layout, noise bench
     - sign-off run
   * - mu, least of mu and mu' over 0.1 to 20 GHz
     - at least 1.05
     - 1.116
     - 1.114
     - 1.128
     - 1.117
     - 1.117
     - 1.126
     - extracted layout, stability bench
     - sign-off run
   * - TFD loop margin over 0.1 to 20 GHz (dB)
     - at least 6
     - 10.13
     - 11.60
     - 12.26
     - 8.80
     - 8.89
     - 11.85
     - extracted layout, loop bench
     - sign-off run
   * - IIP3 at 2.440/2.441 GHz (dBm)
     - at least -8
     - -2.36
     - -4.82
     - -5.43
     - 1.00
     - -0.21
     - -2.35
     - model, fitted on the schematic with estimated wire loads
     - sign-off run, model bench
   * - Model S21 against the extracted transistors at 2.44 GHz (dB)
     - at most 0.5
     - 0.08
     - 0.08
     - 0.08
     - 0.09
     - 0.09
     - 0.09
     - model against extracted layout
     - sign-off run, model bench
   * - Input 1 dB compression (dBm)
     - at least -18 at tt, stretch
     - -14.36
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - IIP3 of the cubic fit to the compression sweep (dBm)
     - none
     - -4.78
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - Transient gain at 2.44 GHz after enable (dB)
     - at least 10
     - 14.38
     - 13.24
     - 13.64
     - 13.61
     - 14.99
     - 11.67
     - extracted layout, tran bench
     - sign-off run
   * - Supply power, enabled (mW)
     - at most 50 at tt
     - 42.1
     - 31.6
     - 34.0
     - 50.7
     - 55.2
     - 33.1
     - extracted layout, tran bench
     - sign-off run
   * - Supply current, enabled (mA)
     - none
     - 23.4
     - 19.5
     - 21.0
     - 25.6
     - 27.9
     - 20.4
     - extracted layout, tran bench
     - sign-off run
   * - Settling after enable (ns)
     - none
     - 124
     - 149
     - 118
     - 127
     - 118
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
     - 23
     - 7
     - 7
     - 82
     - 82
     - 7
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
     - 14.14
     - \-
     - \-
     - \-
     - \-
     - \-
     - extracted layout, sp bench
     - sign-off run
   * - S11 in band, worst of 20 mismatch samples (dB)
     - at most -8
     - -11.50
     - \-
     - \-
     - \-
     - \-
     - \-
     - extracted layout, sp bench
     - sign-off run
   * - Difference of the IIP3 fits of the last two windows (dB)
     - at most 0.2
     - 0.0011
     - \-
     - \-
     - \-
     - \-
     - \-
     - schematic with estimated wire loads, compression bench
     - sign-off run
   * - Core area (um2)
     - none
     - 142,824
     - \-
     - \-
     - \-
     - \-
     - \-
     - drawn layout, lvs check
     - core run

The specification states supply power at the typical corner only, so the 50.7 and 55.2 mW at ff_cold and ff_hot are recorded and judged against no limit. Power and supply current count the vcc supply alone, since iref comes from its own rail. Both are averaged over the settled end of a transient in which en rises at 20 ns and a -30 dBm tone at 2.44 GHz is applied through 50 ohm. Settling is the time from the end of the enable edge until the supply current, through a 2 ns low-pass, last crosses 98% of its settled value.

IIP3 is the model's figure. At each corner the model bench measures the input bias network's time constant from a 10 mV step of the source (11.7 to 16.4 ns, 14.2 ns at tt), drives the schematic with estimated wire loads at -36, -31, -27, -24 and -21 dBm, each held for five time constants before its recorded 20 ns, and fits a1 and a3 of the cubic to the fundamental. The model's two-tone testbench then reads IM3 at 2.439 and 2.442 GHz. The model's gain comes from the fitted a1 and lies 0.08 to 0.09 dB above S21 of the extracted core. Two tones through the schematic at -30 dBm a tone give -2.50 dBm at tt and -4.56 dBm at ss_cold (``runs/two_tone.txt``), within 0.3 dB of the model. At -25 dBm a tone they give -3.29 and -5.92 dBm, because the amplifier compresses faster than a cubic above about -20 dBm.

The IIP3 of the cubic fit in the table above comes from the 13-level compression sweep, whose fit reaches up to the 1 dB point, and so reads lower than the model's. The same sweep on the extracted core at tt gives P1dB -14.27 dBm and an IIP3 fit of -4.64 dBm (``runs/compression_extracted.txt``).

The core occupies 142,824 um2, a bounding box of 438 by 326 um, without the transformer and the tank inductor.

Low-gain mode
-------------

A static pin, gain, selects the mode: vcc for high gain and ground for low gain. In low gain the core is off, and the gain switch carries the signal from rf_in to rf_out through a 230 um sg13_hv nMOS, whose on-resistance and the dead buffer's Rsink and Rterm behind Cout form the pad. A 3.0 nH shunt inductor, switched in by a 280 um nMOS, and the permanent 12 nH lmatch tune out the core's input, about 1.6 pF with the core off. No switch sits in the high-gain path, and lmatch cancels the off switches' capacitance there. The core's enable is en AND gain and the switches' enable is en AND NOT gain, so with en low everything is off in both modes. Every switch channel is DC-blocked by cap_cmim and set through rppd resistors, at ground where the switch is on and at vcc where it is off, and every gate is driven through 20 kohm. The gain switch is drawn as a leaf block below the core, and its inductors are lumped models with Q = 10 on its TopMetal2 pins (see the README for its layout and sign-off figures).

The figures below come from the signoff run of ``runs/signoff_extracted_before_switch.csv``, the last before the gain switch was drawn; the README gives the figures with the drawn switch. S21, S11, NF, mu and the supply currents are from the extracted core, high-gain IIP3 is the model's, and low-gain IIP3, the compression sweep and the settling come from command benches on the schematic with estimated wire loads, which print S21 in both modes on both netlists (within 0.1 dB at tt). Settling is the time after an edge of gain until the output tone, -30 dBm in, stays within 0.5 dB of its settled amplitude. Power is from vcc in the settled segments of the same transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 high / low (dB)
     - Step (dB)
     - S11 high / low (dB)
     - NF high / low (dB)
     - mu high / low
     - IIP3 high / low (dBm)
     - Power high / low
     - Settling fall / rise (ns)
   * - tt
     - 14.12 / -5.56
     - 19.68
     - -13.00 / -12.50
     - 1.65 / 5.20
     - 1.125 / 1.097
     - -1.74 / 29.40
     - 42.1 mW / 63 nW
     - 270 / 107
   * - ss_cold
     - 13.03 / -5.38
     - 18.41
     - -12.97 / -11.58
     - 1.44 / 4.33
     - 1.124 / 1.098
     - -4.26 / 26.88
     - 31.6 mW / 19 nW
     - 365 / 123
   * - ss_hot
     - 13.46 / -6.46
     - 19.92
     - -10.00 / -11.31
     - 2.29 / 6.81
     - 1.138 / 1.115
     - -4.92 / 25.08
     - 34.0 mW / 13 nW
     - 480 / 111
   * - ff_cold
     - 13.34 / -5.04
     - 18.38
     - -12.77 / -13.44
     - 1.20 / 3.84
     - 1.125 / 1.090
     - 1.55 / 32.72
     - 50.7 mW / 81 nW
     - 156 / 115
   * - ff_hot
     - 14.69 / -5.84
     - 20.54
     - -13.05 / -12.94
     - 1.80 / 5.97
     - 1.125 / 1.098
     - 0.42 / 30.68
     - 55.2 mW / 82 nW
     - 209 / 115
   * - ss_bcs_cold
     - 11.45 / -5.90
     - 17.35
     - -11.75 / -12.31
     - 1.55 / 4.72
     - 1.133 / 1.098
     - -1.89 / 26.53
     - 33.1 mW / 56 nW
     - 283 / 102

No corner compresses by 1 dB in low gain up to +5 dBm, the top of the sweep, so the input 1 dB compression point is above +5 dBm. With en low the vcc current is at most 0.084 uA in either state of gain, and in low gain no npn13G2 sees more than 0.164 V collector to emitter (both at 1.98 V and 85 C). The model's low-gain gain lies within 0.001 dB of the low-gain S21.

Curves
------

Every curve is at tt. The S-parameters, stability factors and noise figure are from the extracted layout, and the compression sweep is from the schematic with estimated wire loads.

.. figure:: sparameters.png
   :width: 600

   S11, S21, S22 and S12 of the extracted layout at tt from 0.1 to 20 GHz, with the band shaded (curves run, ``runs/sparameters_tt.csv``). The sweep has 87 points a decade, so its S21 at 2.44 GHz is interpolated and reads 14.49 dB, as the sp bench does.

.. figure:: stability.png
   :width: 600

   Stability factors mu and mu' of the extracted layout at tt from 0.1 to 20 GHz against the limit of 1.05 (curves run, ``runs/sparameters_tt.csv``). The least value, 1.116, is mu' at 0.1 GHz.

.. figure:: noise_figure.png
   :width: 600

   Noise figure of the extracted layout at tt from 2.3 to 2.6 GHz, with the source referred to 290 K, against the limit of 3.5 dB (curves run, ``runs/noise_figure_tt.csv``).

.. figure:: compression.png
   :width: 600

   Output power against input power at 2.44 GHz, schematic with estimated wire loads at tt (curves run, ``runs/compression_schematic_tt.txt``). The cubic fit covers the levels below 1 dB compression. The small-signal line is its linear term, the dashed line of slope 3 is its third-order product, and the two meet at the IIP3 of -4.78 dBm. P1dB is -14.36 dBm.

.. figure:: layout.png
   :width: 600

   The drawn core (``build/gds/lna_core.gds``), drawing layers only. The transformer connects at emit, at the centre of Q1's row, and at fb on the left, and the tank inductor at tank and vsw beside Ctank on the right.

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
     - ``runs/corner_figures.csv`` (``make corner-figures``) and ``runs/signoff_extracted_before_switch.csv``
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
     - ``runs/corner_figures.csv`` and ``runs/signoff_extracted_before_switch.csv``
   * - two-tone run
     - ``make two-tone``, two tones at 2.440 and 2.441 GHz at tt and ss_cold
     - schematic with estimated wire loads
     - ``runs/two_tone.txt``
   * - routes
     - ``make routes``, the layout build's route file
     - drawn layout
     - ``cells/lna_core_routes.spice``
   * - route comparison
     - ``make runs/route_inductance.txt``, the sign-off run beside the last one before the routes
     - extracted core, and the model for IIP3
     - ``runs/route_inductance.txt``

The plots are made by ``make plots`` (``doc/plots.py``) from these records and the drawn core.
