ennead-front datasheet
======================

ennead-front is a low-noise amplifier macro for the 2.4 GHz ISM band (2.40 to 2.4835 GHz) on IHP SG13G2, with a static low-gain mode that extends its input range. It is drawn as two leaf blocks under one top cell. The core (lna_core) is the amplifier. An npn13G2 common-emitter input stage (Q1) with a common-base cascode (Q2) drives a resistively loaded LC tank, and an emitter follower (Q6) buffers the tank into 50 ohm. The input is matched by transformer-feedback degeneration as described in "Concept of Transformer-Feedback Degeneration of Low-Noise Amplifiers" (Tasic, Serdijn and Long), Sections 2.3 and 3.2. The transformer primary (L1) is placed in Q1's emitter, and a feedback emitter follower (Q3), AC-coupled from Q1's collector, drives the secondary (L2). The feedback cancels the input reactance, so the input needs no series base inductor. The gain switch (gain_switch) holds the mode logic and a bypass round the core, and the top cell (lna_macro) places both blocks and draws the links between them.

A beta-helper current mirror sets Q1's bias at 24 times iref through an rppd base resistor (Rb). A pMOS header switches the supply of the core (vsw), and the cascode base is held by a decoupled rppd divider. With the core's enable low an nMOS pulls Q1's collector to ground, so that no net of the core is left to junction leakage. The transformer (L1 = 0.60 nH, n = 0.785, k = 0.4), the tank inductor (Ltank = 2.5 nH) and the gain switch's inductors lmatch (12 nH) and lshunt (3.0 nH) are lumped models with Q = 10 at 2.44 GHz, each standing for its winding and its leads, and are connected at the macro's pins outside the drawn blocks. The routes from the devices to the pins and the top cell's links are simulated as series inductors and resistors computed from the drawn rectangles (see Routes).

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

The gain switch sits between the macro's pins and the core. In high gain (gain at vcc) the core amplifies and the bypass is off. In low gain (gain at ground) the core is off and the bypass nMOS carries the signal round it.

::

                  en     gain
                   |      |
           +-------+------+---------------------------+
           | NAND, inverter: en_core = en AND gain     |
           | inverter, NOR: bypass_on = en AND NOT gain|
           +-------+---------------+-------------------+
                   | en_core       | bypass_on (gates through 20 kohm rppd)
                   |               |
     rf_in --+-----+-- core -------|-------------------------+-- rf_out
             |                     |                         |
             +--Cb--[bypass nMOS 230 um]--Cb-- bypass line --+
             |
             +--Cb--+-- lmatch 12 nH --Cb-- gnd      (always in, centres the high-gain match)
                    |
                    +-- lshunt 3.0 nH --[shunt nMOS 280 um]-- gnd
                                     (with lmatch tunes out the core's input with the core off)

No switch sits in the high-gain path, so high gain pays only for the capacitance of the off switches, which lmatch cancels. Every switch channel is DC-blocked by cap_cmim (Cb) and set through rppd resistors, at ground where the switch is on and at vcc where it is off, and every gate is driven through 20 kohm so that its channel capacitance floats. With en low the core is off and every switch is open in both modes.

Pins
----

The pins are labelled in the top cell and given in its LEF abstract (see Views). The seven pins that an integrator routes to lie on the macro's edge. The other seven are the lumped inductors' terminals inside the outline, over which the transformer, the tank inductor, lmatch and lshunt are placed. Coordinates are in um in the top cell's frame, whose outline runs from (-15, -216) to (455, 328).

.. list-table::
   :header-rows: 1
   :widths: 11 9 11 19 50

   * - Pin
     - Direction
     - Layer
     - Position
     - Description
   * - rf_in
     - input
     - TopMetal2
     - left edge, (-15, -20) to (-5, 0)
     - RF input from a 50 ohm source, DC blocked inside the core and the gain switch. The low-gain input 1 dB compression point is not a largest input, in low gain or with en low (see Low-gain mode).
   * - rf_out
     - output
     - TopMetal2
     - right edge, (445, 124) to (455, 136)
     - Emitter-follower output into 50 ohm, DC blocked inside the core, joined to the bypass line.
   * - vcc
     - supply
     - TopMetal2
     - top edge, (60, 318) to (345, 328)
     - Supply, 1.62 to 1.98 V, on the core's supply band.
   * - gnd
     - ground
     - Metal2
     - left edge, (-15, -26) to (6, 6)
     - Ground and substrate, joining both blocks' ground rings.
   * - iref
     - input
     - Metal4
     - right edge, (450, -44) to (455, -42)
     - Reference current of 0.5 mA sunk into the mirror. The pin sits at two VBE of the beta-helper mirror, above vcc at -40 C, so iref must come from a current source on a rail of at least 2.2 V. The testbenches use a 3.3 V rail with 100 kohm beside the source.
   * - en
     - input
     - Metal5
     - right edge, (450, -24) to (455, -22)
     - Static enable, high at vcc. Low opens the supply header, sinks iref to ground and opens every switch of the gain switch.
   * - gain
     - input
     - Metal5
     - right edge, (450, -34) to (455, -32)
     - Static mode, vcc for high gain and ground for low gain.
   * - emit
     - analog
     - TopMetal2
     - inside, over Q1's row
     - Q1's emitter, to the transformer primary (L1 to gnd).
   * - fb
     - analog
     - TopMetal2
     - inside, the core's left side
     - Feedback follower output, to the transformer secondary (L2 to gnd).
   * - tank
     - analog
     - TopMetal2
     - inside, at Ctank's edge
     - Cascode collector, to the tank inductor.
   * - vsw
     - analog
     - TopMetal2
     - inside, beside tank
     - Switched supply, the other end of the tank inductor.
   * - shunt_top
     - analog
     - TopMetal2
     - bottom of the gain switch
     - Common node of lmatch and lshunt, DC blocked from rf_in.
   * - match_foot
     - analog
     - TopMetal2
     - bottom of the gain switch
     - Other end of lmatch, to ground through its DC block.
   * - shunt_foot
     - analog
     - TopMetal2
     - bottom of the gain switch
     - Other end of lshunt, to the shunt nMOS.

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

Every table below comes from the sign-off of one fresh-clone ``bash .ci/run`` of commit a5195f4 (``make check``, ``signoff run signoff/ennead_front.toml`` beside the drawn cells' configurations, verdict SIGNOFF PASS), recorded in ``runs/signoff_extracted.csv``, ``runs/corner_figures.csv`` and ``runs/signoff_drawn.csv`` and typed into the tables by ``make tables`` (``doc/tables.py``). The configured netlists are the core's reduced extraction and signoff's extraction of the gain switch, capacitance only, with the route inductance of both blocks and of the top cell's links and the lumped inductors. Each row names its source, and a dash means that the figure is not run at that corner. Figures in the text name their run where it is another (see Records).

High gain
~~~~~~~~~

.. include:: tables/high_gain.rst

The specification states supply power at the typical corner only, so the figures at ff_cold and ff_hot are recorded and judged against no limit. Power and supply current count the vcc supply alone, since iref comes from its own rail. Both are averaged over the settled end of a transient in which en rises at 20 ns and a -30 dBm tone at 2.44 GHz is applied through 50 ohm. Settling is the time from the end of the enable edge until the supply current, through a 2 ns low-pass, last crosses 98% of its settled value. The collector-emitter rows are read at 1.98 V and 85 C at every process corner.

IIP3 is the model's figure. At each corner the model bench measures the input bias network's time constant from a 10 mV step of the source (11.7 to 16.4 ns, 14.2 ns at tt), drives the schematic with estimated wire loads at -36, -31, -27, -24 and -21 dBm, each held for five time constants before its recorded 20 ns, and fits a1 and a3 of the cubic to the fundamental. The model's two-tone testbench then reads IM3 at 2.439 and 2.442 GHz. The model's gain comes from the fitted a1 and lies within 0.06 dB of the configured netlists' S21. Two tones through the same schematic at -30 dBm a tone give -1.48 dBm at tt and -3.60 dBm at ss_cold (two-tone run), within 0.3 dB of the model. At -25 dBm a tone they give -2.16 and -4.82 dBm, because the amplifier compresses faster than a cubic above about -20 dBm.

The compression sweep runs 13 levels on the same schematic at tt. Its cubic fit reaches up to the 1 dB point, where the amplifier compresses faster than a cubic, so its IIP3 reads lower than the model's.

Low-gain mode
~~~~~~~~~~~~~

A static pin, gain, selects the mode: vcc for high gain and ground for low gain. In low gain the core is off, and the gain switch carries the signal from rf_in to rf_out through the 230 um bypass nMOS, whose on-resistance and the off buffer's Rsink and Rterm behind Cout form the pad. The 3.0 nH lshunt, switched in by the 280 um shunt nMOS, and the permanent 12 nH lmatch tune out the core's input, about 1.6 pF with the core off. The core's enable is en AND gain and the switches' enable is en AND NOT gain.

.. include:: tables/low_gain.rst

Low-gain IIP3 comes from two tones at 2.440 and 2.460 GHz, -10 dBm a tone, over whole 50 ns beat periods. The input 1 dB compression point comes from a single tone at 2.44 GHz stepped through -10, 0 and +4 to +16 dBm in 1 dB steps in one transient, each level up to +9 dBm held 15 ns and each above it 60 ns. The point is interpolated between the two levels around the first 1 dB change of gain from the gain at -10 dBm, and every level up to that one must agree within 0.02 dB over its last two 12-cycle windows. The bench runs at reltol 1e-3 (see ``doc/failures.rst``). The input 1 dB compression point is not a largest input. In low gain, and with en low in either mode, rf_in drives the off Q1's emitter-base junction in reverse through Cin, and below the compression point that swing exceeds the BVEBO of npn13G2, 1.0 V least and 1.6 V typical (SG13G2 Process Specification, Section 3.1). Reverse emitter-base stress can lower an HBT's current gain, which would move the high-gain bias, S21 and NF. No run of the project measures that reverse voltage, since the tone_sweep_low bench reads only each junction's largest forward voltage, so no largest input is given. Settling is the time after an edge of gain until the output tone, -30 dBm in, stays within 0.5 dB of its settled amplitude, and power is from vcc in the settled segments of the same transient. The real-number model takes its low-gain a1 from the low-gain S21, its a3 from the two-tone run and its NF from the low-gain noise run.

The bypass nMOS sets the low-gain compression at every corner but ss_hot, where Q1 of the off core sets it. At the level past the point the bypass channel's dissipation rises by 4.4 to 8.5% of the available power over its share at -10 dBm, as the channel's resistance rises on the peaks, where its least gate-source voltage falls to 1.44 to 1.58 V (tone_sweep_low bench, that level). At ss_hot the off Q1's base-emitter, base-collector and collector-substrate junctions, driven through Cin, rise by 4.6% against 2.7% for the channel. Q1 is the second absorber at tt, ff_cold and ff_hot, and the shunt channel at ss_cold and ss_bcs_cold, and Q6 and the shunt switch's junctions stay off (``runs/p1db_low_devices.csv``, ``make p1db-devices``, which reruns the bench with the devices' currents saved).

Mismatch
~~~~~~~~

Mismatch is run with 20 samples of fixed seeds at tt in high gain, as the specification requires, and at ss_bcs_cold, the corner of least gain, in both modes. Every sample must meet the row's limit. The samples at ss_bcs_cold are the project's own rows (s21_mismatch_slow, s11_mismatch_slow, s11_low_mismatch, gain_step_mismatch).

.. include:: tables/mismatch.rst

Layout and area
~~~~~~~~~~~~~~~

The core (``layout/lna_core.py``) holds every block but the inductors and the gain switch, in 438 by 326 um. The gain switch (``layout/gain_switch.py``, 296 by 196 um) holds the mode logic, the bypass and shunt switches, their DC blocks and their gate resistors, and sits 20 um below the core's lower edge. The top cell (``layout/lna_macro.py``, 470 by 544 um) places both and draws rf_in from the macro's pin through the switch's rf_in into the core's rf_in lead, a 10 um TopMetal2 bypass line from the switch's rf_out along the gap and up the core's right edge to rf_out, the core's enable, vcc, three ground straps, and the iref, en and gain lines out to the right edge. Areas are those of signoff's LVS check of each configuration, and the wiring capacitance is its extraction's.

.. include:: tables/areas.rst

The core's configuration ends SIGNOFF OPEN on its planted reference-length fault alone, which signoff's LVS cannot see because it compares npn13G2 devices by emitter count only. The own row emitter_match catches the same slip, and the item stays in ``signoff/pending`` with a 'tool:' reason.

Views
-----

Every view is made from the sources by one command. The build products under build/ are not kept in the repository, and the LEF abstract is kept in lef/ beside its generator.

.. list-table::
   :header-rows: 1
   :widths: 16 34 22 28

   * - View
     - File
     - Command
     - Contents
   * - GDS
     - ``build/gds/lna_core.gds``, ``build/gds/gain_switch.gds``, ``build/gds/lna_macro.gds``
     - ``make layout``
     - The two leaves and the top cell, drawn by ``layout/lna_core.py``, ``layout/gain_switch.py`` and ``layout/lna_macro.py`` on the PDK's PCells. The inductors are not drawn.
   * - Extracted netlists
     - ``build/extracted/CELL.spice``
     - ``make extracted``
     - Magic's flat netlist of each drawn cell with its wiring capacitance, from ``signoff extract``.
   * - Reduced netlists
     - ``build/reduced/CELL.spice``
     - ``make extracted``
     - Magic's netlist with each MOS transistor's fingers merged into the schematic's form, stamped with the sha256 of its GDS. The benches simulate the core's.
   * - LEF abstract
     - ``lef/lna_macro.lef`` (built as ``build/lef/lna_macro.lef``)
     - ``make views``
     - CLASS BLOCK, 470 by 544 um, the 14 pins on their own metals, and an obstruction over the whole outline on every metal, less each pin and its spacing. Only the seven edge pins can be reached by a router. The leaves have no LEF, because they are never placed apart.
   * - Touchstone
     - ``build/touchstone/ennead_front_CORNER_MODE.s2p``, twelve files for the six corners and the modes high and low
     - ``make touchstone``
     - S-parameters of the macro from 0.1 to 20 GHz in 20 MHz steps, referred to 50 ohm, on the configured netlists with the lumped inductors and the routes. The comment lines name the corner with its process, supply, temperature and passive corners, the mode, each block's netlist with its GDS hash, the deck and its includes, and the command.
   * - SPICE
     - ``cells/lna_macro.spice`` (the drawn top cell), ``cells/lna.spice`` (the macro with its inductors and routes)
     - hand-written, the routes generated by ``make routes``
     - The schematic that LVS compares with the top cell, and the subcircuit that an integrator simulates with the PDK's models.
   * - Model
     - ``model/lna_model.sv``, with a parameter file for each corner from the model bench
     - ``signoff run signoff/ennead_front.toml`` (model bench), ``make model-test``
     - The real-number passband model in both modes, fitted at each corner. Its parameters are written to ``build/signoff/ennead_front/spec/model/CORNER/lna_model.params``.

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

The gain switch's routes (``cells/gain_switch_routes.spice``) and the top cell's links (``cells/lna_macro_routes.spice``) come from the same generator, each written by its block's layout script.

.. list-table::
   :header-rows: 1
   :widths: 12 12 46 15 15

   * - Block
     - Route
     - Drawn
     - Inductance (pH)
     - Resistance (ohm)
   * - gain_switch
     - rf_in
     - TopMetal2, 109 by 20 um fed at an end and 73 by 20 um fed along
     - 69.4
     - 0.074
   * - gain_switch
     - rf_out
     - Metal5, 13.4 by 45.6 um, and TopMetal2 leads to the pin
     - 9.91
     - 0.037
   * - gain_switch
     - shunt_top
     - Metal5, 12.4 by 16 um
     - 3.35
     - 0.068
   * - gain_switch
     - match_foot
     - TopMetal2, 12.3 by 16 um and 37.7 by 16 um
     - 6.37
     - 0.017
   * - gain_switch
     - shunt_foot
     - Metal3, 11 by 8 um
     - 3.76
     - 0.121
   * - lna_macro
     - rf_in
     - TopMetal2, 55 by 20 um, from the macro's pin to the switch
     - 24.3
     - 0.030
   * - lna_macro
     - core_in
     - TopMetal2, 20 by 20 um, up into the core's rf_in lead
     - 5.75
     - 0.011
   * - lna_macro
     - core_out
     - Metal5, 10 by 6 um, from the core's rf_out to the pin
     - 3.68
     - 0.147
   * - lna_macro
     - bypass
     - TopMetal2, 10 um wide, 129, 231 and 5 um long, from the switch's rf_out to rf_out
     - 281
     - 0.40

Curves
------

Every curve is at tt. The S-parameters, stability factors and noise figure are from the configured netlists in both modes, and the compression sweep is from the schematic with estimated wire loads in high gain.

.. figure:: sparameters.png
   :width: 600

   S11, S21, S22 and S12 at tt from 0.1 to 20 GHz in high and low gain, with the band shaded (curves run, ``runs/sparameters_tt_high.csv`` and ``runs/sparameters_tt_low.csv``, every third point of the tt Touchstone files). S21 at 2.44 GHz is 13.85 dB in high gain and -5.50 dB in low gain. In low gain S12 lies on S21, because the bypass is passive.

.. figure:: stability.png
   :width: 600

   Stability factors mu and mu' at tt from 0.1 to 20 GHz in both modes against the limit of 1.05 (curves run). The least value is mu' in both modes, 1.106 at 20 GHz in high gain and 1.098 at 0.1 GHz in low gain.

.. figure:: noise_figure.png
   :width: 600

   Noise figure at tt from 2.3 to 2.6 GHz in both modes, with the source referred to 290 K, against the limits of 3.5 dB in high gain and 8 dB in low gain (curves run, ``runs/noise_figure_tt_high.csv`` and ``runs/noise_figure_tt_low.csv``). At 2.44 GHz it is 1.66 dB in high gain and 5.11 dB in low gain.

.. figure:: compression.png
   :width: 600

   Output power against input power at 2.44 GHz in high gain, schematic with estimated wire loads at tt (curves run, ``runs/compression_schematic_tt.txt``). The cubic fit covers the levels below 1 dB compression. The small-signal line is its linear term, the dashed line of slope 3 is its third-order product, and the two meet at the IIP3 of -4.14 dBm. P1dB is -13.57 dBm.

.. figure:: layout.png
   :width: 600

   The macro's top cell (``build/gds/lna_macro.gds``), drawing layers only, with the core above and the gain switch below. The seven edge pins are named outside the outline. The transformer connects at emit and fb, the tank inductor at tank and vsw, and lmatch and lshunt at shunt_top, match_foot and shunt_foot. ``doc/layout_core.png`` shows the core alone.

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
     - the sign-off of ``bash .ci/run`` in a fresh clone of commit a5195f4: ``signoff run signoff/ennead_front.toml`` (signoff 1.6c, SIGNOFF PASS) beside ``signoff run`` of ``signoff/lna_core.toml``, ``signoff/gain_switch.toml`` and ``signoff/lna_macro.toml``
     - configured netlists, except the compression and model benches, which sweep the schematic with estimated wire loads
     - ``runs/signoff_extracted.csv`` (``make runs/signoff_extracted.csv``), ``runs/corner_figures.csv`` (``make corner-figures``), ``runs/signoff_drawn.csv`` (``make runs/signoff_drawn.csv``), and the tables under doc/tables (``make tables``)
   * - curves run
     - ``make curves``: the tt Touchstone files of ``make touchstone``, ``signoff sim`` at tt on a copy of the configuration's cells with ``runs/curves_noise.spice`` and ``runs/curves_noise_low.spice``, and ``signoff sim signoff/ennead_front.toml compression --corner tt``
     - configured netlists, and the schematic with estimated wire loads for the compression sweep
     - ``runs/sparameters_tt_high.csv``, ``runs/sparameters_tt_low.csv``, ``runs/noise_figure_tt_high.csv``, ``runs/noise_figure_tt_low.csv``, ``runs/compression_schematic_tt.txt``
   * - device run
     - ``make p1db-devices``, the tone_sweep_low bench at every corner rerun with the devices' currents saved
     - configured netlists
     - ``runs/p1db_low_devices.csv``
   * - two-tone run
     - ``make two-tone``, two tones at 2.440 and 2.441 GHz at tt and ss_cold
     - schematic with estimated wire loads
     - ``runs/two_tone.txt``
   * - routes
     - ``make routes``, the layout build's route files
     - drawn layout
     - ``cells/lna_core_routes.spice``, ``cells/gain_switch_routes.spice``, ``cells/lna_macro_routes.spice``
   * - Touchstone
     - ``make touchstone``
     - configured netlists
     - ``build/touchstone/`` (not kept; see Views)

The plots are made by ``make plots`` (``doc/plots.py``) from these records and the drawn macro.
