# GERCAP datasheet

GERCAP is one charge-sensitive preamplifier channel for avalanche-photodiode (APD) readout in a preclinical PET/CT scanner, on IHP SG13G2 sg13_lv devices at 1.2 V. A modified telescopic cascode integrates the detector charge on a 1 pF feedback capacitor Cf, and a PMOS feedback transistor Mf discharges it. Mf works in weak inversion, and a slow servo on its gate (vgf) holds its source-drain voltage near 45 mV, so Mf stays linear for any dark current in its range. A source follower drives the feedback pair and a pole-zero network of N copies of the Mf-Cf unit, which share Mf's gate and deliver N times the feedback current into the shaper's input (pz). N is set from 10 to 40 by six static pins through a small decoder, and it also trims the gain from pixel to pixel.

```
 APD + parasitics          csa_core
 in ──┬──[M1 NMOS]─d1─[M4 cascode]─x─┬─[M5 follower]──┬── out ──[N x (mf_unit + pz_switch)]── pz ──► shaper input
      │    M2 PMOS source ▲  M3 load ▲ └─[Rc─Cc]─vss  │                   ▲ en[29:0]
      └──────────[mf_unit: Mf ∥ Cf]◄──────────────────┘             pz_decoder ◄── n[5:0]
                      ▲ vgf, shared with every pole-zero unit
 dark_servo: out - vref → vgf, tail from a replica of Mf     csa_bias: vcas, vbp2, vbp3, vbn6, vref ◄── ibias
```

A negative charge at in makes out rise by about 0.9 mV/fC. Mf returns the charge in about 1 us at 35 nA of dark current. Each pole-zero unit carries the same current as Mf, so the current into pz is N times the feedback current, and the charge it delivers in the 1 us after the charge is close to N times the input charge. A slow tail follows, so the charge delivered keeps growing after the first microsecond, and the whole pulse carries more than N Q.

## Ports

cells/gercap_channel.sym is the channel's xschem symbol. It netlists to the SPICE subcircuit gercap_channel (spice/gercap_channel.spice), and tb/gercap_channel_tb.sch is a testbench schematic with the APD stand-in, the 2 kOhm load and the code pins that you can open in xschem.

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply, vss is the substrate |
| in | analog in | DC near 0.28 V at tt, 0.35 V at ss, 1.08 V, -10 C | detector input, negative charge makes out rise |
| out | analog out | DC = in + 45 mV | CSA output, also the fast timing tap |
| pz | current out | into 50 Ohm to 2 kOhm to vss, or a virtual ground behind at least 50 Ohm | pole-zero output, N times the feedback current |
| ibias | current in | 10 uA into the pin | reference current |
| n[5:0] | static digital in | 10 to 40 | number of pole-zero units, codes below 10 give 10 and codes above 40 give 40 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -10 to 85 C |
| APD | 3.7 pF with 10 to 60 nA of dark current, 1.6 pF of bump, pad and wire capacitance at in |
| Detector capacitance for stability | 2 to 8 pF, plus the 1.6 pF of parasitics |
| pz load | rppd of 50 Ohm to 2 kOhm to vss, or a virtual-ground shaper input behind at least 50 Ohm |
| Supply ramp | 5 us or faster for the power-on bypass of the bias filters |

## Results

Every figure in the table comes from one `signoff run signoff/gercap.toml` of the design as committed, the latest whole run, whose figures the README's table also gives. That run ends in SIGNOFF OPEN: every locked row of the channel is met there, and the items of signoff/pending stay open. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their matching corners. csa_core and mf_unit are simulated from their extracted layouts (capacitance only). The bias, servo, switches and decoder are schematic with estimated wire loads, and the loop benches use a schematic copy of the core with its loop opened. Worst is the worst over the corners and the parameters of the row.

| Figure | Bench | Limit | tt | Worst | Netlist |
|---|---|---|---|---|---|
| ENC estimate, CR-RC 50 ns | noise | at most 650 e- (stretch 450) | 384 e- | 442 e- at ss_hot | extracted core |
| INL of the pz peak, 5 to 100 fC, N = 10 and 40 | inl | at most 2% | 0.11% | 0.54% at ss_cold, N = 10 | extracted core |
| INL, 5 to 150 fC (stretch) | inl | at most 2% | 0.15% | 0.73% at ss_cold, N = 10 | extracted core |
| Rise 10 to 90% at out, 50 fC | rise | at most 15 ns | 5.4 ns | 6.8 ns at ss_hot | extracted core |
| CSA loop phase margin, 2 to 8 pF, N = 10 and 40 | loop | at least 55 deg | 79 deg | 76.7 deg at ff_hot, 2 pF, N = 10 | schematic |
| pz residual 1 us after 50 fC, 10 to 60 nA | residual | at most 3% | 0.66% | 0.89% at ss_cold, 60 nA, N = 40 | extracted core |
| pz residual, 20 mismatch samples | residual | at most 3% | 0.80% at 60 nA, N = 40 | | extracted core |
| Power with ibias | power | at most 2.2 mW | 1.70 mW | | extracted core |
| Charge at pz in the 1 us after the charge over N Q, with the decoder | channel | 0.85 to 1.1 | 0.98 to 0.99 | 0.937 at ff_hot, N = 10 | extracted core |
| Servo phase margin, N = 10, 10 and 60 nA | servo | at least 55 deg | 70 deg | 70 deg at tt, 10 nA | extracted core |
| Start-up to within 2 mV | startup | at most 50 us | 23 us | 35.7 us at ss_hot, 10 nA | extracted core |
| Model pz peak against the transistors, 50 fC at N = 10 | model | at most 5% | 1.4% | 2.15% at ff_hot | model and extracted core |
| Decoder testbench failures, unknown outputs after power-up | logic | 0 | 0, 0 | | model and RTL |
| Decoder setup and hold slack, slow and fast with 5% derate | flow | at least 0 ns | 4.55 ns, 4.20 ns | | routed decoder |
| Decoder routing violations | flow | 0 | 0 | | routed decoder |
| Charge over N Q in the 1 us after the charge, 20 mismatch samples | gain | 0.85 to 1.1 | 0.955 to 1.016 at N = 10 and 40 | | extracted core |
| Mf's drop held by the servo, 20 mismatch samples | servo | 30 to 60 mV | 35.5 to 53.7 mV at 10 and 60 nA | | extracted core |

The ENC is an estimate from `.noise` at out, weighted by a CR-RC shaper with 50 ns peaking in Python and divided by the shaped peak of a unit charge. The rows for pz into 50 Ohm (loop, rise, INL and shaped gain) are in the README with the crossing runs and the change-of-N recovery.

### Curves

Each curve below is made by `make datasheet` (scripts/datasheet_plots.py) from runs of the benches at tt, and each picture names its netlist.

![pz pulse for N = 10, 25 and 40](datasheet_pz_pulse.png)

The pz pulse above its baseline for 50 fC into 2 kOhm peaks at 30.1, 36.3 and 38.6 mV for N = 10, 25 and 40, because the load pole N RL Cf grows with N. One microsecond later 0.14 to 0.47% of the peak remains.

![ENC against detector capacitance](datasheet_enc.png)

The ENC estimate at N = 40 grows from 352 e- at 2 pF to 475 e- at 8 pF, which is above the 450 e- stretch line at that capacitance.

![INL](datasheet_inl.png)

![CSA loop gain](datasheet_loop_gain.png)

The CSA loop crosses over at 66 MHz with 96 degrees of margin at 3.7 pF and N = 40 (schematic core).

![Start-up](datasheet_startup.png)

After the supply ramp, out and pz are within 2 mV of their final levels at 22.9 us with 10 nA of dark current and at 11.9 us with 60 nA.

![Layout of csa_core](csa_core_layout.png)

csa_core is 6209 um2 with one mf_unit of 883 um2. DRC finds no error and LVS matches in `signoff run signoff/csa_core.toml`.

## Front end with the shaper

gercap_frontend adds gercap_shaper behind pz: sh_int integrates the pz current on 8 pF in PET or 2 pF in CT, sh_baseline sinks the units' DC and holds s1's rest, and sh_shape shapes s1 into a unipolar pulse at so for a comparator (200 fF). The shaper is a first cut on the schematic, and several of its own rows are missed. The README lists every row with its best figure, and the causes are in doc/failures.md.

| Port | Direction | Range | Function |
|---|---|---|---|
| so | analog out | rest 0.22 V at tt, 0.13 to 0.30 V over the corners | shaped output, rises for a charge |
| tp[2:0] | static digital in | 0 or vdd | peaking trim, 7% of every shaping capacitor a step, code 3 untrimmed |
| mode | static digital in | 0 or vdd | 0 is PET (Cs = 8 pF), 1 is CT (Cs = 2 pF) |

![Shaped pulses at so](datasheet_shaped_pulses.png)

The pulses come from `signoff sim signoff/gercap.toml shaper --corner tt --samples 0` (schematic shaper, extracted core). At N = 25 and 20 fC, PET gives 2.34 mV/fC and peaks 45.3 ns after the charge, CT 6.79 mV/fC at 50.8 ns, and the peak follows N within 0.93% (PET) and 0.40% (CT). sh_int's pole is 17.6 ns in PET and 34.0 ns in CT at tt (chain_noise's AC run at N = 25); CT's slower pole leaves a longer tail, 0.59% of the peak 250 ns after the charge. Every pulse starts with a wrong-sign step below 0.6% of its peak.

The trim search (bench trim, whole sign-off run) picked these codes for 50 ns at N = 25:

| Corner | PET code, peaking | CT code, peaking | Untrimmed (code 3), PET / CT |
|---|---|---|---|
| tt | 5, 49.3 ns | 3, 50.8 ns | 45.3 / 50.8 ns |
| ss_cold | 2, 49.5 ns | 0, 50.7 ns | 52.0 / 59.0 ns |
| ss_hot | 0, 51.7 ns | 0, 56.4 ns | 59.2 / 65.0 ns |
| ff_hot | 6, 50.7 ns | 5, 50.8 ns | 45.5 / 47.1 ns |

In CT at ss_hot even code 0 stays above 52.5 ns, because the trim scales only sh_shape's capacitors and not sh_int's pole. At the crossings (doc/crossings.md) the longest code reaches only 41.6 ns in PET at fast, 1.32 V and -10 C, and code 0 gives 55.8 ns in CT at fast with wcs passives, 1.32 V and 85 C.

Chain ENC at so (.noise at so integrated from 1 kHz to 10 GHz and divided by the peak for 5 fC, an estimate, APD 3.7 pF with 35 nA), from the whole sign-off run:

| N | PET at tt | CT at tt | Worst over the corners |
|---|---|---|---|
| 10 | 974 e- | 583 e- | 1202 e- (ss_hot, PET) |
| 25 | 509 e- | 395 e- | 609 e- (ss_hot, PET) |
| 40 | 422 e- | 366 e- | 496 e- (ss_hot, PET) |

The shaper's own devices give 131 uV rms at so in PET at tt (sh_shape 118 uV, sh_int 55 uV), against the 45 uV budgeted, so in PET the chain stays above the CSA's own 384 e- (its CR-RC estimate) at every N. The power of the front end is 2.16 mW at tt, of which the shaper takes 0.465 mW.

## Operating points

doc/op_points.md gives the operating point of every device of the amplifier, the follower, Mf and the servo's output devices (current, Vgs, Vth, Vds, Vdsat and region) at ss, 1.08 V and -10 C beside tt, from `make op-points` on the schematic netlists. At the slow cold corner the stack fits as follows. M1 runs at 0.84 mA with Vgs = 0.35 V, 124 mV above its Vdsat. M3, the cascode load, keeps 67 mV above its Vdsat, the least of the stack. Mf carries 35 nA in weak inversion with 41 mV across it, and the servo's mirror device on vgf keeps 17 mV above its Vdsat with vgf at 114 mV.

## Changes from the 1.8 V design

The topology is the modified telescopic cascode of *Design of a low-noise charge preamplifier for a PET/CT scanner in 0.18 um CMOS* (K. M.-C. Koua, Université de Sherbrooke, 2010), section 3.3.4, at 1.8 V. At 1.2 V and 1.08 V at the slow corner about a third of the headroom is gone, and these changes follow from it.

| Item | 1.8 V design (thesis section) | GERCAP | Why |
|---|---|---|---|
| Cf and gain | 536 fF, 1.86 mV/fC (4.2) | 1 pF, 0.9 mV/fC | out must swing for 150 fC in less headroom |
| Mf | 0.3/1.2 um in strong inversion, gate at 0 V (4.3) | 60/0.3 um in weak inversion, gate driven by a servo | with 1.2 V there is no gate drive left for strong inversion, and a fixed gate would let out drift with the dark current |
| Dark-current bias | none | dark_servo holds Mf's drop near 45 mV | keeps Mf linear from 10 to 60 nA at every corner |
| Current split of M2 and M3 | 90/10 (4.5.2) | 70/30, M2 degenerated with 150 Ohm | M4 must not cut off when a 1 ns edge steps M1's current |
| Input device | NMOS, 620/0.4 um (4.4, 4.5.2) | NMOS, 600/0.5 um in 30 fingers | SG13G2's long-channel NMOS has a low threshold, so the NMOS stack still fits 1.08 V |
| Follower | M5 150/0.4 um, gain 0.82 (4.6) | M5 300/0.5 um at 0.25 mA | drives 40 pF of unit capacitors at N = 40 into 50 Ohm within the rise limit |
| Bias lines | RC-filtered (3.3.4) | filtered below 250 kHz and bypassed for 5 to 10 us at power-up | start-up within 50 us without the filters' noise |

## Using the channel

**Dark current.** The servo holds Mf's drop between 36 and 49 mV for dark currents from 3 to 200 nA at the four corners (servo bench at 3, 5, 100 and 200 nA, extracted core), with at least 62 degrees of servo margin. The specified range is 10 to 60 nA. At 200 nA vgf falls to 68 mV at the slow cold corner, which is the end of the servo's output range there.

**DC current into the shaper.** The units are saturated and each carries about 1.3 times the dark current, so pz sources N times that into the shaper's input. The model bench's fit at tt gives 45 nA a unit at 35 nA of dark current, 0.45 uA at N = 10 and 1.8 uA at N = 40. In the start-up runs at tt with N = 40, pz settles at 1.1 mV into 2 kOhm at 10 nA (0.55 uA) and at 6.2 mV at 60 nA (3.1 uA). A shaper with a DC-coupled input must take about 3 uA at N = 40 and 60 nA. These figures were taken at tt only.

**Change of N.** After the pins change, out and vgf are back within 2 mV in 15 to 22 us for N from 10 to 40 and in 29 to 50 us for N from 40 to 10 at 10 nA, and in 7 to 14 us at 60 nA (start-up deck with the pins switched 70 us after power-up, four corners, extracted core). Set N before use, or allow 50 us after a change.

**Count rate.** At 1 Mcps of 50 fC pulses, out's baseline stays within 1.1 mV of its rest level, vgf moves by 25 mV and the pz peaks spread by 3.3%. At the 10 Mcps that a CT channel meets, trains of 5.8 fC pulses (a 60 keV X-ray on the scale of 50 fC at 511 keV) move vgf by 33 mV and out's baseline by less than 1 mV, and the peaks spread by 19%, mostly from pile-up on the 20 ns pole of N = 10 into 2 kOhm. These are model results (doc/model_records.md), with the first 12 us of a 1 Mcps train checked against the transistors within 1.5%. The mean current in Mf is then 93 nA, inside the 200 nA up to which the servo was checked on the transistors. 50 fC pulses at 10 Mcps would need 535 nA, beyond that check.

**Pile-up.** Two 50 fC pulses 100 ns apart are read within 1% of a single pulse into 2 kOhm at N = 10. At 50 ns the second reads 5% low, and at 20 ns 15% low. These are model results, checked against the transistors at 100 ns.

**pz load.** pz may see 50 Ohm to 2 kOhm to vss. N trims the delivered charge at any of these loads. Because every off unit puts a dummy on the units' bus, pz sees the capacitance of 40 units at every N, so N trims the shaped peak only when the load's pole (about 40 RL Cf) is well below the shaping time. A shaper that should see the gain change with N must present a low-impedance input (50 Ohm gives about 2 ns). Into 2 kOhm the pz pulse has a pole of about 96 ns at every N, and the 50 fC pz peak at N = 10 falls to about 9 mV in the model bench's runs at tt.

## Model

doc/model.md gives the real-number model's equations and the block runs that its parameters come from. In the model bench (extracted core) the model's 50 fC pz peak at N = 10 is within 0.89 to 2.15% of the whole channel's at the four corners, 1.4% at tt and 2.15% at ff_hot. The model bench compares no other N.
