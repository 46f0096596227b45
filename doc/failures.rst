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
   With L2 near 0.8 nH the follower's output resistance dominated the secondary loop, the induced voltage lagged by nearly 90 degrees, and no L1 gave a match. L1 and n were searched on the schematic's S-parameters at tt with Cex and Ctank, which settled at L1 = 0.545 nH and n = 0.80. The search was not kept as a script, and the recorded k sweep is still to be built.

Input reflection at 0.1 GHz
   mu' was 1.057 because the base, seen through Cin, reflects 0.946 at 0.1 GHz. A 2 kohm shunt at rf_in brings mu_min to 1.11.

Follower collector-emitter voltage
   Q3's emitter sat at 0.56 V at ss, 1.98 V and 85 C, so its VCE was 1.378 V against 1.4 V. Its base divider was raised, and VCE is now 1.28 V there.

Collector-emitter voltage with en low
   Q3, Q6 and the helper saw the whole supply with en low. A pMOS header now removes the supply from the core with en low.
