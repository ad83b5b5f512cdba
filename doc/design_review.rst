Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it (cases 1 to 10), and again by a second reading of the plan and the
specification (cases 17 and 18). Each fault they could show is listed below
with its failing case, the fix that went into the design and the test or run
that now covers it. The last column says what the first cut at transistor
level showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - First cut
   * - 1
     - Mf's gate has no room. With a 0.5/3.5 um Mf at 60 nA the servo would
       need vgf below ground, so Mf saturates and the feedback opens.
     - fatal
     - Mf W/L of 200 at L = 0.3 um, the PMOS length of lowest threshold.
       vgf must stay above 0.08 V at every corner and dark current.
     - servo bench prints vgf at 10 and 60 nA, servo_margin, startup
     - vgf 196 and 138 mV at tt
   * - 2
     - vref cannot take the load's return. 4 pC into the replica would move
       vref by 44 mV and cut the pz peak by 8.5%.
     - serious
     - RL goes from pz to vss. The units run saturated, so the level of pz
       does not matter, and vref only sets the servo target.
     - every pz figure is taken above its pre-pulse baseline, function rows,
       model_agreement (the model's runs for gain, rise, decay and unit share
       join the blocks in their own decks, so a wrong return in the channel
       shows as a peak error)
     - met
   * - 3
     - Start-up took 200 us in the plan.
     - fatal as written
     - Servo time constant near 6 us, at least twice Mf's slowest decay.
     - startup at 10 and 60 nA, every corner
     - 33 us at tt, 49 us at ss_hot and 10 nA (limit 50)
   * - 4
     - X runs out of room and M4 cuts off for large charges at ss_cold and
       1.08 V, which gives charge-dependent delay and INL.
     - serious
     - 70/30 split of the input current, Cc of 3.0 pF, low-threshold M1 of
       600/0.5 um.
     - inl at N = 10 and 40, every corner
     - 0.53% worst, at ss_cold
   * - 5
     - A plain mirror on vbp2 adds 26 times M1's noise, and Cin left out the
       injection capacitor and M1's gate.
     - serious
     - rppd and cap_cmim filters (500 kOhm, 8 pF) on vbp2, vbp3, vcas and
       vbn6. The noise bench keeps the injection capacitor.
     - enc, enc_stretch
     - 381 e- at tt, 441 e- at ss_hot
   * - 6
     - The function row could not see N, and an inverting enable gave
       N = 50 - n.
     - serious
     - Active-high enables into a two-inverter buffer, function rows on the
       charge delivered over N Q at N = 10, 25 and 40.
     - function_tt, function, logic_bench, the switch_gate_inverted fault
     - 0.92 to 1.00
   * - 7
     - CI on a 2-core machine would exceed its time.
     - serious
     - Residual runs from the operating point and stops 1.1 us after the
       pulse, saving pz only.
     - CPU time of each bench in the README
     - 12 CPU-minutes for all benches
   * - 8
     - A diode with IS set to the dark current drifts by three decades over
       temperature.
     - minor
     - The dark current is forced through a diode, whose shot noise is 2qI
       at any temperature.
     - every bench prints the dark current it used
     - checked in .noise at -10, 27 and 85 C
   * - 9
     - An NMOS-input servo does not fit the input common mode at ss_cold.
     - minor
     - PMOS-input OTA in weak inversion with its n-well on the tail.
     - servo_margin at ss_cold
     - met
   * - 10
     - Five degrees of margin for a crossover that spans 1.8 to 2.4 times.
     - minor
     - Design for margin at the typical corner, worst case at 2 pF and
       ff_hot.
     - phase_margin at 2, 3.7 and 8 pF, N = 10 and 40
     - 94 degrees worst, at ff_hot and 2 pF
   * - 17
     - A shaper with a virtual-ground input on pz puts 40 pF almost directly
       on out at N = 40, while every bench loads pz with 2 kOhm.
     - serious
     - The port table allows 50 Ohm to 2 kOhm to vss, or a virtual ground
       through at least 50 Ohm. The follower runs at 0.25 mA and Cc is
       3.0 pF, so the rise into 50 Ohm stays below 15 ns at ss_hot.
     - phase_margin_low_load, rise_low_load, inl_low_load
     - 53 degrees at 1 Ohm and 2 pF (tt), at least 69 degrees at 50 Ohm
   * - 18
     - With 2 kOhm on pz, N changes the shape of the pulse more than its
       height, so N does not trim the shaped gain.
     - serious
     - The port table asks for a low-impedance shaper input, so that
       N RL Cf stays well below the shaping time. The shaped peak is checked
       against N.
     - shaped_gain_low_load, and the shaped figures of the channel bench at
       2 kOhm
     - 0.94 at 50 Ohm for every N, 0.84 to 0.56 at 2 kOhm (tt)

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and its benches were run
again at points that CI does not cover. Findings 11 to 16 came from that
reading. The last column gives what the design now shows, with the run that
showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - 11
     - The servo's one speed served start-up and stability, which pull
       apart. Start-up at ss_hot and 10 nA took 48.9 of its 50 us, and the
       servo's phase margin at 10 nA was 60 degrees at tt.
     - serious
     - The servo's tail is mirrored from a replica of Mf biased
       at the servo's target, capped near 0.5 uA, so the crossover follows
       Mf's pole and the tail grows while vgf is far below its target. A
       power-on circuit in csa_bias bypasses the four bias filters for the
       first microseconds. Own targets 65 degrees and 40 us. The tail
       was cut to nine times the replica after the review below.
     - servo_margin and startup at every corner and crossing, 10 and
       60 nA; the review of the changed servo below
     - at least 70 degrees at 10 nA and N = 10, start-up of at most 35.7 us at the four corners; at the crossings at least 66.2 degrees and at most 40.2 us, so the start-up target is missed by 0.2 us at fast with wcs passives, 1.32 V, 85 C (signoff run and make crossings)
   * - 12
     - The channel bench injected 1.2 us after the decoder switched in up
       to 30 units, so the function rows at N = 40 judged a channel still
       settling.
     - serious
     - The channel benches start from a supply ramp with N on the pins and
       inject 40 us later. Out's spread over the 10 us before the pulse is
       a row of its own (at most 2 mV).
     - function_tt, function, channel_settled, channel_settled_low_load
     - charge over N Q 0.98 to 0.99 at tt (0.96 before at N = 40), out's spread before the pulse at most 0.36 mV (signoff run)
   * - 13
     - Some operating points under mismatch at a crossing converged to a
       non-physical solution (vbn6 near -1e14 V, tens of mA from vdd).
     - serious
     - Every bench that runs from its operating point starts from nodesets
       of the bias's own solution and stops with an error when the supply
       current at the operating point lies outside 0.8 to 2.5 mA.
     - pz_residual_mismatch, gain_mismatch and mf_drop_mismatch at their
       corners, the crossing runs
     - every run of signoff run gave a figure; idle supply current 1.41 mA at tt, 1.26 to 1.56 mA at the corners
   * - 14
     - 41 PMOS gates on vgf take about a third of out's swing during every
       pulse, so vgf is not a quiet node.
     - minor
     - The drawn core keeps the input net short, about 4 um from M1's
       gates to Mf's drains. Mf and the units
       share vgf, so the cancellation holds.
     - pz_residual, inl
     - pz residual at most 0.79% and INL at most 0.49% on the extracted core (signoff run)
   * - 15
     - Mf is the largest noise source, then M1, then M2 and M3 together.
       M2 has about 0.5 V of drain voltage to spare.
     - minor
     - Source degeneration of M2 is the first lever where the extracted
       core misses the 450 e- stretch row.
     - enc, enc_stretch on the extracted core
     - M2 at half its current density (140/1 um) with 150 Ohm in its source and 10.5 kOhm in MP2's: 442 e- at ss_hot on the extracted core (454 e- before), so the stretch row is met at every corner
   * - 16
     - The ENC estimate divided by the charge gain at the shaper's centre
       frequency and read about 3% low.
     - minor
     - The signal is the peak of the shaped response to a charge impulse,
       taken from the complex transimpedance.
     - enc, its tests (ideal integrator and finite decay in closed form)
     - 394 e- at tt on the schematic, 381 e- by the old reading

Review of the changed servo
---------------------------

The replica-fed servo tail and the power-on bypass of the bias filters changed
the architecture, so they were reviewed before the issue closed by one
reviewer who had no part in them, given the specification and the changed
design. The reviewer worked start-up at both ends of dark current at the four
corners and four crossings, with supply ramps of 0.1 to 100 us and with ibias
late, a change of N through the decoder in both directions, bursts of twenty
100 fC pulses 1 us and 300 ns apart, steps of dark current, a supply dip and
a short power cycle, all on the schematic netlists. No case broke a locked
limit. The faults shown, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - S1
     - The vcas bypass MSC, one NMOS passing vc0 near 0.65 V, has too little
       gate drive at ss and 1.08 V. vcas was 92 mV short at release at
       ss_cold, and start-up there took 37.6 us instead of 21 us with an
       ideal switch.
     - serious
     - MSCP, a PMOS driven by pb, makes MSC a transmission gate.
     - startup at every corner and crossing
     - start-up at ss_cold 22.5 us at 10 nA (was 37.6), signoff run
   * - S2
     - The servo bench fixed N = 40, while N = 10 has 3 to 4 degrees less
       margin: 60.5 degrees at fast, 1.32 V, -10 C and 10 nA, and 56.6
       degrees over 20 mismatch samples there.
     - serious
     - The locked servo bench now runs N = 10, and servo_n40 keeps N = 40
       as an own row. The tail mirror went from 12 to 9 times the replica.
     - servo_margin (N = 10), servo_margin_n40, crossings
     - servo_margin at least 70 degrees at N = 10 and 73 at N = 40 at the corners, at least 66.2 degrees at the crossings
   * - S3
     - Start-up took 40.3 us at fast with wcs passives, 1.32 V, 85 C and
       10 nA, against the 40 us target. vgf overshoots its target by 9 mV,
       and above it the replica-fed tail shrinks.
     - minor
     - None beyond S1 and S2. At that crossing the wcs resistor in the vref
       replica raises Mf's drop to 58 mV, and out can climb at most
       10 mV/us at 10 nA. A larger tail or a fixed tail floor shortened it
       to 38 us in trial runs but cost the margin target.
     - startup at the crossings
     - 40.2 us at that crossing, 0.2 us over the target; locked limit 50 us
   * - S4
     - The power-on circuit detects supply slew, not level. With a 10 us
       ramp por does not fire at ss with bcs passives and -10 C, and with
       100 us it never fires. The bias then settles through its filters.
     - minor
     - None. The channel still settles within 37 us after the end of a
       10 us ramp and within 25 us after a 100 us ramp, inside the 50 us
       limit. The README states the ramp it needs.
     - the reviewer's ramp runs
     - recorded
   * - S5
     - The description of the tail was wrong. ML (1/10 um on vbp) sits in
       its triode region and degenerates MT, so the tail was 2.9 to 7.7
       times the replica, not 12, and rose 2.1 to 2.4 times from 10 to
       60 nA. The replica carries 0.99 to 1.62 times Mf's current.
     - minor
     - The sizing comments and the README now give the measured ratios.
     - servo bench with ammeters on the tail and replica
     - 67 to 107 nA at 10 nA, 166 to 231 nA at 60 nA

The cases that showed no fault, on the design before S1 and S2 were fixed:
ibias arriving 5 or 30 us after vdd (por holds until ibias arrives), a change
of N in both directions at 10 and 60 nA (nothing latched, and the pz level was
back within 1 us), bursts of twenty 100 fC pulses 1 us and 300 ns apart (x
reached 923 mV against its 0.93 V ceiling at ss_cold, as in the first cut,
and the baseline recovered within 20 us), steps of dark current between 10
and 60 nA (recovery within 25 us), a dip to half supply for 5 us and a 5 us
power cycle (recovery within 40 us), and the headroom of MR, MT, MRN and MRM
at ss_cold and 1.08 V. The bypass switches, once off, moved the filtered bias
lines by less than 0.5 uV. The reviewer also noted, without a failing case,
that the tail falls to a few nA while vgf is above about 0.32 V, which happens
for about 1 us at power-up at the fast corners, and that the pz residual at
60 nA and N = 40 rose from 0.43% to 0.59% at tt with the change (limit 3%).
After the fixes, the change of N was measured again on the extracted core
(README, Servo and start-up).

Review of the drawn core, the model and the flow
------------------------------------------------

The landed channel was read as netlists and waveforms, and its benches were
run again at points that CI does not cover. The numbers in this table and the
two below follow that review's own list, so its 17 and 18 are not the plan's
cases 17 and 18 above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - 17
     - Into 50 Ohm at N = 40 out overshoots by about 8% over its settled
       level, and pz dips below its baseline, while the loop bench reads
       71 deg. The follower's 118 Ohm drives N times 1 pF of unit Cf behind
       about 58 Ohm, which puts a pole near 23 MHz and a closed-loop zero
       near 69 MHz just above the loop's bandwidth.
     - serious
     - 200 Ohm of rppd between the units' switches and pz (pz_array)
       moves that pair to 11 and 15 MHz, a factor 3 below the new 47 MHz
       crossover. The units run saturated, so they do not feel it. The pz
       pulse grows by N times 0.2 ns.
     - overshoot at N = 10 and 40 into the shaper, 50 Ohm and 2 kOhm,
       every corner
     - 2.3% worst (ff_hot, 50 Ohm, N = 40), 0.6% into the shaper at tt
   * - 18
     - A bench ran on with the decoder's compiled module missing, because
       ngspice only warns, and settled as if N were 10.
     - serious
     - Every bench that runs the module counts the enables that it drove
       (benches/enable_count.spice) and stops when they differ from N.
     - channel, channel_low_load, startup, the model's channel run,
       frontend_startup; the fault decoder_module_missing (a wrapper
       without the d_cosim instance) fails startup
     - caught
   * - 19
     - Before the supply ramps the dark-current source pulls in to -1.3 to
       -2.1 V.
     - minor now
     - Comes with the power-down work.
     - listed in signoff/pending
     - open
   * - 20
     - The bias filters' bypass needs a supply ramp; a wake-up has none.
     - serious for power-down
     - Comes with the power-down work.
     - listed in signoff/pending
     - open
   * - 21
     - At power-up out peaks at 810 mV and pz at 629 mV.
     - serious for the shaper
     - The start-up bench prints pz's highest level, and frontend_startup
       prints so's highest level. The hold on so comes with the power-down
       work.
     - startup (pz_max_mv), frontend_startup (startup_so_hold, pending)
     - pz 629 to 737 mV, so held by nothing yet
   * - 22
     - Mf's noise is 2.63 times 2qI and about 36% of the ENC squared.
     - minor
     - The datasheet's noise budget states it.
     - enc, chain_noise with its contributors
     - stated
   * - 23
     - signoff calls every met row of kind models "met on the schematic".
     - minor
     - The README gives the netlist of each figure.
     - none (wording)
     - done

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - 24
     - With the units' DC through a resistor between pz and s1, s1 would
       fall below ground at N = 40, 60 nA and 100 fC.
     - fatal as written
     - A sink (sh_baseline) takes the DC from pz to vss, s1 rests high.
     - headroom at every corner (s1_low)
     - s1 no lower than 0.30 V (ss_cold)
   * - 25
     - so's rest followed N and the dark current through the pole-zero
       resistor.
     - serious
     - A slow loop holds s1 at its reference, and sh_shape takes s1 through
       capacitors only, so so rests at the opamp's own reference.
     - so_rest at every corner, so_rest_mismatch
     - 0.001 mV over N, dark current and mode at tt
   * - 26
     - 0.4 mW could not pay for sh_int's noise and bandwidth.
     - serious
     - sh_int runs at 0.18 mA in weak inversion; the shaper is at most
       0.45 mW.
     - chain_noise with contributors, shaper (flatness), shaper_power
     - power met; noise and flatness missed, see below
   * - 27
     - Untrimmed rppd and cap_cmim move the peaking time by about 20%.
     - serious
     - A 3-bit bank on the first pole's capacitor, and a trim search.
     - trim and shaper at the corners and crossings
     - see the README
   * - 28
     - Power-down had no consistent state.
     - serious
     - Comes with the power-down work.
     - listed in signoff/pending
     - open
   * - 29
     - A bound of 0.2 V on pz does not keep the units saturated at ff_hot.
     - minor
     - pz at least 0.12 V below out; headroom prints each unit's
       source-drain voltage.
     - headroom (pz_headroom) at every corner
     - at least 146 mV (ss_cold)
   * - 30
     - The pd current row could not be met with the bench's ibias counted.
     - minor
     - Comes with the power-down work.
     - listed in signoff/pending
     - open
   * - 31
     - The chain ENC budget had no margin.
     - minor
     - 370 e- at tt and 430 e- at every corner.
     - chain_noise
     - missed, see below

Review of the shaper's topology and first sizes
-----------------------------------------------

Before any sizing, one reviewer who had no part in the shaper read the
specification, the plan and the first sizes, worked cases by hand and ran
single-device probes and an ideal-component model of the shaping network.
The faults shown, and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - 32
     - The baseline loop's proportional path (a capacitor from s1 to the
       sink's gate) had the wrong sign, which makes a right-half-plane pole
       with a 4 to 48 us runaway.
     - fatal
     - The zero sits in the OTA's own load (RZ in series with CL).
     - shaper_loop, loop 2
     - 64.5 deg worst in the block runs
   * - 33
     - A plain NMOS sink's transconductance spans 2.9 to 33 uS over the
       current range: 1.9% undershoot at the top, 42 to 56 deg at the
       bottom.
     - serious
     - A degenerated PMOS transconductor into an NMOS mirror sets the sink.
     - shaper_loop loop 2 at 10 and 60 nA, N = 10 and 40; shaper
       undershoot
     - crossover 5.9 to 10.3 kHz, no undershoot measured
   * - 34
     - The baseline loop is slew-limited at power-up.
     - serious
     - Not built. The loop takes milliseconds to settle after a supply
       ramp (15 ms at ff_hot). It comes with the wake-up work.
     - frontend_startup prints so's drift; listed in signoff/pending
     - open
   * - 35
     - A fixed cascode gate left sh_int's input device in triode.
     - fatal
     - The cascode gate comes from a replica standing on 45 kOhm.
     - headroom (pz margin) at every corner
     - input drain near 0.21 V
   * - 36
     - sh_int's open-loop gain was 18 to 30.
     - fatal
     - A bleed feeds most of the input current, so the output branch runs
       at 40 uA through long cascode and load devices.
     - sh_int block runs, shaper flatness and INL
     - about 650 at tt, 490 at ss_hot (750 asked)
   * - 37
     - sh_int's closed-loop time constant at N = 40 is about Cpz/gm, so
       the peaks at N = 10 and 40 differ.
     - serious
     - None within the power budget.
     - shaper_flatness at every corner
     - missed, see the README
   * - 38
     - The shaper's noise share at N = 10 is an order of magnitude over.
     - fatal
     - None found within the budget. The noise of sh_shape's opamp reaches
       so times the stage's noise gain, and the dynamic range that N = 40
       and 100 fC ask of every node costs kT/C at N = 10.
     - chain_noise, shaper_noise_share
     - missed, see the README
   * - 39
     - Switching three input resistors between node b and a reference
       changed b's load.
     - serious
     - sh_shape switches the back plates of three of four input capacitors
       between vg and vss, so the node in front sees four units in both
       modes and the gain steps by 4.
     - shaper (gain in both modes)
     - CT over PET 3.7 to 3.8
   * - 40
     - A 100 MHz single-pole opamp moved the peaking time by 20%.
     - serious
     - The shaping network was sized with the transistor opamp in place.
       In CT the opamp's noise gain is higher, so CT peaks later than PET.
     - shaper, trim in both modes
     - CT peaks about 8 ns after PET at tt
   * - 41
     - pz's margin to out was thinner than planned.
     - minor
     - The input device grew to 1600/1 um.
     - headroom at every corner
     - at least 146 mV
   * - 42
     - Code 4 as the untrimmed code put ss_hot at +26%.
     - minor
     - Code 3 is the untrimmed code.
     - shaper at every corner
     - see the README

Review of the first shaper and the second architecture
------------------------------------------------------

The first shaper was read as netlists and waveforms, and one reviewer with no
part in the revised plan worked its cases by hand before the second shaper was
sized. Each finding below has the run that covers it. The last column gives
what the whole ``signoff run signoff/gercap.toml`` of the second shaper showed
(schematic shaper, extracted core), or the run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - 43
     - sh_int's pole grows with N and cannot be made small within the
       power.
     - fatal as first revised
     - Every off unit puts a 1.05 pF dummy on the units' bus, clamped to
       vss while its unit is on; sh_int's pole is a fixed pole of the
       shape.
     - chain_noise prints the pole at N = 10, 25 and 40, both modes,
       every corner
     - flat over N (17.3 to 18.1 ns in PET and 33.9 to 34.2 ns in CT at
       tt); slower than planned, because the CR still loads s1
       (doc/failures.md); CT gain, return and peaking at ss_hot missed
   * - 44
     - 35 uV of shaper noise at so does not fit 0.45 mW.
     - serious
     - The noise is budgeted by block, CL is 10 pF, and the N = 25 share
       row stands at 14%.
     - chain_noise at N = 10, 25 and 40, both modes, grouped by block
     - 131 uV at so (sh_shape 120, sh_int 55) with the CR of higher
       input impedance and the resistors in series with Cs, 80 uV before
       them; missed, pending
   * - 45
     - s1 falls for a charge, so a non-inverting chain gives a negative
       pulse; a gain of 3.6 overshoots the gain row.
     - serious
     - sh_shape has exactly one inverting stage (M1), with a peak of 0.82
       times s1's step in its block bench; a peak below the rest fails the
       shaper bench.
     - shaper (positive_pulse), headroom prints so's highest level
     - so rises in both modes at every corner; PET gain 1.97 to 2.34
       mV/fC, met at every corner
   * - 46
     - Switching Cs raises the baseline loop's crossover four times in CT;
       a free plate on vss moves s1 by 0.59 V at a change of mode.
     - serious
     - The switched 6 pF joins s1 through a transmission gate, its free
       plate held on vhold in CT; a quarter of the OTA's tail is steered
       into a dummy pair in CT, so the OTA's diode poles stay put.
     - shaper_loop and shaper_loop_ct (baseline loop both modes),
       mode_change at ss_cold and ff_hot
     - baseline loop at least 70.3 deg in both modes, sh_int's loop at
       least 102 deg; so back within 2 mV in 0.10 us
   * - 47
     - CI took 170 CPU-minutes; so_rest ran nine operating points a
       mismatch sample.
     - minor
     - so_rest_sample runs one operating point a sample; the loop bench
       swaps its injections without a reset; the README has each bench's
       CPU time.
     - the README's CPU table, the timed whole run
     - 137 CPU-minutes for the whole run of gercap.toml, since the
       benches reuse their own operating point (161 before); over the 120
       budgeted, pending
   * - 48
     - Every pulse starts with a wrong-sign step of up to 4.3%, which the
       undershoot figure did not see.
     - serious
     - sh_shape has no path that carries the step ahead of its amplifier
       (0.06% in its block bench); a row of at most 1%.
     - shaper prints wrong_sign_pct, both modes, every corner
     - 0.60% at ff_hot and 0.44% at tt in PET, at most 0.13% in CT, since
       800 Ohm in series with every Cs unit moved the zero of Cs and the
       input's gm into the left half plane; 2.2% before it; met
   * - 49
     - chain_noise and so_rest took their operating point from the
       transient fallback.
     - serious
     - The dummy clamp removed thirty floating nodes; the front end's
       nodesets hold the shaper's levels.
     - signoff notes on chain_noise and so_rest
     - no fallback note on those benches in the whole run
   * - 50
     - In CT at ss_cold so rested at 0.29 V and the pulse went negative.
     - serious
     - The mode gain moved into sh_int, and so rests at M1's Vgs whatever
       the mode.
     - shaper, so_rest and shaper_inl_ct at ss_cold in CT
     - so rests at 0.30 V in both modes at ss_cold, every CT pulse is
       positive; so_rest_spread 0 mV
   * - 51
     - Into 50 Ohm at N = 40 out overshot 10.0% at ff_hot.
     - serious
     - The model's array fit carries the bus resistor and the dummies, and
       200 Ohm of rppd went back between the bus and pz.
     - overshoot at every corner and load, model_agreement at every corner
     - overshoot at most 2.3%; model agreement at most 2.15%
   * - 52
     - The datasheet said SIGNOFF PASS with older figures; model agreement
       and pz charge lacked their N and window.
     - minor
     - Latest run's figures, SIGNOFF OPEN, N = 10, the 1 us window and the
       slow tail.
     - none, documents only
     - corrected
