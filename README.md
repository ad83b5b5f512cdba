# GERCAP

GERCAP is one charge-sensitive preamplifier channel for avalanche-photodiode readout in a preclinical PET/CT scanner, on IHP SG13G2 at 1.2 V. A modified telescopic cascode integrates the detector charge on a 1 pF feedback capacitor Cf. A PMOS feedback transistor Mf discharges Cf, and a slow servo holds Mf in its linear region whatever the APD dark current. The servo's gain follows the dark current through a replica of Mf, which also speeds up its approach at power-up. A source follower drives the feedback pair and a pole-zero network of N copies of the Mf-Cf unit, which share Mf's gate and deliver N times the feedback current to the shaper input (pz). N is set from 10 to 40 by six static pins through a small decoder, and it also trims the gain from pixel to pixel.

The topology follows the 1.8 V design of *Design of a low-noise charge preamplifier for a PET/CT scanner in 0.18 um CMOS* (K. M.-C. Koua, Université de Sherbrooke, 2010, sections 3.3.4 and 4.3 to 4.7), moved to sg13_lv devices at 1.2 V.

```
 APD + parasitics          csa_core
 in ──┬──[M1 NMOS]─d1─[M4 cascode]─x─┬─[M5 follower]──┬── out ──[N x (mf_unit + pz_switch)]── pz ──► shaper input
      │    M2 PMOS source ▲  M3 load ▲ └─[Rc─Cc]─vss  │                   ▲ en[29:0]
      └──────────[mf_unit: Mf ∥ Cf]◄──────────────────┘             pz_decoder ◄── n[5:0]
                      ▲ vgf, shared with every pole-zero unit
 dark_servo: out - vref → vgf, tail from a replica of Mf     csa_bias: vcas, vbp2, vbp3, vbn6 (RC-filtered, bypassed at power-up), vref ◄── ibias
```

## Ports of gercap_channel

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply, vss is the substrate |
| in | analog in | DC near 0.28 V at tt | detector input, negative charge makes out rise |
| out | analog out | DC = in + 45 mV | CSA output, 0.89 mV/fC at tt, also the fast timing tap |
| pz | current out | 50 Ohm to 2 kOhm to vss, or a virtual ground behind at least 50 Ohm | pole-zero output, N times the feedback current |
| ibias | current in | 10 uA into the pin | reference current |
| n[5:0] | static digital in | 10 to 40 | number of pole-zero units, other codes are clamped |

The units run saturated, so the pz level does not matter as long as it stays below about 0.2 V. N trims the delivered charge at any allowed load. It trims the shaped peak only when N RL Cf is well below the shaping time, so a shaper that should see the gain change with N must present a low-impedance input (50 Ohm gives N RL Cf = 2 ns at N = 40). Into 2 kOhm the pulse stretches to 80 ns at N = 40 and the 50 ns shaped peak grows far less than N.

## Results

Every figure below comes from one `signoff run signoff/gercap.toml` of the design as committed, except the pixel-gain row, which comes from `signoff sim signoff/gercap.toml gain --corner tt` after its bench was mended. csa_core and mf_unit are simulated from their extracted layouts (capacitance only), so every row on the core and the 40 units is extracted. The bias, the servo, the switches and the decoder are schematic, with estimated wire loads on vgf and pz. The loop benches are the exception: they open the loop in csa_core_open, a copy of the core's schematic, so their rows are schematic with estimated wire loads. No figure comes from the model. Worst means the worst over the corners tt, ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C) and over the parameters of each row.

| Row | Bench | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|---|
| ENC estimate, CR-RC 50 ns | noise | at most 650 e- (stretch 450) | 394 e- | 454 e- | ss_hot | extracted core |
| INL, 5 to 100 fC, N = 10 and 40 | inl | at most 2% | 0.08% | 0.47% | ss_cold, N = 40 | extracted core |
| INL, 5 to 150 fC (stretch) | inl | at most 2% | 0.09% | 0.77% | ss_cold, N = 10 | extracted core |
| Rise 10 to 90% at out, 50 fC | rise | at most 15 ns | 5.6 ns | 7.1 ns | ss_hot | extracted core |
| Loop phase margin, 2 to 8 pF | loop | at least 55 deg | 95 deg | 92 deg | ff_hot, 2 pF | schematic |
| pz residual at 1 us, 10 to 60 nA | residual | at most 3% | 0.62% | 0.83% | ss_cold, 60 nA, N = 40 | extracted core |
| pz residual, 20 mismatch samples | residual | at most 3% | 0.76% | 0.76% | tt, 60 nA, N = 40 | extracted core |
| Power with ibias | power | at most 2.2 mW | 1.63 mW | | | extracted core |
| Charge over N Q, with the decoder | channel | 0.85 to 1.1 | 0.99 | 0.95 | ff_hot, N = 10 | extracted core |
| Servo phase margin, 10 and 60 nA | servo | at least 55 deg | 69 deg | 69 deg | tt, 10 nA | extracted core |
| Start-up to within 2 mV | startup | at most 50 us | 20 us | 38.4 us | ss_cold, 10 nA | extracted core |
| Decoder testbench failures, unknown outputs | logic | 0 | 0 | | | |
| Loop phase margin, pz into 50 Ohm, N = 40 | loop_low_load | at least 55 deg | 71 deg | 68 deg | ff_hot, 2 pF | schematic |
| Rise, pz into 50 Ohm, N = 40 | rise_low_load | at most 15 ns | 7.9 ns | 10.5 ns | ss_hot | extracted core |
| INL, pz into 50 Ohm, N = 40 | inl_low_load | at most 2% | 0.45% | 0.83% | ff_hot | extracted core |
| Shaped peak over N Q, pz into 50 Ohm | channel_low_load | 0.85 to 1.1 | 0.93 | 0.90 | ff_hot, N = 10 | extracted core |
| Spread of out before the channel's pulse | channel, channel_low_load | at most 2 mV | 0.001 mV | 0.13 mV | ss_cold, N = 40 | extracted core |
| Charge over N Q, 20 mismatch samples | gain | 0.85 to 1.1 | 0.964 to 1.022 | | tt, N = 10 and 40 | extracted core |
| Mf's drop held by the servo, 20 mismatch samples | servo | 30 to 60 mV | 39.0 to 55.6 mV | | tt, 10 and 60 nA | extracted core |

The ENC is an estimate from `.noise` at out, weighted by a CR-RC shaper in Python and divided by the peak of the shaped response to a unit charge, which is taken from the complex transimpedance. It misses the stretch goal of 450 e- at ss_hot by 4 e-, on the extracted core as on the schematic, because the corrected estimate reads 3% above the old one. Source degeneration of M2 is the lever: 200 Ohm of rppd in M2's source, with 14 kOhm in its diode's, gave 439 e- at ss_hot and 382 e- at tt in a trial run on the schematic core. It needs a resistor in the drawn core and is not built yet, so the stretch row is printed as missed. It gates nothing.

The pixel-to-pixel gain under mismatch (charge delivered over N Q, 20 fixed-seed samples at tt) spreads with a standard deviation of 1.2% at N = 10 and 1.1% at N = 40, from 0.964 to 1.022. Mf's drop spreads with a standard deviation of 4.6 mV around 45 mV at 10 nA and 48 mV at 60 nA, from 39.0 to 55.6 mV, which is mostly the offset of the servo pair and of the vref replica. The model agreement row and the decoder's OpenROAD rows are not built yet and stand in signoff/pending, together with the fault that needs the model.

### Servo and start-up

The servo's tail current is 12 times the current of a replica of Mf (MR in dark_servo) whose source sits on vref and whose gate is vgf, so it carries what Mf would carry in saturation at the servo's target, about 1.2 times the dark current. The servo's gm therefore follows the dark current as Mf's pole does, and its crossover stays near the same fraction of that pole from 10 to 60 nA, at every temperature. While vgf is far below its target at power-up, the replica current and the tail grow exponentially, up to a cap near 0.5 uA set by ML. A power-on circuit in csa_bias (CP, MD and two inverters) closes four NMOS switches across the 500 kOhm bias filters for the first 5 to 10 us after the supply ramp, so the bias lines settle in about 3 us and the filters are untouched afterwards.

The design's own targets are at least 65 degrees of servo margin and at most 40 us of start-up at every corner and crossing, at 10 and 60 nA. At the four corners the margin is 69 to 73 degrees at 10 nA and 82 to 85 degrees at 60 nA, and start-up takes at most 38.4 us (ss_cold, 10 nA). At the crossings (doc/crossings.md, schematic core) the margin is at least 66.3 degrees, and start-up takes at most 40.3 us, at fast transistors with wcs passives, 1.32 V and 85 C and 10 nA, so the start-up target is missed by 0.3 us there. A larger servo gain would shorten it, but the margin at that crossing is already down to 66.3 degrees, and a servo that acts harder during each pulse raised the pole-zero residual above 3% in an earlier trial (doc/failures.md).

The time to recover from a change of N is given with the review of the servo in doc/design_review.rst. The channel benches start from a supply ramp with N on the pins and inject 40 us later, after start-up has settled.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the locked corners do not combine (fast transistors at 1.08 V and 85 C and at 1.32 V and -10 C, slow transistors with bcs passives at 1.08 V and -10 C, fast transistors with wcs passives at 1.32 V and 85 C) and writes doc/crossings.md. It is not part of CI. Its last run, on the schematic core before the layout was merged, met every locked row there. The worst figures were ENC 446 e- (fast, 1.08 V, 85 C), INL 0.68% and inl_150 1.22% (slow with bcs passives, cold), pz residual 0.78% and start-up 40.3 us (fast with wcs passives, 1.32 V, 85 C).

## Layout of the core

csa_core holds M1 to M6, Rc, Cc and one mf_unit, the same cell that every pole-zero unit uses. layout/csa_core.tcl draws both cells with the PDK's Magic device generators. The NMOS transistors stand in a row on the vss rail, each in its own substrate ring, and M1's 30 fingers have a dummy finger tied to vss at each end. M2 and M3 stand above them in n-well rings on the vdd rail. mf_unit sits over M1, so that in runs about 4 um from M1's gates to Mf's drains, and out reaches Cf's bottom plate on Metal5 from the other side. Cc and Rc close the row at the right.

![Layout of csa_core](doc/csa_core_layout.png)

| Figure | Value | Run |
|---|---|---|
| DRC errors, kit's KLayout decks | 0 in csa_core and mf_unit | `signoff run signoff/csa_core.toml --only drc,lvs,pex` |
| LVS | both cells match | same run |
| Area | csa_core 6209 um², mf_unit 883 um² | same run |
| Wiring capacitance, extracted | csa_core 387 fF (in 94, x 63, out 97 fF), mf_unit 32 fF | same run |
| Rise 10 to 90% at tt, extracted | 5.56 ns (5.50 ns on the schematic without wire loads) | `signoff sim signoff/csa_core.toml rise --corner tt` |
| ENC estimate at tt, extracted | 381 e- (377 e- on the schematic without wire loads) | `signoff sim signoff/gercap.toml noise --corner tt` |
| Rise, extracted, at most 15 ns | 5.56 ns at tt, 5.63 at ss_cold, 7.10 at ss_hot, 5.64 at ff_hot | `signoff run signoff/csa_core.toml`, SIGNOFF PASS in 56 CPU-seconds |
| Planted layout fault (d1 via missing) | caught by LVS of csa_core | same run |

signoff/gercap.toml simulates every channel row on the extracted csa_core and mf_unit. The loop benches are the exception, because the drawn cell closes the CSA loop inside. They use csa_core_open, which the Makefile derives from the core's schematic netlist with the feedback unit's source on a port of its own, so the phase-margin rows are met on the schematic with estimated wire loads.

## Using it

You need ngspice 45 with d_cosim and its Icarus shim, xschem, Magic, KLayout, Icarus Verilog 13, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff`, which runs every bench at every corner and judges the rows. Only a run whose last line is SIGNOFF PASS is signed off. The current first cut ends in SIGNOFF OPEN, because the rows in signoff/pending are not met yet.

Run the channel at the typical corner and print its main figures:

    make demo

Pass the tests (pytest on the measurement scripts, then `signoff run` on each configuration in signoff/):

    make check

`make netlists` writes the leaf netlists from the xschem schematics in cells/ into build/xschem/, `make layout` draws csa_core and mf_unit into build/layout/, and `make logic` compiles the decoder for d_cosim. `make picture` renders the core's layout into doc/csa_core_layout.png. `signoff sim signoff/gercap.toml BENCH --corner tt` runs one bench at one corner.

## Design files

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: csa_core, csa_bias, mf_unit, pz_switch, dark_servo |
| spice/ | pz_array (10 fixed and 30 switched units, each written out), gercap_analog, gercap_channel, and the decoder's co-simulation wrapper |
| layout/ | Magic script of csa_core and mf_unit, the EXTBlock fix for its GDS and the picture script |
| rtl/ | pz_decoder in SystemVerilog |
| tb/ | the decoder's self-checking Icarus testbench |
| benches/ | ngspice testbenches and the shared fixture (APD model, injection, loads, code pins) |
| scripts/ | ENC estimate, pulse and loop-gain measurements, decoder builds, crossing runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, crossing runs and the core's layout picture |

MOS junction areas and perimeters are left to the PDK's model, which computes them from w and ng when none are given. The enables reach the pole-zero units active high through a two-inverter buffer, so an asserted enable turns its unit on.

## Testbenches

Every bench feeds the channel from a 10 uA ibias drawn from vdd. The APD is 3.7 pF with its dark current and full shot noise (2qI, forced through a diode so that it does not move with temperature) beside 1.6 pF of bump, pad and wire capacitance. Charge is injected as a negative step through 1 pF from a 50 Ohm source with 1 ns edges. pz is loaded by 2 kOhm of rppd to vss, and every pz figure is taken above its pre-pulse baseline. Each bench prints the dark current it used. The decoder runs through d_cosim only in transient benches that start from a supply ramp (channel, channel_low_load and startup), because d_cosim does not act at the operating point. The channel benches inject 40 us after the ramp and print out's spread over the 10 us before the pulse. Operating-point, AC and noise benches, and the transient benches that run from their operating point, set the enables from N directly. They start from nodesets of the bias's own solution and stop with an error when the supply current at the operating point lies outside 0.8 to 2.5 mA (1.36 mA at tt), so a non-physical operating point gives no figure instead of a wrong one.

CPU time of the runs of each bench at the typical corner, measured with `signoff sim ... --corner tt --samples 0` on this machine with one ngspice thread a run, including the extraction of the core and the Python measurement:

| Bench | Analysis | Runs at tt | CPU time per run |
|---|---|---|---|
| noise | .noise and .ac, N = 40 | 1 | 9.7 s |
| rise | transient 320 ns, N = 40 | 1 | 10.6 s |
| loop | double-injection AC loop gain | 6 | 3.2 s |
| servo | operating point, servo loop gain | 2, and 40 mismatch samples | 4.2 s |
| inl | transient 12 us, six pulses 2 us apart | 2 | 19.3 s |
| residual | transient 1.12 us from the operating point | 6, and 80 mismatch samples | 6.0 s |
| gain | transient 1.35 us from the operating point | 40 mismatch samples | 6.9 s |
| power | transient 2 us, idle | 1 | 7.7 s |
| channel | supply ramp, transient 41.1 us with the decoder | 3 | 33.5 s |
| startup | supply ramp, transient 100 us with the decoder | 2 | 16.9 s |
| loop_low_load, rise_low_load, inl_low_load, channel_low_load | as above, pz into 50 Ohm | 3, 1, 1, 3 | 3.5, 8.4, 21.0, 32.5 s |
| logic | Icarus, all 64 codes | 1 | 0.9 s |

A whole `signoff run signoff/gercap.toml` took 39.5 CPU-minutes (6.7 minutes on 8 cores), and `signoff run signoff/csa_core.toml` 0.9 CPU-minutes, within the 60 CPU-minutes that keep CI near 30 minutes on a 2-core machine.
