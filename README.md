# GERCAP

GERCAP is one charge-sensitive preamplifier channel for avalanche-photodiode readout in a preclinical PET/CT scanner, on IHP SG13G2 at 1.2 V. A modified telescopic cascode integrates the detector charge on a 1 pF feedback capacitor Cf. A PMOS feedback transistor Mf discharges Cf, and a slow servo holds Mf in its linear region whatever the APD dark current. A source follower drives the feedback pair and a pole-zero network of N copies of the Mf-Cf unit, which share Mf's gate and deliver N times the feedback current to the shaper input (pz). N is set from 10 to 40 by six static pins through a small decoder, and it also trims the gain from pixel to pixel.

The topology follows the 1.8 V design of *Design of a low-noise charge preamplifier for a PET/CT scanner in 0.18 um CMOS* (K. M.-C. Koua, Université de Sherbrooke, 2010, sections 3.3.4 and 4.3 to 4.7), moved to sg13_lv devices at 1.2 V.

```
 APD + parasitics          csa_core
 in ──┬──[M1 NMOS]─d1─[M4 cascode]─x─┬─[M5 follower]──┬── out ──[N x (mf_unit + pz_switch)]── pz ──► shaper input
      │    M2 PMOS source ▲  M3 load ▲ └─[Rc─Cc]─vss  │                   ▲ en[29:0]
      └──────────[mf_unit: Mf ∥ Cf]◄──────────────────┘             pz_decoder ◄── n[5:0]
                      ▲ vgf, shared with every pole-zero unit
 dark_servo: out - vref → vgf          csa_bias: vcas, vbp2, vbp3, vbn6 (RC-filtered), vref ◄── ibias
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

Every figure below comes from the `signoff run signoff/gercap.toml` made before the core was drawn, on the schematic netlists of the leaf cells, with estimated wire loads on in, x, out, vgf and pz. Nothing in this table is extracted, and no figure comes from the model. The figures on the drawn core follow in the next section. Worst means the worst over the corners tt, ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C) and over the parameters of each row.

| Row | Bench | Limit | tt | Worst | Where |
|---|---|---|---|---|---|
| ENC estimate, CR-RC 50 ns | noise | at most 650 e- (stretch 450) | 394 e- | 454 e- | ss_hot |
| INL, 5 to 100 fC, N = 10 and 40 | inl | at most 2% | 0.09% | 0.53% | ss_cold, N = 40 |
| INL, 5 to 150 fC (stretch) | inl | at most 2% | 0.09% | 0.87% | ss_cold, N = 40 |
| Rise 10 to 90% at out, 50 fC | rise | at most 15 ns | 5.7 ns | 7.2 ns | ss_hot |
| Loop phase margin, 2 to 8 pF | loop | at least 55 deg | 97 deg | 94 deg | ff_hot, 2 pF |
| pz residual at 1 us, 10 to 60 nA | residual | at most 3% | 0.43% | 0.70% | ss_cold, 35 nA, N = 40 |
| pz residual, 20 mismatch samples | residual | at most 3% | 0.50% | 0.50% | tt, 60 nA, N = 40 |
| Power with ibias | power | at most 2.2 mW | 1.63 mW | | |
| Charge over N Q, with the decoder | channel | 0.85 to 1.1 | 0.96 to 0.98 | 0.92 | ff_hot, N = 40 |
| Servo phase margin, 10 and 60 nA | servo | at least 55 deg | 60 deg | 60 deg | tt, 10 nA |
| Start-up to within 2 mV | startup | at most 50 us | 33 us | 48.9 us | ss_hot, 10 nA |
| Decoder testbench failures, unknown outputs | logic | 0 | 0 | | |
| Loop phase margin, pz into 50 Ohm, N = 40 | loop_low_load | at least 55 deg | 71 deg | 69 deg | ff_hot, 2 pF |
| Rise, pz into 50 Ohm, N = 40 | rise_low_load | at most 15 ns | 8.0 ns | 10.5 ns | ss_hot |
| INL, pz into 50 Ohm, N = 40 | inl_low_load | at most 2% | 0.38% | 0.93% | ff_hot |
| Shaped peak over N Q, pz into 50 Ohm | channel_low_load | 0.85 to 1.1 | 0.94 | 0.91 | ff_hot, N = 10 |

The ENC is an estimate from `.noise` at out, weighted by a CR-RC shaper in Python and divided by the peak of the shaped response to a unit charge, which is taken from the complex transimpedance. Its row comes from `signoff sim signoff/gercap.toml noise` at each corner, run when that peak replaced the gain at the shaper's centre frequency, and it misses the stretch goal of 450 e- at ss_hot. The model agreement row and the decoder's OpenROAD rows are not built yet and stand in signoff/pending, together with the fault that needs the model.

The start-up time at ss_hot and 10 nA has only 1.1 us of margin. It is set by the servo, whose speed is bounded by its phase margin at 10 nA, and by the 4 us bias filters.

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
| scripts/ | ENC estimate, pulse and loop-gain measurements, decoder builds |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

MOS junction areas and perimeters are left to the PDK's model, which computes them from w and ng when none are given. The enables reach the pole-zero units active high through a two-inverter buffer, so an asserted enable turns its unit on.

## Testbenches

Every bench feeds the channel from a 10 uA ibias drawn from vdd. The APD is 3.7 pF with its dark current and full shot noise (2qI, forced through a diode so that it does not move with temperature) beside 1.6 pF of bump, pad and wire capacitance. Charge is injected as a negative step through 1 pF from a 50 Ohm source with 1 ns edges. pz is loaded by 2 kOhm of rppd to vss, and every pz figure is taken above its pre-pulse baseline. Each bench prints the dark current it used. The decoder runs through d_cosim only in transient benches, because d_cosim does not act at the operating point. Operating-point, AC and noise benches, and the residual bench that runs from its operating point, set the enables from N directly.

CPU time of one run at the typical corner, measured on this machine with one ngspice thread, including the Python measurement:

| Bench | Analysis | Runs at tt | CPU time per run |
|---|---|---|---|
| noise | .noise and .ac, N = 40 | 1 | 3.0 s |
| rise | transient 320 ns, N = 40 | 1 | 4.1 s |
| loop | double-injection AC loop gain | 6 | 2.9 s |
| servo | operating point, servo loop gain | 2 | 3.6 s |
| inl | transient 12 us, six pulses 2 us apart | 2 | 9.5 s |
| residual | transient 1.12 us from the operating point | 6, and 80 mismatch samples | 3.6 s |
| power | transient 2 us, idle | 1 | 2.5 s |
| channel | transient 2.3 us with the decoder | 3 | 6.1 s |
| startup | supply ramp, transient 100 us with the decoder | 2 | 7.8 s |
| loop_low_load, rise_low_load, inl_low_load, channel_low_load | as above, pz into 50 Ohm | 3, 1, 1, 3 | 2.7, 4.0, 10.5, 6.4 s |
| logic | Icarus, all 64 codes | 1 | 0.9 s |

A whole `signoff run` took 11.5 CPU-minutes (1.6 minutes on 8 cores), and the whole CI script on a clean clone 18 CPU-minutes (2.7 minutes on 8 cores).
