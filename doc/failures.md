# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that went into the circuit, bench or measurement.

## ENC of 1340 e- in the first noise run

The first prototype gave 1340 e- at the typical corner. The cascode gate line vcas came straight from its replica stack, and the noise of that stack reached X through M4 and the output resistance at D1. The fix was an rppd and cap_cmim filter on vcas (500 kOhm and 8 pF), like the ones on vbp2 and vbp3, and a third on vbn6, whose diode noise reached out through the 15 times larger M6.

## Feedback transistor that barely conducted

Mf was first drawn at L = 1 um. In this PDK the PMOS threshold rises with channel length above about 0.3 um, and a W/L of 50 at L = 1 um carried only 12 nA at a source-gate voltage of 0.33 V. vgf would have had to go below ground at 60 nA. Mf is now 60/0.3 um (W/L 200), the length at which the PMOS threshold is lowest, and vgf sits between 0.14 and 0.20 V at the typical corner.

## Long current sources out of headroom

M2 and M3 were tried at L = 3 um to lower their noise. Their source-gate voltage rose to 1.08 V, and the bias mirrors no longer delivered 0.7 and 0.3 mA. Both stay at L = 1 um.

## Servo target 40 mV off

The replica that sets vref was first a 6/0.5 um device at 10 uA, while M1's 20 um fingers carry 33 uA each. The narrow device settled 40 mV higher, and Mf ran at 84 mV instead of 45 mV. The replica is now one M1 finger (20/0.5 um) at 30 uA.

## Shot-noise element 9% too noisy

A noisy resistor with the instance parameter temp was tried for the dark current's shot noise. ngspice did not take that temperature as absolute, and the noise density came out 4.4% high. The APD model now forces the dark current through a diode, whose shot noise is 2qI at any temperature, and couples the noise current into the input through 1 uF.

## ENC inflated by the servo

The first ENC script referred the output noise to the input frequency by frequency. Below the servo's 30 kHz crossover the transimpedance falls, so noise there was divided by a small number and counted in full. The estimate is now normalised by the charge gain at the shaper's centre frequency, as a real shaper would see the signal.

## Charge ratio of 0.90 at N = 40

The decoder's enables rise 2 ns into the transient, because d_cosim does not act at the operating point. The 30 units it switches in disturb out and the servo, and the pz current was still drifting by 0.08 uA/us when the pulse came at 600 ns. The channel bench now injects at 1.2 us and takes the charge above a baseline fitted with its slope over the 200 ns before the pulse. The ratio at N = 40 went from 0.90 to 0.96.

## No loop crossover found

The loop bench opens the CSA loop between the follower and the feedback unit, but the servo still closes a path through Mf's gate. Below about 100 kHz it holds the loop gain under 1, and the first loop-gain script failed because |T| started below 1. The script now takes the first fall through 1 and follows the phase from the peak of |T|.

## Netlists missing every device

xschem wrote netlists with every kit device marked missing when the environment set PDK to another kit. The Makefile sets PDK itself.

## Rise of 16.7 ns into the lowest pz load

With pz into 50 Ohm and N = 40, the 40 unit capacitors load out almost directly. At ss_hot the rise at out grew to 16.7 ns against a limit of 15 ns, with the follower at 0.15 mA and Cc at 5.4 pF. The follower now runs at 0.25 mA (M5 300/0.5 um, M6 100/0.5 um), and Cc was cut to 3.0 pF because the loop still had more than 95 degrees of margin. The same corner now gives 10.5 ns, for 0.16 mW more.

## Degenerated servo pair made start-up slower

Start-up at ss_hot and 10 nA takes 48.9 us of the 50 us allowed, most of it in the servo's last approach. A servo pair with 490 kOhm of source degeneration at four times the tail current was tried, so that vgf would slew faster at the same small-signal gain. The degeneration also cut the OTA's DC gain by 11 dB, the servo crossover fell from 27 to 19 kHz, the error in Mf's drop grew by up to 8 mV, and start-up at the same corner rose to 53 us. The plain weak-inversion pair was kept.

## ENC estimate 3% low

After the servo fix the estimate divided the shaped noise by the charge gain at the shaper's centre frequency, which treats the CSA as an ideal integrator. The CSA's own rise and the decay of Cf through Mf were left out, and both lower the shaped peak. The noise bench now writes the transimpedance at out as real and imaginary parts, and the ENC script takes the peak over time of the CR-RC response to a unit charge from its inverse Fourier transform. The noise is still divided by that one peak, so the servo cannot inflate it. At tt the shaped peak is 3.2% below the centre-frequency figure, and the estimate rose from 381 to 394 e- (`signoff sim signoff/gercap.toml noise --corner tt`, schematic).

## Start-up held back by the servo's slew and the bias filters

With the first servo, start-up at ss_hot and 10 nA took 48.9 us. Two trial runs at that corner split the time. With the four bias filters made 16 times faster, start-up fell only to 45.6 us, while a servo tail four times larger brought it to 29.9 us. For most of the start-up the servo pair works at a fraction of its 100 nA tail, so vgf climbs at about 4 mV/us while `in` is still drifting with the 4 us filters. Faster filters alone cost ENC (402 e- at tt with a quarter of the resistance), so the filters keep their values and are bypassed only at power-up, and the servo's tail now follows a replica of Mf.

## Bypass switches that never turned on

The first power-on bypass of the bias filters used PMOS switches with their gates pulled to vss. The filtered lines sit far below vdd (vbp2 at 0.22 V and vbp3 at 0.34 V, because the diodes are small devices in strong inversion), so the switches had no gate drive and start-up at ss_hot did not change. The four switches are now NMOS with their gates on por.

## Pole-zero residual raised by a servo that follows the dark current

The replica-driven servo tail first ran at 16 times the replica current with a cap near 1 uA, and a 260 kOhm zero resistor in series with the integrating capacitor. Phase margin at 10 nA reached 69 to 75 degrees and start-up fell to 34 us, but at 60 nA the servo acted within each pulse. pz_residual_mismatch reached 3.39% at ss_cold, 60 nA and N = 40 (limit 3%), against 0.70% before. The zero resistor gave the servo a proportional kick during every pulse, and the tail at 60 nA was ten times the old one. The zero resistor was removed, the gain went to 12 and the cap to about 0.5 uA. The same case now gives 0.79% nominal, with 69 to 73 degrees at 10 nA and start-up of at most 38 us at the four corners (schematic runs with `signoff sim`).

## Resistor missing from the extracted core

The first LVS of the drawn core found no rppd, and left x and rc unmatched. Magic writes the resistor to GDS without its EXTBlock layer, and no resistor is extracted from a GDS without it. The layout build now adds EXTBlock over each rppd body and its contact heads, grown by 0.18 um as in Magic's own output rules.

## Guard rings too close to the gates

The transistors were first generated with gate contacts on the top end only. The generator's guard ring then came closer than 0.3 um to the lower gate ends, and the kit's deck reported 84 pSD.i and pSD.j errors in the core. Every transistor now has gate contacts on both ends, and the sources reach their rails through Metal3 straps instead of short ties down to the ring.

## Gate pads short of Metal2 area

The generator lands each gate contact on a Metal2 pad of 0.06 to 0.08 um², below the 0.144 um² minimum (M2.d). A Metal2 bar flush with the pads came 0.105 um from the ends of the source and drain stripes (M2.b). The bar now spans from 0.04 um inside the pad centres to 0.26 um outside them, which keeps it 0.21 um clear of the stripes.

## Loop bench without a break point

Once the amplifier, follower and feedback unit became one cell, the loop bench could no longer open the loop between the follower and the feedback unit. The Makefile now derives csa_core_open from the core's netlist, with the feedback unit's source on a port of its own, and the loop benches use it. The phase-margin rows are therefore simulated on the schematic of the core with estimated wire loads, not on its extraction.

## ENC stretch row missed after the corrected estimate

Once the ENC estimate took its signal from the shaped peak, ss_hot read 454 e- on the extracted core, against the 450 e- stretch row. A trial on the schematic core put 200 Ohm of rppd in M2's source and 14 kOhm in the source of its bias diode MP2, so that the mirror ratio stays 70. M2's noise current falls, and ss_hot went to 439 e- (382 e- at tt), with 400 Ohm giving 437 e-. The resistor was then drawn in the core, which took the two fixes below.

## Bias sink squeezed by the resistor in MP2's source

The 14 kOhm resistor that keeps the M2 mirror's ratio lowers p2 by about 0.1 V, and at 1.08 V MB2 loses its drain voltage. At ss_hot p2 sits at 0.115 V against a saturation voltage of 0.158 V, so MB2 runs in its linear region. MP2 then carries 7.7 uA instead of 8.9 uA, and M2 runs at 0.50 mA instead of 0.55 mA. At ss_cold MB2 keeps only 17 mV above saturation, while M2 itself keeps 0.41 V of drain voltage to spare (operating points of the noise bench's deck, schematic core). The lower M1 current also lowers in by 2 to 4 mV against the fixed vref replica, and Mf's drop held by the servo grows by about 2.4 mV, to at most 58.0 mV of the 60 mV allowed over the 20 mismatch samples (`signoff sim signoff/gercap.toml servo --corner tt`, extracted core). Every row still passed, but a bias mirror out of saturation makes M2's current depend on the supply and the corner, so the densities were changed as below. A 100 Ohm and 7 kOhm pair would have kept MB2 just saturated at ss_hot for 5 e- more at that corner on the schematic core (439 e- instead of 434 e-).

## Bias sink saturated again at half M2's current density

MB2 lost its drain voltage because M2 and its bias diode MP2 ran at a high current density, chosen so that a large overdrive would keep M2's noise current low. MP2's source-gate voltage was near 0.85 V at ss_hot, so p2 sat close to vss once the resistor in its source took its share. M2 is now 140/1 um (14 fingers of 10 um) and MP2 2/1 um, the same ratio of 70 at half the density, and Rs degenerates M2's larger gm. MP2's source-gate voltage fell to 0.74 V at ss_hot. With 200 Ohm and 14 kOhm this still left MB2 only 46 mV above saturation at that corner, so the pair was cut to 150 Ohm and 10.5 kOhm. That raised p2 to 0.235 V for 3 e- more (437 e- instead of 434 e- at ss_hot on the schematic core). In the drawn core M3 moved right beside the wider M2, and Rs moved down between Rc and the vdd rail, so the area stays 6209 um².

The margins below are Vds minus the model's Vdsat, from the operating point of the noise bench's deck on the extracted core. MP2 is a diode and M2 keeps more than 0.4 V at every corner.

| Device | tt | ss_cold | ss_hot |
|---|---|---|---|
| MB2 | 240 mV | 129 mV | 77 mV |
| M1 | 116 mV | 124 mV | 94 mV |
| M2 | 552 mV | 488 mV | 420 mV |

MP2 now carries 9.0 uA and M2 0.61 mA at ss_hot. The ENC estimate on the extracted core is 384 e- at tt, 370 e- at ss_cold, 442 e- at ss_hot (454 e- before Rs was drawn) and 420 e- at ff_hot (`signoff sim signoff/gercap.toml noise --corner X`), so the 450 e- stretch row is met at every corner. Mf's drop held by the servo spreads from 35.3 to 53.5 mV over the 20 mismatch samples at tt, and power at tt is 1.70 mW.

## Model pulses 10% too large

The first model injected its charge as a current held for as long as a 1 ns counter stayed positive. With a 0.1 ns step, rounding left the counter positive for an eleventh step, so every pulse carried 10% more charge, and the model's pz peak stood 13% above the transistors. The model now counts the charge still to be injected and stops at exactly that charge.

## Array fit with vgf on a 1 GOhm bias

The first fit of the pole-zero array biased vgf through 1 GOhm. The gate leakage of the 40 units moved vgf, the units' conductance came out at a seventh of its value, and the fitted delivered share was 1.10. vgf now follows out by the share measured in the core run (0.31 at tt), as it does in the channel, and the fit weights each frequency by its relative error. The share came to 1.05, because a unit's gate-drain capacitance adds to its capacitor when vgf moves with out.

## Decoder testbench charges drifting by 4%

The decoder testbench first injected one pulse every 2 us into the model. Each pulse moves vgf through the servo, so the channel did not settle between codes. The delivered charge fell by 4% over the first codes at the same N. Each code now starts from the model's settled state, and the charges agree within 0.2%.

## Shaper peak falling with N

At tt the peak of so over N Q was 0.094, 0.080 and 0.070 uV/e for N = 10, 25 and 40 (PET, 20 fC), a spread of 31% against the 2% asked. sh_int closes its loop around Cs = 8 pF against N pF of unit capacitors, its own 1600/1 um input and the wires on pz, so its closed-loop time constant grows from about 7 ns at N = 10 to about 13 ns at N = 40, and s1's step at N = 40 takes tens of ns. A 50 ns shaper then loses more of the peak at high N. Three attempts were made. The first cut with a 1.5 kOhm, 8 pF first pole loaded s1 and gave 35%. A first pole of 6.5 kOhm with the input units on its node lightened s1 and gave 31.8%. Without the 200 Ohm resistor that had been put in front of pz the spread fell from 30% to 20%, which shows how much the pz pulse's own length costs. The remaining lever is sh_int's transconductance, which needs about twice the input current and does not fit the 0.45 mW of the shaper.

## Chain noise of the shaper's opamp

The chain ENC at so came to 3223 e- at tt for N = 10 in PET, and the shaper carried 93% of the noise power (`signoff run`, chain_noise). The two input devices of sh_shape's opamp alone carry 37%. The gain from s1 to so is set by the input units over CF (3.6 in PET), so the opamp's own noise reaches so times about 6, while one electron at N = 10 is only 0.19 uV at s1. Every node of the shaper must carry the 0.48 V step of 100 fC at N = 40, so at N = 10 each node works at a quarter of its range, and kT/C of the resistors at those nodes costs over 100 e- for each one as well. The analysis in the design review (finding 38) puts a 10% share out of reach within 0.45 mW.

## Baseline loop held off by leakage at ff_hot

The first baseline loop landed in a second operating point at ff_hot, with pz at 34 mV, sh_int's input off and s1 at the rail. The OTA's NMOS mirror output (0.5/1 um) leaked 4.2 nA at 85 C with its gate at 1 mV, four times the 1 nA that the OTA can source, so the correct point did not exist there. The mirror now is a stack of ten 0.15/0.13 um devices that leak 0.02 nA, the PMOS mirror fingers are 0.15/4 um, and the 2 uA offset sink moved off the sink diode's gate, where it had run in triode at ff_hot and taken 73% of the loop's signal.

## CT shaping too slow at ss_hot

In CT the four input units put the opamp's noise gain near 17, so with one Miller capacitor sized for PET the CT loop had only about 4 MHz. At ss_hot CT peaked at 89 ns with 3.3% undershoot and 5.8 mV/fC. CC is now 0.35 pF, and a switch adds 0.65 pF in PET only, which brought ss_hot CT to 63 ns, 6.8 mV/fC and no undershoot while every loop kept at least 69 deg.

## Rest of so spread by a small mirror

so's rest is the opamp's reference. It came first from 2.5 uA of a 1/1 um PMOS copy into a resistor, and it spread with a standard deviation of 19 mV over the 20 mismatch samples. It now comes from a 400 kOhm and 200 kOhm rppd divider from vdd, filtered by 1 MOhm and 5 pF.

## Isolation resistor against the ringing at out

Into 50 Ohm at N = 40 out overshot 8.4% (tt), because the follower drove N pF of unit capacitors behind about 58 Ohm. 200 Ohm of rppd between the units' switches and pz cut it to 2.3% at the worst corner and kept every locked row at tt. The whole run then showed the model agreement failing (36% and 61% peak error, and a negative fitted array resistance at two corners), because the model's array fit knows one pole at pz and not the resistor. The resistor was withdrawn. Into the shaper's input the overshoot is 2.4% without it, and the 50 Ohm case stays in signoff/pending until the model carries the resistor.

## Second shaper

The entries below come from the second shaper: the PET/CT gain in sh_int, the constant load and the isolation resistor on pz, and sh_shape rebuilt as a CR, one multiple-feedback section and a passive last pole.

## Operating point latched by a floating dummy

With the dummies in pz_switch, the front end's operating point at N = 25 and 40 landed at pz = 26 mV with sh_int's input off and s1 at vdd, and the shaper drew 155 uA instead of 417 uA. An on unit leaves its dummy capacitor on a node that only the off switch MD touches, so fifteen to thirty nodes had no DC path, and gmin stepping found the latched state that the baseline loop holds. Nodesets from a settled solution did not help. A 0.5/0.13 um NMOS (MDC) now clamps the dummy to vss while its unit is on, and the operating point converges at every N and in both modes.

## The CR's input loads s1

The first sizing of sh_shape took s1 through RS (1.75 kOhm) into CIN (12.2 pF). Up to about 10 MHz s1 therefore saw most of CIN, against the less than 1 pF that sh_int's pole was planned for. The pole read from the shaper bench's AC run (w |v(s1)| down 3 dB from its level at 1 MHz) was 37 ns in PET and 73 ns in CT at tt, against about 13.5 and 20.6 ns with a 1 pF load. In PET the slow pole is taken into the shape (1.71 mV/fC, peaking 51.8 ns at code 3), but in CT it leaves a gain of 3.98 mV/fC against 6.4 to 9.6, a return of 16.5% at 250 ns and 3.4% of spread over N. CIN sees s1 through sh_int's output impedance, about 1.6 kOhm in PET and 5.6 kOhm in CT at 1 MHz (read from a front-end run without sh_shape), so the CR's time constant in CT was longer than in PET by CIN times 4 kOhm, 49 ns. A small CIN is the cure, but the section's gain is about R3 / RS and its slowest pole at least C5 R3, so with every capacitor at 2 pF or more a high input resistance cannot also give a gain of 2. Three more sizings were run in the front end at tt (20 fC, N = 10, 25 and 40, code 3):

| Sizing | Gain PET / CT, N = 25 | Return CT | Wrong-sign step PET | Noise at so, PET |
|---|---|---|---|---|
| RS 1.75 kOhm, CIN 12.2 pF (before) | 1.71 / 3.98 mV/fC | 16.5% | 2.45% | 80.4 uV |
| RS 6.0 kOhm, CIN 2.53 pF, R3 12 kOhm | 1.09 / 3.44 mV/fC | 2.84% | 1.38% | 96.8 uV |
| as above, sh_int's input at 0.19 mA, paid by M1 and the follower's sink | 1.19 / 3.66 mV/fC | 2.46% | 0.96% | 104.6 uV |
| RS 0.92 kOhm, CIN 2.83 pF, C5 on a tap of R3 (16.2 kOhm in all) | 2.28 / 6.76 mV/fC | 0.65% | 1.80% | 128.4 uV |

The first lost half the gain, and the second showed that the power allows only about 10% more gm in sh_int, while the weaker follower spread the peak over N by 3.3%. The last is the one built. C5 hangs on a tap 45% along the feedback resistance, so it acts across R3 as about half of itself, and s1 sees 55.8, 5.3 and 5.0 kOhm at 1, 10 and 30 MHz instead of 13.1, 2.2 and 3.1 kOhm. sh_int's pole is 19.6 ns in PET and 34.5 ns in CT at tt. The cost is noise: the smaller CIN and the larger resistances raise sh_shape's own noise at so from 72 to 120 uV.

## Shaper noise at so

The shaper's own noise at so was 77.6 uV (first sizing), 65.4 uV (second) and 80.5 uV (third) at tt in the block bench, against the 35 uV budgeted for sh_shape. The second sizing lowered the impedance of the CR and the section by 0.8 and raised M1's current from 50 to 70 uA, because resistor noise at so follows kT/C. Raising the impedance by 1.25 gave 75.5 uV. Degenerating the PMOS load with 800 Ohm gave 67.8 uV but took the INL at ss_cold to 1.8%. The third sizing raised the gain by 1.27 and cut M1 to 55 uA for the power row, which brought the noise back to 80.5 uV. The load MP and the input M1 alone give about 55 uV there, and RS, R3 and R2 each 25 to 35 uV, so the single-ended stage within about 100 uA does not reach 35 uV.

## INL at ss_cold from the follower's headroom

At 1.08 V and -10 C the first sizing of sh_shape gave 4.9% INL for steps up to 0.5 V. Node g must hold so's rest, the 0.32 V swing and the follower's Vgs at its 250 uA peak, which took the PMOS load out of saturation. M1 went from L = 0.2 to 0.45 um for a lower rest, the follower from 200/1 to 800/0.5 um, and CL from 12.7 to 10 pF (the least allowed) with RL raised to keep its pole. The INL at ss_cold is now 0.90% for a 0.40 V step at s1, which is full scale in the front end.

## Undershoot at full scale

In the block bench a 0.40 V step at s1 undershoots by 6.7% at tt and 5.8% at ss_cold, while a 0.2 V step undershoots by 0.01%. The fall at so needs more current than the follower's 29 uA sink and R3 give, so the follower cuts off. A 48 uA sink removes it but takes sh_shape to 120 uA, and a capacitor from vg to the sink's gate brought only 6.1%. A push-pull output stage is the fix. The shaper rows judge undershoot at 20 fC, where it does not show.

## Narrow bias copies

The shaper's bias was cut from four 10 uA branches to four 2.5 uA branches, with 1/1 um PMOS copies in sh_bias and one-finger diodes in the blocks, to save 36 uW. The narrow devices delivered about 30% less than their width ratio, vhold rose by 70 mV and sh_int's input current fell. The change was reverted.

## Latched operating points under KLU

The shaper's transient and operating-point decks were moved to the KLU solver, which shortened the front end's operating point from about 8 to 5 s. In the next clean-clone run so_rest's spread came out at 73 mV at tt, the headroom bench found s1 at 22 mV before the pulse at ss_hot in CT, and the trim search found no positive pulse at ss_cold in CT. Each of those runs had landed on a latched state of the baseline loop, which the default solver does not reach. Every shaper deck is back on the default solver.

## Operating point of the front end within the CI budget

Every front-end analysis (each .op, .ac, .noise and transient) starts its own operating point, and at about 2300 Newton iterations of dynamic gmin stepping that costs 7 to 8 s, which is most of the shaper benches' CPU time. Three ways of shortening it were tried on the operating point of the chain_noise deck (N = 25, PET, tt) and then at ss_hot, ss_cold and ff_hot with N = 10, 25 and 40 in both modes. Source stepping in place of gmin stepping (gminsteps=0) took 3.4 s at tt, but at ss_cold in CT with N = 40 it landed on a latched state (so at 26 mV, s1 at 0.53 V, 1.50 instead of 1.58 mA), so it was rejected. Nodesets on all 518 circuit nodes from the settled tt solution converge in 8 iterations at tt, but at the other corners the same nodesets fall back to gmin stepping with no saving, and a table of solutions for every corner, N, mode and dark current was not judged worth its upkeep. Capping the iterations of each gmin step at 20 (itl2) saved about 10% away from tt. The direct Newton iteration diverges on the first step from the default start. None of the three was adopted, and the CI budget stays pending.

## Operating point found once a run

A fourth attempt at the CI budget kept each deck's first operating point for its later analyses. A bench whose analyses share one DC circuit (shaper_loop's two ac runs, chain_noise's pulse and noise run, shaper_inl's five charges) now runs .op, writes the solution with wrnodev, and loads a copy of its own deck with that solution as nodesets (scripts/op_reuse.py). The next analyses converge in 4 to 10 Newton iterations instead of about 2300, and the nodesets are released before a solution is accepted, so each operating point is still the circuit's own. shaper_loop at ss_cold gave the same 20 margins within 0.05 degrees in 13 s a run instead of 28 s. The same runs showed that chain_noise.py spent 19 s a run finding each device's own total among 12000 noise sources by a quadratic search; a set of name prefixes gives the same figures in 0.3 s. sh_int's pole, which the shaper bench read from an ac run after each of its three transients, is now read in chain_noise from the solution that run already has. The whole run went from 161 to 137 CPU-minutes, still over the 120 budgeted.

Nodesets from one N, corner or dark current do not serve another: at ss_cold the solution of CT at N = 10 gave no saving at N = 40, and the tt solution none at ss_cold, so every new DC circuit still starts from scratch. Trying other solvers on the same deck also showed a second DC state of the front end: with spice3 gmin stepping (gminsteps=12) the tt operating point of the shaper deck lands at pz = 9 mV with sh_int's input off, s1 at vdd and 1.55 mA instead of 1.80 mA. The default dynamic gmin stepping did not reach it in any bench of the whole runs, but a wake-up could, so it stands in signoff/pending for the power-down work.

## Wrong-sign step from sh_int

With the CR's input impedance raised, the pulse at so still started with a wrong-sign step of 1.8% of its peak in PET at tt and 2.2% at ss_hot. s1 itself rose by about 7% of its step for 8 ns, because the pz current reaches s1 through Cs before MI's gm answers: Cs and gm put a zero in the right half plane at gm / Cs, near 100 MHz in PET. A resistor RZ in series with every Cs unit moves that zero into the left half plane once it exceeds 1/gm (about 190 Ohm). With 190, 400 and 800 Ohm the step fell to 1.12, 0.76 and 0.44% at tt in PET (shaper bench, N = 10 to 40), and with 800 Ohm it is 0.59% at ss_hot, where the peaking also fell from 65.3 to 59.2 ns in PET. RZ's own noise reaches s1 with a gain of one, and the shaper's noise at so went from 128 to 131 uV at tt.
