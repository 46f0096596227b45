Design review
=============

The architecture was reviewed against the specification by hand calculation before any circuit was drawn. A second reading of the architecture added cases E1 and E2, and the first simulations of the circuit added D1 to D4. The first cut was then run at its corners and at the crossings of the specification's ranges, and the plan for the drawn core and the model was read again, which added V1 to V13. The drawn core was then run again, with route inductance and held-out crossings, which added V14 to V17, and the plan for the low-gain mode was read against it, which added W1 to W6. The routes were then run with a lumped stand-in for the gain switch, which added V18 and V19. The plan for the reduced extraction, the drawn gain switch and the macro's top cell was read against the sign-off flow, which added X1 to X4. The k = 0.9 design of the recorded k sweep was then analysed from the calculator's relations, which added Y1, and the views that an integrator needs and the weakest corner under mismatch were read against the plan, which added Y2 to Y4. Each finding below gives its failing case, its severity, the fix, and the run or test that covers it. Figures come from the schematic with estimated wire loads unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower that senses only ic/gm2 can put at most about -0.3 ohm into Q1's emitter, far short of the match.
     - high
     - Rsense (rsil, 12 ohm) between Q1's collector and Q2's emitter. The emitter impedance reads -1.64 + j6.95 ohm at 2.44 GHz and tt, at the core's side of the emitter route, so the feedback carries a real share of the match.
     - ``runs/emitter_impedance.txt`` (``make runs/emitter_impedance.txt``); sp bench at ff_cold, S11 -10.55 dB on the extracted core (last sign-off run). The planted fault ``tests/faults/transformer_polarity.patch`` reverses the secondary and must fail the S11 row (S11 -6.2 dB at tt on the schematic).
   * - R2
     - With Q = 10 windings the paper's relations call for k^2/n above 1.
     - high
     - The calculator carries the winding loss, the follower gain and Rsense. The circuit settled at k = 0.4, n = 0.80 and L1 = 0.545 nH, so k^2/n = 0.20.
     - ``tests/test_calc.py``; ``runs/k_sweep.csv``.
   * - R3
     - IIP3 at the first design point misses -8 dBm.
     - high
     - Q1 at 12.4 mA with Rsense relieving the follower. With the gain switch drawn the model's IIP3 is -1.33 dBm at tt and -4.57 dBm at ss_hot, its worst corner (sign-off of the CI run of a5195f4). The 13-level compression sweep, whose fit reaches the 1 dB point, gives -4.14 dBm at tt in the same run and -5.50 dBm at its worst crossing (ff, 1.62 V, 85 C, ``runs/crossings.csv``).
     - model bench at every corner (row iip3); ``runs/two_tone.txt`` (two tones on the schematic, -1.48 dBm at tt and -3.60 dBm at ss_cold at -30 dBm a tone).
   * - R4
     - The mirror's reference exceeds 1.4 V collector-emitter, and iref has no compliance at -40 C.
     - high
     - An rppd level shift of 1 kohm in the reference's collector, and iref fed from a 3.3 V bench rail through a current source with 100 kohm beside it.
     - op bench: vce_ref_v 0.96 V and vce_helper_v 1.22 V at ff, 1.98 V and 85 C. The iref pin sits at 1.46 to 1.56 V there and at 1.75 V at ss_cold (tran bench).
   * - R5
     - Q6 has no headroom at ss_cold when its base-collector junction is reverse biased by the tank swing.
     - high
     - Q6's base sits 0.1 V below the switched supply and its sink is a resistor. At -18 dBm and tt the tank swings 0.54 V peak to peak and Q6's emitter stays above 0.59 V (last sign-off run, after the gain re-mend of V14).
     - compression bench prints q6_emitter_min_v and tank_swing_v at the -18 dBm level.
   * - R6
     - The noise budget left out the feedback path and the 1 + y^2 weight of rb.
     - medium
     - Q1 is 24 devices of Nx = 10. The circuit's y came out near 1.6 rather than 3.6 (see D2), so rb's weight is small.
     - noise bench: 1.59 dB at tt and 2.28 dB at ss_hot, with each device's share of F - 1.
   * - R7
     - ngspice holds the source at the circuit temperature, so NF reads low when hot.
     - medium
     - ``measure/noise_figure.py`` refers the source to 290 K.
     - ``tests/test_noise_figure.py``: the 3 dB attenuator reads 3.49 dB at 85 C.
   * - R8
     - S21 falls with temperature and the capacitor corner.
     - medium
     - Rload is rsil. Lowest S21 is 11.28 dB at ss_cold.
     - sp bench at every corner; the crossings in ``runs/crossings.csv``.
   * - R9
     - mu fails at 0.1 GHz through the output DC block.
     - medium
     - Rterm, 500 ohm rppd at rf_out. The input side needed the same (D4).
     - stability bench: mu_min 1.108 (ff_hot) to 1.127.
   * - R10
     - The compression fit depends on its window while the input bias settles.
     - medium
     - Each level of the compression sweep is held 60 ns before its recorded window, and the fit is also taken from the preceding window. The model bench measures the bias time constant at each corner (11.7 to 16.3 ns) and holds each level for five of them before its recorded 20 ns, whose two halves are fitted apart.
     - compression bench: iip3_window_error_db 0.0008 dB at tt. Model bench: iip3_window_error_db at most 0.0036 dB over the corners, and the bench fails above 0.2 dB (``tests/test_model_fit.py``).
   * - E1
     - With en low, Q3, Q6 and the helper see the whole supply across collector and emitter, 1.98 V against the 1.4 V limit.
     - high
     - A 6000 um sg13_hv pMOS header feeds the core, the tank and the tank inductor, and opens with en low. Its drop is 48 mV at 25 mA and ss_hot. An nMOS sinks iref with en low.
     - op bench: vce_max_v is the worst of both enable states, 0.13 to 0.16 V with en low and 1.26 to 1.28 V with en high. Kept as the row vce_disabled.
   * - E2
     - Rb large enough for low noise gives a bias time constant longer than the 5 ns that the model's fit allowed.
     - medium
     - Rb is kept at 1.7 kohm, whose share of F - 1 is 0.030 at tt. The bias time constant, measured by the model bench from a source step, is 14.1 ns at tt and 16.3 ns at ss_cold. The model bench holds each level for five of them (71 ns at tt) before its recorded 20 ns and fails when its two windows disagree.
     - compression bench: the row compression_window holds the two fits within 0.2 dB (0.0008 dB at tt). Model bench: bias_tau_ns and hold_ns at every corner.
   * - D1
     - The headroom budget took VCE1 as Vcas - VBE2 + Ic*Rsense. The drop across Rsense subtracts, so with Vcas at 0.87 vcc Q1 had 0.37 V at ss_cold.
     - high
     - Vcas at 0.97 of the switched supply. Q2's base-collector junction stays reversed at DC.
     - op bench: vce_q1_v 0.82 to 0.91 V at 1.98 V and 85 C. tran bench: vce_q1_v 0.47 V at ss_cold.
   * - D2
     - Rsense raises Q1's collector swing to about 6.5 times vbe, so the Miller capacitance reaches about 1.6 pF. With Cex at 3.9 pF S21 was 7 dB.
     - high
     - Cex cut to 0.6 pF (20 um square cap_cmim).
     - sp bench: S21 12.4 dB at tt.
   * - D3
     - The follower's output resistance (about 9 ohm) is close to the secondary's reactance at the first n (0.48), so the induced voltage turns by nearly 90 degrees and the match fails.
     - high
     - n raised to 0.80 (L2 = 2.2 nH), so the secondary loop is mostly reactive.
     - sp bench at every corner.
   * - D4
     - At 0.1 GHz the base reflects 0.946 through Cin, so mu' is 1.057.
     - medium
     - A 2 kohm rppd shunt at rf_in, which costs 0.1 dB of NF.
     - stability bench.
   * - V1
     - At ss, 1.62 V and -40 C with bcs resistors and capacitors against wcs transistors, S21 was 9.75 dB and the transient gain 9.68 dB, because the gain follows Rload's sheet resistance at a fixed bias current.
     - high
     - Rload lengthened from 42 to 58.8 um of rsil, and L1 moved from 0.545 to 0.58 nH to re-centre the match. The crossing is kept as the corner ss_bcs_cold.
     - ``runs/crossings_before_mend.csv`` and ``runs/crossings.csv`` (``make crossings``); the corner ss_bcs_cold in ``signoff/ennead_front.toml``.
   * - V2
     - mu from an AC analysis cannot show the TFD loop oscillating.
     - high
     - The locked row loop, by double injection at fb.
     - loop bench at every corner; ``tests/test_loop_gain.py`` checks the method against T = 2 Zl/(Zl + 100) within 0.1 dB and reads the reversed loop far below it.
   * - V3
     - With S12 = 0 Rollett's K is infinite, and the finiteness check rejected mu as well.
     - medium
     - mu and mu' are reported for a unilateral two-port, and K only where it is finite.
     - ``tests/test_stability.py``, unilateral cases with known mu and mu'.
   * - V4
     - A hand-written Touchstone reader repeated what scikit-rf reads.
     - low
     - scikit-rf reads the file, behind the project's row checks and error messages.
     - ``tests/test_stability.py``, the reader cases.
   * - V5
     - The search that set L1 and n was not kept.
     - medium
     - The recorded k sweep starts each design from the calculator and settles on the schematic's S11 at tt.
     - ``runs/k_sweep.csv`` (``make k-sweep``).
   * - V6
     - Extraction takes margin from S21 and S11.
     - medium
     - About 1.5 dB of S21 and 1.4 dB of S11 kept on the schematic at every corner and crossing before drawing.
     - the sp bench on the extracted core at every corner.
   * - V7
     - The wire loads sat inside the cell that LVS compares.
     - high
     - lna_core holds only the body, whose wire-loaded nets are ports. The schematic-only wrapper lna_core_wired adds the loads for the compression sweep, a command bench that includes the corner's header and the wrapper itself.
     - LVS of lna_core in ``signoff/lna_core.toml``; the compression bench.
   * - V8
     - The model's gain comes from the schematic with estimated loads and is compared with the extracted S21.
     - high
     - ``make wire-loads`` regenerates the loads from the extracted core's capacitance on each net and records the gap that remains.
     - ``runs/wire_load_gap.txt``; model bench at every corner (row model_s21). The model's gain, from the fitted a1 on the wired schematic, lies 0.07 to 0.10 dB above the extracted core's S21.
   * - V9
     - The compression fit was not run at the crossings, where a gain mend spends IIP3.
     - medium
     - The compression bench runs at every crossing.
     - ``runs/crossings.csv``, compression rows.
   * - V10
     - The planted cascode fault of the plan cuts Q2 off, and the model fit then crashes.
     - high
     - The planted fault draws the output buffer's sink at half its width, which leaves Q6 near half its current with every stage biased. The model bench's first levels (-32 to -17 dBm) could only stop on such a circuit, past 1 dB compression, so they were lowered to -36 to -21 dBm (``doc/failures.rst``).
     - ``tests/faults/buffer_sink_width.patch``, a [[fault]] that must fail the iip3 row: -9.47 dBm at ss_cold and -8.75 dBm at ss_hot, every corner in ``runs/fault_buffer_sink_width.csv``.
   * - V11
     - The beta-helper loop can't be broken once the core is extracted.
     - medium
     - A 5% step of iref, with the overshoot of the supply current's change as an own row of at most 20%.
     - mirror_step bench at every corner (row mirror_overshoot); ``tests/test_mirror_step.py``.
   * - V12
     - k^2/n stays far below 1, so it can't show a loop near its limit.
     - low
     - The k sweep also records the loop's margin for each design.
     - ``runs/k_sweep.csv``.
   * - V13
     - The model testbench judges IIP3 from magnitudes only, so a3 of the wrong sign passes.
     - low
     - The model's testbench checks that the gain at a large tone lies below the small-tone gain.
     - ``make model-test`` and ``tests/test_model.py``: the parameter file ``tests/cases/model_a3_positive.params`` fails with a large-tone gain 0.9 dB above the small-tone gain.
   * - V14
     - Capacitance-only extraction sees no inductance. The emit route (184 um of Metal3 along Q1's row, 112 um of TopMetal2 to the left edge) was about 0.1 nH beside L1's 0.58 nH, and 0.12 nH at emit took 1.0 dB of S21 at tt and 1.2 dB at ff_cold on the extracted core.
     - high
     - ``layout/routes.py`` computes each RF route's partial self-inductance and resistance from the drawn rectangles into ``cells/lna_core_routes.spice``, which every bench includes. The emit pin sits at the centre of a TopMetal2 strap over the row (98 pH before, 5.6 pH now), and the tank and vsw pins at Ctank's edge. L1 is the winding alone. The gain was re-mended for the low-gain mode's switch: Ltank 2.5 nH with Ctank 32 um square, L1 0.60 nH and n 0.785. S21 at ss_bcs_cold, the weakest corner, was 11.75 dB on the extracted core before the gain switch and is 11.45 dB with it.
     - ``tests/test_routes.py`` (a bar against its hand value, a zero or negative size refused); the rebuilt check of ``signoff/lna_core.toml``; every row at every corner; ``runs/route_inductance.txt``; the re-centring search in ``runs/k_sweep_routes_k04.csv`` (``make recentre``).
   * - V15
     - Two tones at -30 dBm a tone give -0.63 dBm referred to Q1's collector current and -2.31 dBm at rf_out, so the input stage sets IIP3 and a low-gain mode that acts after Q1 gains under 2 dB of range.
     - high
     - The low-gain mode carries the signal round the core, which is off in low gain: a bypass switch joins rf_in to rf_out, and a switched shunt inductor tunes out the core's input. Low-gain IIP3 is 25.08 dBm at the worst corner (ss_hot).
     - ``runs/low_gain_study.csv`` (``make low-gain-study``): the pi-pad ahead of the core, the series switch and the built form at tt; the iip3_low row (two_tone_low bench) at every corner.
   * - V16
     - Five crossings that the configuration does not keep were run on the extracted core before the routes: S21 at least 11.99 dB, S11 at most -9.35 dB, NF at most 2.26 dB, mu at least 1.0997, loop margin at least 8.26 dB, VCE at most 1.287 V.
     - checked, sound
     - None needed. The transient at ss with bcs passives and 85 C ran for over 20 CPU-minutes, which V17 explains.
     - ``runs/crossings.csv`` (``make crossings``) on the wired schematic with the routes; ``runs/tran_ss_bcs_hot.txt`` (``make tran-crossing``) on the extracted core.
   * - V17
     - With en low, Q1's collector (sense) and Q2's emitter were held only by junction leakage, which the op and tran benches hid with rshunt. At ss with bcs passives and 85 C the transient bench on the extracted core never left the off state within signoff's 30 minutes.
     - high
     - An sg13_hv nMOS (xsense_off) pulls sense to ground with en low, and no deck sets rshunt. The en-low benches use the KLU solver, because the default one stalled on the extracted core's en-low point with every HBT at zero current (``doc/failures.rst``).
     - ``runs/tran_ss_bcs_hot.txt``; ``tests/test_decks.py`` fails a deck that sets rshunt; op bench supply current with en low at every corner.
   * - W1
     - Moving the iref pin below vcc with a pMOS mirror on vsw starves the beta-helper's node, which sits at two VBE plus the base resistors' drop (1.75 V at ss_cold, with vsw near 1.58 V).
     - high
     - The pin stays at two VBE, and the datasheet states its compliance: iref from a current source on a rail of at least 2.2 V.
     - tran bench: iref pin voltage at every corner, in the datasheet.
   * - W2
     - The compression, model, loop and op decks built their own top level and would miss the routes and the gain switch.
     - high
     - The top level is composed once in ``cells/lna_top.spice``, its wired twin and the loop bench's variants, which ``cells/lna.spice`` includes inside its subcircuit and every deck at its own top level.
     - ``tests/test_decks.py`` fails any deck that places the core, the routes, the transformer or the tank inductor by itself; every row at every corner.

   * - W3
     - A switch in the RF path, sized for a few ohms with its gate at AC ground, puts 1.3 to 2 pF at rf_in, which can't be matched in both modes.
     - high
     - No switch sits in the high-gain path. The bypass (230 um) and shunt (280 um) switches are off in high gain, each gate driven through a 20 kohm rppd resistor so that the channel capacitance floats, and each built of four wide fingers, since the kit's bulk network makes narrow fingers lossy. Their remaining capacitance is cancelled by the permanent shunt inductor lmatch. High-gain NF at tt is 1.65 dB on the extracted core, 0.11 dB above the 1.54 dB before the routes.
     - s11 and s11_low rows at every corner (sp bench); nf at tt; ``runs/low_gain_study.csv``; ``runs/lmatch_sweep.csv``.
   * - W4
     - Switch channels at DC ground and gates no lower than ground let an off switch conduct from about +1 dBm, and n+ junctions clip near -0.5 V.
     - high
     - In low gain no switch is off: the bypass and shunt switches are on and the core is off, so no off channel sees the low-gain input. Every switch's channel is DC-blocked by cap_cmim at the RF ports and set through rppd resistors, at ground where the switch is on and at vcc where it is off (high gain, or en low). Up to +5 dBm the low-gain gain moves by at most 0.07 dB, and the output's peaks stay symmetric within 4% on the extracted core (``runs/low_gain_transients_extracted.txt``). The sweep now runs to the 1 dB point, 11.28 to 15.28 dBm over the corners (Y2).
     - p1db_low row (tone_sweep_low bench) at every corner; ``runs/low_gain_transients_extracted.txt``.
   * - W5
     - A cubic fit of a nearly linear bypass reads noise, and a switch turning on is no cubic.
     - medium
     - Low-gain linearity is measured on transistors: two tones at 2.440 and 2.460 GHz, -10 dBm a tone, over whole 50 ns beat periods (iip3_low, with the difference between two beat periods as its own row), and a single tone stepped up to the 1 dB point (p1db_low, Y2). The model's low-gain a3 comes from the same kind of two-tone run, with its sign from the IM3 phase.
     - iip3_low, iip3_low_window and p1db_low rows at every corner; the model bench and its testbench in both modes; ``tests/test_two_tone.py``, ``tests/test_tone_sweep.py``.
   * - W6
     - The core's enable driven from gain alone leaves the core on with en low and gain high.
     - medium
     - An sg13_hv NAND and inverter make the core's enable en AND gain. A first cut drove the switches from gain alone, which left the bypass passing signal with en low and gain low; an inverter and a NOR now make the switches' enable en AND NOT gain (``doc/failures.rst``).
     - idd_off row (op_low bench, en low with gain high and low, 1.98 V and 85 C) at every corner, at most 0.084 uA; the model testbench checks that en low gives 0 in both modes.
   * - V18
     - A lumped stand-in for a series switch at rf_in (5 ohm, 0.3 pF) cost 0.8 dB of S21 at ss_bcs_cold and left S11 at -8.91 dB at ff_cold.
     - high
     - No series switch. With the gain switch in place S21 fell by 0.31 to 0.38 dB at every corner (11.45 dB at ss_bcs_cold) and S11 improved at every corner (-10.00 dB at ss_hot, the worst).
     - s21 and s11 rows at every corner against ``runs/signoff_extracted_before_mode.csv``; the crossings rerun in both modes (``runs/crossings.csv``), where op and op_low failed to converge on the wired schematic at ss, wcs passives, 1.98 V and 85 C.
   * - V19
     - V14 and a failure note repeated S21 at ss_bcs_cold as 11.91 dB, a figure of an earlier run.
     - low
     - Both now give the figures of the named runs.
     - Read against ``runs/signoff_extracted_before_switch.csv``.
   * - X1
     - The benches simulate the core's reduced netlist, which signoff checks against the schematic and Magic's capacitance but not against the present GDS, so a layout fault that rebuilds only the GDS leaves the benches on the unfaulted drawing's netlist.
     - high
     - ``make extracted`` builds the GDS, runs ``signoff extract`` and the reduction (``layout/reduce_extraction.py``) together, and every layout fault's build is that target. The reduced netlist names the sha256 of the GDS it came from (dates zeroed), and the netlists bench counts the reduced netlists whose GDS has changed. A drawing that no longer matches its schematic is left without a reduced netlist, so no bench can simulate an earlier one.
     - stale_netlists row (at most 0) in ``signoff/ennead_front.toml`` and in each drawn cell's configuration; ``tests/test_reduce_extraction.py`` (a stale hash refused, fingers merged into the schematic's form, devices that differ in a net or a size kept apart, capacitors unchanged in number and sum, a garbled or empty netlist refused); ``runs/reduction_comparison.csv``.
   * - X2
     - Once the switch is drawn its wire loads leave the netlist, so the compression fit would run with a bare switch while the extraction carries more capacitance at rf_in.
     - medium
     - ``layout/wire_loads.py`` takes the cell and writes ``cells/gain_switch_wires.spice`` from the switch's extraction, as for the core (``make wire-loads``), and ``cells/gain_switch_wired.spice`` places it in the wired top level.
     - model_s21 row at every corner; the model and compression benches print S21 in both modes on the configured netlist beside the wired schematic (13.83 against 13.81 dB and -5.54 against -5.53 dB at tt).
   * - X3
     - The shunt-gate fault patched a schematic that no bench simulates once the switch has a layout, and a project netlist is taken by signoff only where it matches the schematic, so a slip that LVS sees could not reach any bench through the switch's reduced netlist.
     - medium
     - The slip is drawn: ``tests/faults/shunt_gate_phase.patch`` hangs the shunt switch's gate resistor on the other phase in ``layout/gain_switch.py``, and its build is ``make extracted``. In ``signoff/ennead_front.toml`` the switch is simulated from signoff's own extraction, which has no fingers worth merging (127 devices against 121).
     - lvs fault entry in ``signoff/gain_switch.toml``; s11_low fault entry in ``signoff/ennead_front.toml`` (s11_low -3.90 dB at tt with the slip, against -12.48 dB).
   * - X4
     - Each leaf was checked alone and the top level existed only as SPICE, so a spacing violation between the blocks or a core enable wired to the switches' enable passed every check.
     - medium
     - ``layout/lna_macro.py`` places both leaves, draws the rf_in link, the bypass line, en_core, vcc and gnd between them and labels the macro's pins, and ``signoff/lna_macro.toml`` runs DRC, LVS against ``cells/lna_macro.spice``, the rules bench and a gain_step row on the extracted macro. The links' inductance goes through ``layout/routes.py`` into ``cells/lna_macro_routes.spice``, which every top level composes.
     - drc, lvs and the gain_step row of ``signoff/lna_macro.toml``; the planted fault ``tests/faults/macro_core_enable.patch`` (core enable on en), caught by LVS.
   * - Y1
     - The k = 0.9 design of the recorded k sweep misses S11 (-6.99 dB, and -7.39 dB with Cex free at the cost of S21 at 7.38 dB) after three searches. In D' = 1 - y^2/(gm Rs) + y/((1 - k^2) Q), the real-part match sets L1 near Rs/(wT (1 - k^2)), so the primary's loss R1 = w0 L1/Q and the winding-loss term grow as 1/(1 - k^2). With the first cut's device and bias the loss term is 0.71 at k = 0.7 and 1.90 at k = 0.9 against a device term of 0.56, so D' is 1.15 and 2.34, and the loop gain of Eq. 8, with k^2/n there read as the feedback D' that Rsense and the follower give, is 1.01 and 1.15 at the match (Concept of Transformer-Feedback Degeneration of Low-Noise Amplifiers, Section 3.1). D' passes 1 near k = 0.6. The recorded designs follow this. Their L1 rises with 1/(1 - k^2) as the calculator's does (0.685 to 2.336 nH, within 27% of it at every k), so R1 reaches 3.6 ohm at k = 0.9 against 1.75 ohm at k = 0.7. The best S11 is -13.14 dB at k = 0.6 and worsens by 0.8, 2.7 and 6.1 dB at k = 0.7, 0.8 and 0.9 as the loss term climbs to 0.71, 1.00 and 1.90. The loop margin falls from 12.7 dB to 5.4 dB as k^2/n rises from 0.18 to 0.46, and the k = 0.9 search settles at k^2/n = 0.48 (6.1 dB), where the calculator asks for twice the feedback of the k = 0.7 design. The lossy relations leave out the Miller capacitance (D2) and the follower's phase (D3), so they show the trend and not the recorded figure.
     - low
     - No fourth search is made. With the device and bias fixed, D' falls to 1 at k = 0.9 only with a winding Q of 33.9 against the transformer's 10, or with y at 12.2 (Q1's capacitance 3.4 times the first cut's), which divides the matched transconductance gm/(2y) by 3.4 and costs 10.6 dB of S21, below the s21 row. The third search moved that way and lost 4.5 dB of S21 for 0.4 dB of S11. The design stays at k = 0.4, and the k = 0.9 miss stays in ``signoff/pending`` with its best figure.
     - ``runs/calc_k_sweep.txt`` (``make runs/calc_k_sweep.txt``, the calculator's device and loss terms, D', Eq. 8 and the Q and y at which D' = 1 at each k); ``runs/k_sweep.csv``, ``runs/k_sweep_k09_wide.csv`` and ``runs/k_sweep_k09_cex.csv``; ``tests/test_calc.py`` (the terms at k = 0.9 worked by hand, and D' = 1 at the Q and y it gives).
   * - Y2
     - No corner compressed by 1 dB in low gain up to +5 dBm, the top of the sweep, so p1db_low was a bound and named no device. Continued to +20 dBm with 15 ns a level, the levels near the point did not settle, because the DC blocks of the bypass channel and of Q1's base charge for tens of ns once a junction conducts on the peaks.
     - medium
     - The tone sweep runs -10, 0 and +4 to +16 dBm in 1 dB steps in one transient, each level from +10 dBm held 60 ns, and reads the levels up to the first 1 dB off, each of which must agree within 0.02 dB over its last two 12-cycle windows. A schedule that paused the transient level by level aborted ngspice in malloc in CI, so the bench pauses nowhere. p1db_low is 11.28 to 15.28 dBm. The bypass nMOS sets it at every corner but ss_hot, where the off core's Q1 does.
     - p1db_low row at every corner (limit unchanged, at least 0 dBm); ``runs/p1db_low_devices.csv`` (``make p1db-devices``); ``tests/test_tone_sweep.py``, ``tests/test_p1db_low_devices.py``.
   * - Y3
     - Mismatch ran only at tt, while the weakest gain corner is ss_bcs_cold.
     - medium
     - Four rows of the project's own run 20 samples of fixed seeds at ss_bcs_cold on the sp bench, with the specification's and the mode's limits: S21 and S11 in high gain, s11_low and gain_step. S21 is 10.94 to 11.40 dB and the step 16.76 to 17.24 dB there.
     - s21_mismatch_slow, s11_mismatch_slow, s11_low_mismatch and gain_step_mismatch rows in ``signoff/ennead_front.toml``.
   * - Y4
     - An integrator had no abstract to place the macro from and no S-parameters to simulate a receiver chain with, and the macro's iref, en and gain pins sat inside its outline.
     - medium
     - ``layout/lna_macro.py`` brings iref, en and gain to the right edge on Metal4 and Metal5 and writes the LEF abstract with the seven edge pins and an obstruction over the whole outline on every metal. ``make touchstone`` writes the macro's S-parameters from 0.1 to 20 GHz at every corner in both modes on the configured netlists, and its files name their corner, mode, netlists and command.
     - lef check of ``signoff/lna_macro.toml`` and the rebuilt entry for ``lef/lna_macro.lef``; ``tests/test_lef.py``; ``tests/test_touchstone.py`` (each file against the sp bench's S21 within 0.01 dB, garbled and missing files refused).
   * - Y5
     - Low-gain compression read as a largest input, though the off Q1's reverse emitter-base swing passes BVEBO (1.0 V least) below it.
     - low
     - The datasheet and README say it is no largest input.
     - No run measures the reverse voltage.
