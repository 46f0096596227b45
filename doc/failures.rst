Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from the schematic at tt unless stated.

Q1 base resistance
   Q1's 24 devices were first drawn as Nx = 1, whose base resistance is about 108 ohm each, so rb came to 4.5 ohm instead of 0.5 ohm. Q1 is now 24 devices of Nx = 10.

Winding loss degenerates Q1
   The transformer's series loss (0.84 ohm) also carries DC, so Q1 ran at 10.2 mA against the mirror's 12.4 mA. A 20 ohm rsil resistor (24 times the winding loss) was added in the reference's emitter.

Tank off resonance
   Ctank was sized without Q2's and Q6's capacitance, and the tank read 34 + j14 ohm at 2.44 GHz. Ctank was raised to 42 um square.

Miller capacitance from Rsense
   S21 was 7 dB with Cex at 3.9 pF because the collector swing that Rsense creates multiplies Q1's base-collector capacitance. Cex was cut to 0.6 pF.

Secondary loop resistance
   With L2 near 0.8 nH the follower's output resistance dominated the secondary loop, the induced voltage lagged by nearly 90 degrees, and no L1 gave a match. L1 and n were searched on the schematic's S-parameters at tt with Cex and Ctank, which settled at L1 = 0.545 nH and n = 0.80. The search was not kept as a script. The recorded k sweep (``runs/k_sweep.csv``) now starts each design from the calculator and settles it on the schematic.

Input reflection at 0.1 GHz
   mu' was 1.057 because the base, seen through Cin, reflects 0.946 at 0.1 GHz. A 2 kohm shunt at rf_in brings mu_min to 1.11.

Follower collector-emitter voltage
   Q3's emitter sat at 0.56 V at ss, 1.98 V and 85 C, so its VCE was 1.378 V against 1.4 V. Its base divider was raised, and VCE is now 1.28 V there.

Collector-emitter voltage with en low
   Q3, Q6 and the helper saw the whole supply with en low. A pMOS header now removes the supply from the core with en low.

Gain at slow transistors with fast passives
   At ss, 1.62 V and -40 C with bcs resistors and capacitors (hbt wcs), S21 was 9.75 dB and the transient gain 9.68 dB (``runs/crossings_before_mend.csv``). At a fixed bias current the gain follows Rload, and rsil is 14% low at bcs, while the lock's corners pair slow transistors with slow passives only. Rload was lengthened from 42 um to 58.8 um and L1 moved from 0.545 nH to 0.58 nH to re-centre the real-part match. S21 is now 11.48 dB at that crossing on the schematic with wire loads and 11.38 dB on the extracted core, and the crossing stays in ``signoff/ennead_front.toml`` as the corner ss_bcs_cold.

Operating point with en low after the core split
   Once the wire-load capacitors left lna_core, the op bench's en-low operating point stopped converging, because sense and Q2's emitter were then held only by junction leakage. The op and tran benches set rshunt to 1 Tohm, the size of gmin, so that every node had a DC path. That option hid the fault from every bench, and the net is now held in the circuit (see "Nets held by leakage with en low").

Probe paths that read zero
   After the split, sense, base and vcas are ports of the body and carry the core's net names (``xdut.xcore.sense``), not the body's inner names. A B-source that names a node that does not exist reads 0 V without an error, and the op bench's Q1 collector-emitter figure dropped out of the maximum silently. The probe paths were corrected, and a new path is checked by printing its value once.

Ringing in the beta-helper mirror
   A 5% step of iref made the supply current rise to 0.90 of its change within 8 ns, fall back to 0.57 and creep up over 50 ns, with a reversal of 52% of the change at ff, 1.98 V and -40 C with wcs passives (mirror_step bench). The 3 pF cap_cmim at the helper's emitter (Cbb) formed a second pole with the helper's emitter resistance of about 200 ohm. Cbb was removed, which brought the reversal to 22% there and did not raise NF. Its overshoot beyond the settled change stays below 1% at every corner and crossing.

MIM plates over the area limit
   Cin, Cvsw, Cfb2 and Cout were single 80 by 80 um cap_cmim devices, above the 5625 um2 that one MIM device may have (MIM.g). Each is now two 80 by 40 um plates in parallel, drawn and in the schematic, since the kit's LVS compares perimeter as well as area.

Substrate ties counted too generously
   The first layout read 10.5 um to the nearest tie, because the own LU.b measurement counted each npn13G2's uncontacted P+ ring as a tie. Counting only contacted P+ outside a well, Q2's strips lay 29.8 um and Q1's row 24.3 um from a tie. Ptap1 ties were added under Q1's row, above Q2, beside Q6 and beside the helper, and the largest distance is now 17.8 um (rules bench).

Inner-net probes on the extracted core
   On the first run of the op bench with the extracted core, Q2's collector-emitter voltage read 1.92 V and the buffer's emitter 0 V. The deck reached lna_core through the top level (``xdut.xcore.xbody...``), and signoff renames inner-net probes to the flat netlist's names only for a cell instance at the deck's top level, so those nodes did not exist. The op and compression decks now place lna_core at their top level beside the transformer and the tank inductor. The noise bench's per-device shares name schematic devices, which the extraction renumbers, so they moved to ``benches/noise_shares.spice``, which runs on the schematic only.

Model levels that could not show a failing IIP3
   The model bench first fitted its cubic to -32, -26, -22, -19 and -17 dBm and stopped on any level compressed by 1 dB or more. A cubic whose IIP3 is below about -7.4 dBm compresses 1 dB before -17 dBm, so the bench could only pass or stop, never report a missed IIP3. The planted buffer fault showed it at ss_cold, where the gain at -19 dBm was 2.0 dB down and the run gave no value. The levels are now -36, -31, -27, -24 and -21 dBm, which measure down to an IIP3 near -11.4 dBm, and the same fault reads -9.47 dBm at ss_cold. The lower levels sit closer to the two-tone runs on the schematic at -30 dBm a tone (``runs/two_tone.txt``).

Layout builds racing in the temporary folder
   One CI run failed a layout fault because its build stopped with "SG13_dev has no PCell npn13G2". The kit's pcell library writes each preprocessed module (for example bondpad_code_pre.py) under a fixed name in the temporary folder and deletes it after loading, and signoff builds the two layout faults side by side, so one build deleted the file that the other was loading. ``make layout`` now gives each klayout its own temporary folder. Four builds side by side failed once in 24 before the change and none in 40 after it.

Emitter route left out of every bench
   Capacitance-only extraction sees no inductance, and the emit net ran about 184 um of Metal3 along Q1's row and 112 um of TopMetal2 to a pin at the core's left edge. By the bar formula of ``layout/routes.py`` that route was 98 pH, beside L1's 0.58 nH, and 0.12 nH at emit took 1.0 dB of S21 at tt on the extracted core. The tank and vsw routes to the right edge were 128 pH and 76 pH in series with the tank inductor. The emit pin now sits at the centre of a TopMetal2 strap over the whole row (5.6 pH), and the tank and vsw pins sit at Ctank's edge (under 5 pH each). The routes of all six RF pins are generated from the drawn rectangles into ``cells/lna_core_routes.spice``, which every bench includes through the composed top level. The old-geometry figures come from one run of the generator on the earlier layout, which is not kept.

Gain margin with the routes in place
   With the routes and the wire loads of the new extraction, S21 at slow transistors with fast passives and -40 C (ss_bcs_cold) was 11.36 dB on the wired schematic, 1.36 dB above the limit, where 1.5 dB must be kept for the low-gain mode's series switch. At a fixed bias current the gain follows Rtank, the parallel of Rload and the winding's loss resistance Q*w*L (230 ohm at 1.5 nH). Ltank was raised to 2.5 nH (383 ohm) and Ctank cut from 42 to 32 um square to hold the resonance. S21 at ss_bcs_cold was then 11.75 dB on the extracted core (``runs/signoff_extracted_before_mode.csv``). Lengthening Rload gave more (12.6 dB at 66 um) but needed the tank side redrawn, and the IIP3 row pays as the gain rises.

Nets held by leakage with en low
   With en low, Q1's collector (sense) and Q2's emitter were held only by junction leakage. On the extracted core at ss with bcs passives and 85 C the transient bench never left the off state within signoff's 30 minutes. An sg13_hv nMOS (1 um by 0.45 um) driven by the enable inverter now pulls sense to ground with en low, and no bench sets rshunt. The same transient now ends in 273 s with the KLU solver (``runs/tran_ss_bcs_hot.txt``).

En-low operating point stalled on the extracted core
   After rshunt was removed, the op bench at ss with wcs passives, 1.98 V and 85 C did not finish in 30 minutes at two corners, and its first 20 ns did not finish in two minutes. Adding rshunt back did not help, while removing the sense pull-down or any one of three route inductors made the same deck finish in about 10 s, so no net was floating and the stall is numerical, with every HBT at zero current. Skipping the first Newton solve (noopiter) mended those corners, but after the next change of L1 the same stall came back at ff, 1.98 V and 85 C. The op, tran and mirror_step benches now use the KLU solver, with which the op bench gives the same figures to four digits and takes 99 s for all six corners.

Series switch in the high-gain path
   The first gain switch placed a 500 um sg13_hv nMOS in series between rf_in and the core, with a bypass and the core off in low gain (topology (B) of ``runs/low_gain_study.csv``). It raised the high-gain noise figure at tt from 1.51 to 2.59 dB on the wired schematic, against 0.5 dB allowed. The on-resistance (4.6 ohm) accounts for about 0.4 dB. The rest comes from the kit's bulk network, whose resistance grows as 0.002·ng/w and turns the channel's capacitance to the substrate into a loss at 2.44 GHz when the switch has many narrow fingers. The high-gain path now has no switch. In low gain the core's input, about 1.6 pF behind Cin with the core off, is tuned out by a switched shunt inductor, and every switch is drawn with four wide fingers. The high-gain noise figure at tt is 1.64 dB on the same schematic.

Switch loads at rf_in and the high-gain match
   The off bypass switch and the off shunt-inductor branch add about 0.1 to 0.15 pF at rf_in. The core's input is already capacitive and low in resistance at the band's low edge, so S11 fell to -8.64 dB at ss_hot and -8.41 dB at ss_bcs_cold (``runs/lmatch_sweep.csv``, 1000 nH). Moving L1 and n could not hold both ss_hot and ff_cold. A permanent shunt inductor (lmatch) at rf_in now cancels that capacitance and centres the match, and it also forms part of the low-gain tank.

Loop margin against lmatch
   With lmatch at 7 nH, S11 was -10.65 dB or better at every corner, but the TFD loop margin at ff_hot fell from 8.78 to 6.09 dB, because the inductor lowers the source impedance that the loop sees near 1.2 GHz (``runs/lmatch_sweep.csv``). lmatch is 12 nH, which leaves 7.22 dB of loop margin at ff_hot and S11 of -9.94 dB at ss_hot on the wired schematic.

Bypass left on with en low
   The bypass and shunt switches were driven from gain alone, so with en low and gain low the signal still passed at the low-gain S21. The switches' enable is now en AND NOT gain, from an inverter on en and a NOR, and with en low every switch opens and every channel is raised, as in high gain.

High-gain operating point and the order of the deck
   With the gain switch in place, the extracted core's high-gain operating point in the model's small-signal deck failed every gmin and source step, and ngspice fell back to a transient operating point, which the bench rejects. The same circuit with the macro placed after the deck's sources, the order that signoff writes into its own decks, converges at every corner. The model's small-signal deck now includes the netlist after its sources.

Off bypass shorted by its own finger straps
   The gain switch's bypass and shunt nMOS first carried Metal2 and Metal3 over the whole length of each finger's source and drain strips, to lower their resistance. That raised the coupling between drain and source strips from about 10 fF to over 50 fF, which at 2.44 GHz shorted the off bypass: its isolation between 50 ohm ports with the inductors in place fell to 21.2 to 21.4 dB. The strips are now widened on Metal1 alone, and the isolation is 29.06 dB at ss_cold, the worst corner, against the row's 25 dB.

Operating point at ss, wcs passives, 1.98 V and 85 C
   At that crossing the op and op_low benches stopped with "timestep too small" on the wired schematic. Newton's first steps from all nodes at zero gave the mirror's reference transistor a NaN temperature on its self-heating node ("The temperature limiting function received NaN"), and with en low the KLU solver did not recover through gmin or source stepping. The operating point was marginal, not ill-defined: the sparse solver, the default reltol, en high at the start, or that transistor without self-heating each converged, and no net floated. Both benches now start their transient from zero charge (uic) instead of an operating point, and op reads the en-low voltages only once they have held to 10 mV over two windows. The figures match the operating-point start to 0.2 mV at that crossing, and the crossings rerun measured every row there (``runs/crossings.csv``).

Low-gain tone sweep held too briefly
   The tone_sweep_low bench stepped a 2.44 GHz tone to +5 dBm, holding each level for 15 ns, and no corner compressed by 1 dB, so p1db_low was only a bound. Continued to +20 dBm with the same holds, the levels near the 1 dB point did not settle. Their last two 12-cycle windows differed by 0.073 dB at +14 dBm at tt and by 0.065 dB at +12 dBm at ss_hot, against the 0.05 dB allowed. Once a junction conducts on the peaks, the DC blocks of the bypass channel and of Q1's base charge over tens of ns, and a level held at +13 dBm at tt read 0.2 dB lower once settled, after about 100 ns, than after 15 ns. The bench then held each level until its last two windows agreed within 0.01 dB, pausing the transient with ``stop when`` and ``resume`` and stopping at the first level 1.05 dB off. It passed at every corner in two runs, but in the fresh-clone CI run ngspice aborted in malloc at ss_cold and ff_cold at its second or third pause, as one trial run at ss_hot had done before. The sweep now runs its whole schedule in one transient with no pause, each level from +10 dBm held 60 ns, and the measure reads the levels up to the first one 1 dB off, each of which must agree within 0.02 dB over its last two windows. That schedule to +20 dBm, with 50 ns holds, took 7.5 minutes for three corners run at once at reltol 1e-4, so the bench sets reltol to 1e-3, which ran 2.6 times faster at tt and moved the 1 dB point by 0.03 dB. At 1e-3 the levels of +18 and +19 dBm stopped with timestep too small in the off core's follower diode at ss_hot and ff_hot, so the schedule ends at +16 dBm, above the highest point (ff_cold).
