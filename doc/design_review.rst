Design review
=============

The architecture was reviewed against the specification by hand calculation before any circuit was drawn. A second reading of the architecture added cases E1 and E2, and the first simulations of the circuit added D1 to D4. Each finding below gives its failing case, its severity, the fix, and the run or test that covers it. Figures come from the schematic with estimated wire loads unless a row says otherwise.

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
     - Rsense (rsil, 12 ohm) between Q1's collector and Q2's emitter. The emitter impedance reads -1.58 + j6.01 ohm at 2.44 GHz and tt, so the feedback carries a real share of the match.
     - ``runs/emitter_impedance.txt`` (``make runs/emitter_impedance.txt``); sp bench at ff_cold, S11 -11.6 dB. The polarity fault that must move S11 past -8 dB is not built yet and is listed in ``signoff/pending``.
   * - R2
     - With Q = 10 windings the paper's relations call for k^2/n above 1.
     - high
     - The calculator carries the winding loss, the follower gain and Rsense. The circuit settled at k = 0.4, n = 0.80 and L1 = 0.545 nH, so k^2/n = 0.20.
     - ``tests/test_calc.py``; the recorded k sweep is not built yet and is listed.
   * - R3
     - IIP3 at the first design point misses -8 dBm.
     - high
     - Q1 at 12.4 mA with Rsense relieving the follower. The schematic compression sweep fits -3.58 dBm at tt. The corner figure belongs to the model, which is not built yet.
     - compression bench; the model rows are listed in ``signoff/pending``.
   * - R4
     - The mirror's reference exceeds 1.4 V collector-emitter, and iref has no compliance at -40 C.
     - high
     - An rppd level shift of 1 kohm in the reference's collector, and iref fed from a 3.3 V bench rail through a current source with 100 kohm beside it.
     - op bench: vce_ref_v 0.96 V and vce_helper_v 1.22 V at ff, 1.98 V and 85 C. The iref pin sits at 1.46 to 1.56 V there and at 1.75 V at ss_cold (tran bench).
   * - R5
     - Q6 has no headroom at ss_cold when its base-collector junction is reverse biased by the tank swing.
     - high
     - Q6's base sits 0.1 V below the switched supply and its sink is a resistor. At -18 dBm and tt the tank swings 0.41 V peak to peak and Q6's emitter stays above 0.64 V.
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
     - sp bench at every corner; the crossing of wcs capacitors with bcs resistors when hot is not run yet and is listed.
   * - R9
     - mu fails at 0.1 GHz through the output DC block.
     - medium
     - Rterm, 500 ohm rppd at rf_out. The input side needed the same (D4).
     - stability bench: mu_min 1.108 (ff_hot) to 1.127.
   * - R10
     - The compression fit depends on its window while the input bias settles.
     - medium
     - Each level of the compression sweep is held 60 ns before its recorded window, and the fit is also taken from the preceding window.
     - compression bench: iip3_window_error_db 0.002 dB at tt.
   * - E1
     - With en low, Q3, Q6 and the helper see the whole supply across collector and emitter, 1.98 V against the 1.4 V limit.
     - high
     - A 6000 um sg13_hv pMOS header feeds the core, the tank and the tank inductor, and opens with en low. Its drop is 48 mV at 25 mA and ss_hot. An nMOS sinks iref with en low.
     - op bench: vce_max_v is the worst of both enable states, 0.13 to 0.16 V with en low and 1.26 to 1.28 V with en high. Kept as the row vce_disabled.
   * - E2
     - Rb large enough for low noise gives a bias time constant longer than the 5 ns that the model's fit allowed.
     - medium
     - Rb is kept at 1.7 kohm, whose share of F - 1 is 0.030 at tt. The bias time constant itself was not measured. The compression sweep holds each level 40 ns before two windows of 48 cycles and fits both. The model bench must hold each level for five bias time constants before its recorded 20 ns and fail when two windows disagree.
     - compression bench: the row compression_window holds the two fits within 0.2 dB (0.002 dB at tt). The model bench is listed.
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
