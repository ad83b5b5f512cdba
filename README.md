# GERCAP

GERCAP is one charge-sensitive preamplifier channel for avalanche-photodiode readout in a preclinical PET/CT scanner, on IHP SG13G2 at 1.2 V. A modified telescopic cascode integrates the detector charge on a 1 pF feedback capacitor Cf. A PMOS feedback transistor Mf discharges Cf, and a slow servo holds Mf in its linear region whatever the APD dark current. The servo's gain follows the dark current through a replica of Mf, which also speeds up its approach at power-up. A source follower drives the feedback pair and a pole-zero network of N copies of the Mf-Cf unit, which share Mf's gate and deliver N times the feedback current to the shaper input (pz). N is set from 10 to 40 by six static pins through a small decoder, and it also trims the gain from pixel to pixel.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions, results, main curves, operating points at the slow cold corner and what a user of the channel meets in a scanner. The topology follows the 1.8 V design of *Design of a low-noise charge preamplifier for a PET/CT scanner in 0.18 um CMOS* (K. M.-C. Koua, Université de Sherbrooke, 2010, sections 3.3.4 and 4.3 to 4.7), moved to sg13_lv devices at 1.2 V.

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

The units run saturated, so the pz level does not matter as long as it stays below about 0.2 V. N trims the delivered charge at any allowed load, and in the 1 us after the charge that charge is close to N Q. A slow tail follows, so the charge delivered keeps growing after the first microsecond, and the whole pulse carries more than N Q. Because every off unit puts a dummy on the units' bus, pz sees the capacitance of 40 units at every N, so N trims the shaped peak only when the load's pole (about 40 RL Cf) is well below the shaping time. A shaper that should see the gain change with N must present a low-impedance input (50 Ohm gives about 2 ns). Into 2 kOhm the pz pulse has a pole of about 96 ns at every N, and the 50 fC pz peak at N = 10 falls to about 9 mV in the model bench's runs at tt.

## Results

Every worst-case figure below comes from one `signoff run signoff/gercap.toml` of the design as committed (137 CPU-minutes with its planted faults and the shaper's benches, 20 minutes on 8 cores), and the tt figures from `signoff sim` runs of the same netlists. The dummies and the 200 Ohm isolation resistor on the units' bus are in every run. csa_core and mf_unit are simulated from their extracted layouts (capacitance only), so every row on the core and the 40 units is extracted. The bias, the servo, the switches and the decoder are schematic, with estimated wire loads on vgf and pz. The loop benches are the exception: they open the loop in csa_core_open, a copy of the core's schematic, so their rows are schematic with estimated wire loads. The model agreement row compares the real-number model with the transistors, and the decoder's rows come from its Icarus testbench through the model and from its routed layout. Worst means the worst over the corners tt, ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C) and over the parameters of each row.

| Row | Bench | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|---|
| ENC estimate, CR-RC 50 ns | noise | at most 650 e- (stretch 450) | 384 e- | 442 e- | ss_hot | extracted core |
| INL, 5 to 100 fC, N = 10 and 40 | inl | at most 2% | 0.11% | 0.54% | ss_cold, N = 10 | extracted core |
| INL, 5 to 150 fC (stretch) | inl | at most 2% | 0.15% | 0.73% | ss_cold, N = 10 | extracted core |
| Rise 10 to 90% at out, 50 fC | rise | at most 15 ns | 5.4 ns | 6.8 ns | ss_hot | extracted core |
| Loop phase margin, 2 to 8 pF | loop | at least 55 deg | 79 deg | 76.7 deg | ff_hot, 2 pF, N = 10 | schematic |
| pz residual at 1 us, 10 to 60 nA | residual | at most 3% | 0.66% | 0.89% | ss_cold, 60 nA, N = 40 | extracted core |
| pz residual, 20 mismatch samples | residual | at most 3% | 0.80% | 0.80% | tt, 60 nA, N = 40 | extracted core |
| Power with ibias | power | at most 2.2 mW | 1.70 mW | | | extracted core |
| Charge over N Q in the 1 us after the charge, with the decoder | channel | 0.85 to 1.1 | 0.98 to 0.99 | 0.937 | ff_hot, N = 10 | extracted core |
| Servo phase margin, N = 10, 10 and 60 nA | servo | at least 55 deg | 70 deg | 70 deg | tt, 10 nA | extracted core |
| Start-up to within 2 mV | startup | at most 50 us | 23 us | 35.7 us | ss_hot, 10 nA | extracted core |
| Model pz peak against the transistors, 50 fC at N = 10 | model | at most 5% | 1.4% | 2.15% | ff_hot | model and extracted core |
| Decoder testbench through the model: failures, unknown outputs | logic | 0 | 0, 0 | | | RTL and model |
| Decoder setup and hold slack, 5% derate | flow | at least 0 ns | 4.55 ns, 4.20 ns | | slow, fast | routed decoder |
| Decoder routing violations | flow | 0 | 0 | | | routed decoder |
| Loop phase margin, pz into 50 Ohm, N = 40 | loop_low_load | at least 55 deg | 93 deg | 91.7 deg | ff_hot, 8 pF | schematic |
| Rise, pz into 50 Ohm, N = 40 | rise_low_load | at most 15 ns | 7.0 ns | 9.2 ns | ss_hot | extracted core |
| INL, pz into 50 Ohm, N = 40 | inl_low_load | at most 2% | 0.14% | 0.60% | ss_cold | extracted core |
| Shaped peak over N Q, pz into 50 Ohm | channel_low_load | 0.85 to 1.1 | 0.91 | 0.877 | ss_cold, N = 10 | extracted core |
| Servo phase margin, N = 40 | servo_n40 | at least 55 deg | 73 deg | 73 deg | tt, 10 nA | extracted core |
| Spread of out before the channel's pulse | channel, channel_low_load | at most 2 mV | 0.009 mV | 0.36 mV | ss_hot, N = 40 | extracted core |
| Charge over N Q in the 1 us after the charge, 20 mismatch samples | gain | 0.85 to 1.1 | 0.955 to 1.016 | | tt, N = 10 and 40 | extracted core |
| Mf's drop held by the servo, 20 mismatch samples | servo | 30 to 60 mV | 35.5 to 53.7 mV | | tt, 10 and 60 nA | extracted core |

The ENC is an estimate from `.noise` at out, weighted by a CR-RC shaper in Python and divided by the peak of the shaped response to a unit charge, which is taken from the complex transimpedance. That peak reads 3% below the charge gain at the shaper's centre frequency, which the first estimate used, and it put ss_hot at 454 e-, over the 450 e- stretch row. M2 now runs at half its former current density (140/1 um) with 150 Ohm of rppd in its source, and its bias diode MP2 has 10.5 kOhm in its own. The degeneration lowers M2's noise current and brought ss_hot to 442 e- on the extracted core.

The pixel-to-pixel gain under mismatch (charge delivered in the 1 us after the charge over N Q, 20 fixed-seed samples at tt) spreads with a standard deviation of 1.3% at N = 10 and 1.2% at N = 40, from 0.955 to 1.016. Mf's drop spreads with a standard deviation of 4.8 mV around 42 mV at 10 nA and 44 mV at 60 nA, from 35.5 to 53.7 mV, mostly from the offsets of the servo pair and of the vref replica.

### Servo and start-up

The servo's tail current is mirrored from a replica of Mf (MR in dark_servo) whose source sits on vref and whose gate is vgf, so it carries about what Mf would carry in saturation at the servo's target, 1 to 1.6 times the dark current. MT mirrors it nine times, and ML, a long PMOS on vbp in series with MT, degenerates that mirror. The tail is 67 to 107 nA at 10 nA and 2.3 times larger at 60 nA, so the servo's crossover rises with the dark current as Mf's pole does, by less than Mf's pole. While vgf is far below its target at power-up, the replica current grows exponentially and ML caps the tail near 0.5 uA. A power-on circuit in csa_bias (CP, MD and two inverters) closes four switches across the 500 kOhm bias filters for the first 5 to 10 us after the supply ramp, three NMOS and one transmission gate for vcas, so the bias lines settle in about 3 us and the filters are untouched afterwards. It detects the supply's slew, so it needs a ramp of about 5 us or faster. With slower ramps the bias settles through its filters, and the channel settled within 37 us of the end of a 10 us ramp and within 25 us of a 100 us ramp in the review runs.

The design's own targets are at least 65 degrees of servo margin and at most 40 us of start-up at every corner and crossing, at 10 and 60 nA. The locked servo bench runs N = 10, where fewer unit gates on vgf leave the crossover highest, and servo_n40 runs N = 40. At the four corners the margin is at least 70 degrees at N = 10 and 73 degrees at N = 40, and start-up takes at most 35.7 us (ss_hot, 10 nA). At the crossings (doc/crossings.md) the margin is at least 66.2 degrees, and start-up takes at most 40.2 us, at fast transistors with wcs passives, 1.32 V and 85 C and 10 nA, so the start-up target is missed there by 0.2 us. At that crossing the wcs resistor in the vref replica raises Mf's drop to 58 mV, while out can climb at most 10 mV/us at 10 nA (the dark current into Cf). A larger tail or a fixed floor under it brought that case to 38 us in trial runs, but took the margin below 65 degrees at fast, 1.32 V and -10 C.

A change of N on the pins disturbs out and vgf, because the units switched in or out change the load on vgf and their drains move. At 10 nA, out and vgf are back within 2 mV of their new levels 15 to 22 us after N goes from 10 to 40, and 29 to 50 us after it goes from 40 to 10 (50 us at ss_cold). At 60 nA both take 7 to 14 us. These come from the start-up deck with the pins switched 70 us after power-up, at the four corners on the extracted core. A unit that is switched off leaves its drain floating, and the drain then charges toward out through the unit's own transistor, so a step to fewer units takes longest. Set N before use, or allow 50 us after a change. The pz level itself settles within 1 us.

### Model

model/gercap_model.sv is a real-number model of the channel from charge to pz, with the decoder's enables as its input. doc/model.md gives its equations. The model bench fits its parameters at each corner from runs of the core with its bias, servo and load, of mf_unit, of the pole-zero array into its load at N = 10 and 40 (its 200 Ohm bus resistor and dummies included), of the servo loop and of the noise bench, then compares its 50 fC pz peak at N = 10 with the whole channel and its decoder. The fit is in scripts/model_fit.py and has its own tests. The planted fault bias_lines_swapped exchanges vbp2 and vbp3 where gercap_analog joins the blocks. The channel still settles, but at the slow cold corner its pz peak falls 10% below the intact channel's, while the model, whose runs for gain, rise, decay and unit share join the blocks in their own decks, keeps the intact peak, so the model agreement row fails.

`make records` runs the model bench at tt and writes doc/model_records.md, a generated file with the linearity from 1 to 150 fC, trains of pulses at 0.1 to 10 Mcps and pile-up of two pulses at 10 ns to 2 us. Each record says that it is a model result, and one point of each is checked against a transistor run of the whole channel. It takes about 95 CPU-seconds after the model bench and is not part of CI.

### Decoder flow

The decoder goes through the stock OpenROAD-flow-scripts on ihp-sg13g2 by one script, flow/run.sh (`make flow`), which keeps all its work in build/flow. The decoder has no clock, and n is static in use, so the SDC times every path from n to en against a virtual clock of 10 ns, with 2 ns of input and 2 ns of output delay, an sg13g2_buf_1 driving each input and 50 fF on each output. That period is a conservative bound, chosen so that the paths are really timed. The flow repairs timing with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty loaded together, and the SDC derates every delay by 5% (0.95 early, 1.05 late). The stock `make lvs` fails as installed, so it is not run. The flow bench, scripts/flow_bench.sh, runs the flow from scratch, then times the routed netlist with its extracted SPEF in OpenSTA once per corner. It prints the worst setup and hold slack and the detailed router's final violation count. In the flow bench run of the committed design (routed layout, extracted parasitics), the worst setup slack was 4.552 ns (slow corner) and the worst hold slack 4.201 ns (fast corner), with no routing violations. The design has 94 cells (749 um²) on a 95 um x 95 um die, and the bench took 53 s of CPU time.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the locked corners do not combine (fast transistors at 1.08 V and 85 C and at 1.32 V and -10 C, slow transistors with bcs passives at 1.08 V and -10 C, fast transistors with wcs passives at 1.32 V and 85 C) and writes doc/crossings.md. It is not part of CI. Its last run, on the design as committed with the extracted core, took 44 CPU-minutes (16 minutes on 8 cores beside a whole sign-off run). Every locked row was met there. The worst figures were ENC 437 e- (fast, 1.08 V, 85 C), servo margin 66.2 degrees (fast, 1.32 V, -10 C), pz residual 0.88% and start-up 40.2 us (fast with wcs passives, 1.32 V, 85 C). The shaper and its trim run there too, and 17 of their 36 row results are missed (schematic shaper): at fast, 1.32 V and -10 C the PET pulse peaks at 35.5 ns with 2.71 mV/fC and the longest trim code reaches only 41.6 ns; with slow transistors and bcs passives the PET gain is 2.43 mV/fC and the trimmed peaking 47.0 ns; at fast with wcs passives, 1.32 V and 85 C the CT pulse peaks at 64.2 ns with 5.31 mV/fC, returns to 2.9% at 250 ns and spreads 8.3% over N, and the trimmed peaking is 55.8 ns. The CT spread over N is 9.4% at fast, 1.08 V and 85 C. These stand in signoff/pending.

## Front end with the shaper

gercap_frontend joins gercap_channel and gercap_shaper. The shaper integrates the pz current and shapes it into a unipolar pulse at so for a comparator outside this IP.

```
 gercap_channel ... out ──[N x (mf_unit + pz_switch)]── bus ──[200 Ohm]── pz ──► sh_int ── s1 ──► sh_shape ──────────────── so ──► comparator (200 fF)
                       off units put a 1 pF dummy on the bus   │           Cs 8 pF PET,    RS, CIN, one multiple-feedback
                                                               │           2 pF CT         section (M1, MF), RL into CL 10 pF
                                                               └── sh_baseline: sink to vss, slow loop holds s1 at vhold
 sh_bias ◄── gate on ibias (10 uA copies into sh_int, sh_baseline and sh_shape)
```

| Port | Block | Direction | Range | Function |
|---|---|---|---|---|
| so | gercap_shaper, gercap_frontend | analog out | rest 0.22 V at tt (0.13 to 0.30 V over the corners) | shaped output, rises for a charge; 200 fF load |
| tp[2:0] | gercap_shaper, gercap_frontend | static digital in | 0 or vdd | peaking-time trim, code 3 untrimmed, 7% of every shaping capacitor a step |
| mode | gercap_shaper, gercap_frontend | static digital in | 0 or vdd | 0 is PET gain (Cs = 8 pF), 1 is CT gain (Cs = 2 pF, four times PET) |
| ibias | gercap_shaper | analog in | the channel's ibias net | only gates hang on it; the shaper mirrors its 10 uA |

Every switched unit's pz_switch connects a 1.05 pF dummy from the units' bus to vss while its unit is off, so the bus carries the capacitance of 40 units at every N, and a small NMOS clamps the dummy to vss while its unit is on. 200 Ohm of rppd between the bus and pz isolates the follower from a low-impedance load. sh_int is a single-ended integrator whose NMOS input (1600/1 um, 0.18 mA in weak inversion) sits at pz. Its feedback is a fixed 2 pF and three 2 pF units on node k, which a transmission gate joins to s1 in PET. In CT the gate is open and k is held on vhold, the baseline loop's reference, so a change of mode moves s1 by a few millivolts. About 800 Ohm of rppd in series with the capacitors moves the zero that Cs and the input's gm put in the right half plane into the left, so s1 no longer steps the wrong way before the loop answers. sh_baseline sinks the units' DC (0.14 to 3.1 uA) from pz to vss through a nanoamp OTA with its zero in its own load. In CT a quarter of the OTA's tail is steered into a dummy pair, so the loop gain drops by four while the OTA's diodes keep their current and their poles. sh_shape takes s1 through RS (0.92 kOhm) into CIN (2.83 pF), which feeds one multiple-feedback section around M1 (240/0.45 um, 55 uA in weak inversion) with a cascode, a PMOS load and an NMOS follower. The section's feedback resistance (16.2 kOhm) is split, and its feedback capacitor C5 hangs on the tap 45% along it, so the section has a gain of about 2 while s1 sees at least 5 kOhm up to 30 MHz and every capacitor stays at 2 pF or more. RL (1.59 kOhm) into CL (10 pF) is the last pole at so. so rests at M1's Vgs and sees s1 only through capacitors, so its rest does not follow N, the dark current or the mode. Each of CIN, C4, C5 and CL is a fixed 79% part and three binary bits of 7, 14 and 28%.

### Results of the shaper

Every figure below comes from one `signoff run signoff/gercap.toml` of the design as committed (137 CPU-minutes, 20 minutes on 8 cores), with the extracted csa_core and mf_unit and the schematic of every other cell, estimated wire loads on s1 and so. The rows are the design's own, never locked. Every row that is missed stands in signoff/pending with its best figure.

| Row | Bench | Limit | tt | Worst | Met |
|---|---|---|---|---|---|
| Peaking at code 3, PET / CT | shaper | 37.5 to 62.5 ns | 45.3 / 50.8 ns | 65.0 ns at ss_hot CT | no |
| Peaking with the searched code | trim | 47.5 to 52.5 ns | 49.3 / 50.8 ns (codes 5, 3) | 56.4 ns at ss_hot CT (code 0) | PET only |
| Peak over N Q, N = 10 to 40 | shaper | at most 2% | 0.93% PET, 0.40% CT | 10.0% at ff_hot CT | no |
| Gain at N = 25, PET | shaper | 1.6 to 2.4 mV/fC | 2.34 | 1.97 at ss_hot | yes |
| Gain at N = 25, CT | shaper | 6.4 to 9.6 mV/fC | 6.79 | 5.53 at ss_hot | tt only |
| Wrong-sign step before the peak | shaper | at most 1% | 0.44% PET, 0.10% CT | 0.60% at ff_hot PET | yes |
| Undershoot | shaper | at most 1% | 0% | 0.88% at ff_hot PET | yes |
| so 250 ns after the charge | shaper | at most 1% | 0.14% PET, 0.59% CT | 3.2% at ss_hot CT | tt only |
| INL at so, PET 5 to 100 fC / CT 1 to 20 fC | shaper_inl_pet, shaper_inl_ct | at most 1% | 0.36% / 0.23% (N = 40) | 2.43% at ss_cold PET, 1.76% at ff_hot CT (N = 40) | no |
| Chain ENC, N = 10 | chain_noise | 370 e- tt, 430 e- | 974 e- PET, 583 e- CT | 1202 e- at ss_hot PET | no |
| Chain ENC, N = 25 and 40 | chain_noise | 370 e- tt, 430 e- | 509 / 422 e- PET, 395 / 366 e- CT | 609 e- at ss_hot, N = 25 PET | CT at N = 40 only |
| Shaper's own noise at so, PET | chain_noise | at most 45 uV | 131 uV (sh_shape 118, sh_int 55) | | no |
| Shaper's share of the noise power, N = 25 / N = 10 | chain_noise | 14% / 10% | 46% / 78% PET | 51% / 82% at ss_hot | no |
| Rest of so over N, dark current and mode | so_rest | at most 5 mV | 0 mV | 0 mV | yes |
| Rest of so under mismatch, sigma | so_rest_sample | at most 3 mV | 1.55 mV | | yes |
| so back to its rest after a change of mode | mode_change | at most 50 us | | 0.10 us (ss_cold, ff_hot) | yes |
| pz below out, full scale at N = 40, 60 nA | headroom | at least 120 mV | 154 mV | 146 mV at ss_cold | yes |
| Lowest s1, same pulses | headroom | at least 150 mV | 348 mV | 304 mV at ss_hot | yes |
| Loops of the shaper, PET | shaper_loop | at least 60 deg | 64.9 deg | 64.4 deg (sh_shape's amplifier, ss_hot) | yes |
| Loops of sh_int and the baseline in CT | shaper_loop | at least 60 deg | 72.0 deg | 70.6 deg (baseline loop, ss_hot) | yes |
| Front end / shaper power | frontend_power | 2.2 / 0.45 mW | 2.16 / 0.465 mW | | front end only |
| Overshoot at out, 50 fC, N = 10 and 40, every pz load | overshoot | at most 5% | 1.7% | 2.3% at ff_hot into 50 Ohm | yes |
| Gain spread under mismatch (stretch) | shaper_gain | sigma/mean at most 1% | 0.72% | | yes |

sh_int's pole, read from chain_noise's AC run at N = 10, 25 and 40 (w |v(s1)| down 3 dB from its level at 1 MHz), is 17.3 to 18.1 ns in PET and 33.9 to 34.2 ns in CT at tt and 27 and 47 ns at ss_hot. It moves by less than 1 ns with N, because the bus carries 40 units at every N. The CR's input, RS and 2.83 pF of CIN, still loads sh_int's output, whose impedance is about 1.6 kOhm in PET and 5.6 kOhm in CT, so the CT gain is 2.9 times PET's instead of 4 and CT's pole stretches the pulse at the slow corners. The four sizings of that interface and their cost in noise are described in doc/failures.md. The 800 Ohm in series with each Cs unit took the wrong-sign step from 1.8% to 0.44% at tt in PET and shortened PET's peaking at ss_hot from 65.3 to 59.2 ns, for 3 uV more noise at so. The trim codes that the trim search picked are 5 (PET) and 3 (CT) at tt, 2 and 0 at ss_cold, 0 and 0 at ss_hot, 6 and 5 at ff_hot. In CT at ss_hot code 0, the shortest, still peaks at 56.4 ns, because the trim scales only sh_shape's capacitors.

## Layout of the core

csa_core holds M1 to M6, Rs, Rc, Cc and one mf_unit, the same cell that every pole-zero unit uses. layout/csa_core.tcl draws both cells with the PDK's Magic device generators. The NMOS transistors stand in a row on the vss rail, each in its own substrate ring, and M1's 30 fingers have a dummy finger tied to vss at each end. M2 (14 fingers) and M3 stand above them in n-well rings on the vdd rail, and Rs sits between Rc and the vdd rail. mf_unit sits over M1, so that in runs about 4 um from M1's gates to Mf's drains, and out reaches Cf's bottom plate on Metal5 from the other side. Cc closes the row at the right.

![Layout of csa_core](doc/csa_core_layout.png)

The figures come from one `signoff run signoff/csa_core.toml` (SIGNOFF PASS, 0.8 CPU-minutes) of the design as committed.

| Figure | Value |
|---|---|
| DRC errors, the PDK's KLayout decks | 0 in csa_core and mf_unit |
| LVS | both cells match |
| Area | csa_core 6209 um², mf_unit 883 um² |
| Wiring capacitance, extracted | csa_core 424 fF, mf_unit 32 fF |
| Rise 10 to 90% for 50 fC, extracted, at most 15 ns | 5.40 ns at tt, 5.48 at ss_cold, 6.88 at ss_hot, 5.46 at ff_hot |
| Planted layout fault (the via of d1 left out) | caught by LVS of csa_core |

signoff/gercap.toml simulates every channel row on the extracted csa_core and mf_unit. The loop benches are the exception, because the drawn cell closes the CSA loop inside. They use csa_core_open, which the Makefile derives from the core's schematic netlist with the feedback unit's source on a port of its own, so the phase-margin rows are met on the schematic with estimated wire loads.

## Using it

You need ngspice 45 with d_cosim and its Icarus shim, xschem, Magic, KLayout, Icarus Verilog 13, OpenROAD with Yosys and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff`, which runs every bench at every corner and judges the rows. Only a run whose last line is SIGNOFF PASS is signed off. signoff/csa_core.toml ends in SIGNOFF PASS. signoff/gercap.toml ends in SIGNOFF OPEN: every locked row is met, and the shaper's rows that are not met, the CI budget and the shaper's misses at the crossings, a second DC state of the front end and the parts not built yet (power-down, wake-up, channel_ctrl, the model to so) stand in signoff/pending with their best figures. CI prints that list.

Run the channel at the typical corner and print its main figures:

    make typical

Pass the tests (pytest on the measurement scripts, then `signoff run` on each configuration in signoff/):

    make check

`make datasheet` runs the benches behind the datasheet's curves and operating points at tt and ss_cold and redraws the PNGs in doc/, `make records` writes the model records, `make flow` places and routes the decoder, and `make tb` netlists the channel's testbench schematic. `make netlists` writes the leaf netlists from the xschem schematics in cells/ into build/xschem/, `make layout` draws csa_core and mf_unit into build/layout/, and `make logic` compiles the decoder for d_cosim. `make picture` renders the core's layout into doc/csa_core_layout.png, and `make crossings` writes doc/crossings.md. `signoff sim signoff/gercap.toml BENCH --corner tt` runs one bench at one corner.


## Design files

| Path | Contents |
|---|---|
| cells/ | leaf cells in xschem: csa_core, csa_bias, mf_unit, pz_switch, dark_servo, and the symbol of gercap_channel |
| spice/ | pz_array (10 fixed and 30 switched units, each written out), gercap_analog, gercap_channel, and the decoder's co-simulation wrapper |
| layout/ | Magic script of csa_core and mf_unit, the EXTBlock fix for its GDS and the picture script |
| rtl/ | pz_decoder in SystemVerilog |
| model/ | gercap_model, the channel's real-number model |
| tb/ | the decoder's self-checking testbench through the model, the model's testbenches, and the channel's testbench schematic |
| flow/ | the decoder's OpenROAD configuration, SDC and flow script |
| benches/ | ngspice testbenches and the shared fixture (APD model, injection, loads, code pins) |
| scripts/ | ENC estimate, pulse and loop-gain measurements, the copy of a deck with its own operating point as nodesets, the model bench and its fit, model records, flow reports, datasheet curves and operating points, decoder builds, crossing runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, model, model records, operating points, design review, design failures, crossing runs and the curves |

MOS junction areas and perimeters are left to the PDK's model, which computes them from w and ng when none are given. The enables reach the pole-zero units active high through a two-inverter buffer, so an asserted enable turns its unit on.

## Testbenches

Every bench feeds the channel from a 10 uA ibias drawn from vdd. The APD is 3.7 pF with its dark current and full shot noise (2qI, forced through a diode so that it does not move with temperature) beside 1.6 pF of bump, pad and wire capacitance. Charge is injected as a negative step through 1 pF from a 50 Ohm source with 1 ns edges. pz is loaded by 2 kOhm of rppd to vss, and every pz figure is taken above its pre-pulse baseline. Each bench prints the dark current it used. The decoder runs through d_cosim only in transient benches that start from a supply ramp (channel, channel_low_load and startup), because d_cosim does not act at the operating point. The channel benches inject 40 us after the ramp, count the charge at pz in the 1 us after the charge and print out's spread over the 10 us before the pulse. Operating-point, AC and noise benches, and the transient benches that run from their operating point, set the enables from N directly. They start from nodesets of the bias's own solution and stop with an error when the supply current at the operating point lies outside 0.8 to 2.5 mA (1.41 mA at tt, 1.26 to 1.56 mA at the corners), so a non-physical operating point gives no figure instead of a wrong one.

CPU time of the runs of each bench at the typical corner, measured with `signoff sim ... --corner tt --samples 0` on this machine with one ngspice thread a run, including the extraction of the core and the Python measurement:

| Bench | Analysis | Runs at tt | CPU time per run |
|---|---|---|---|
| noise | .noise and .ac, N = 40 | 1 | 12.4 s |
| rise | transient 320 ns, N = 40 | 1 | 8.7 s |
| loop | double-injection AC loop gain | 6 | 3.0 s |
| servo | operating point, servo loop gain, N = 10 | 2, and 40 mismatch samples | 8.5 s |
| servo_n40 | as servo, N = 40 | 2 | 4.8 s |
| inl | transient 12 us, six pulses 2 us apart | 2 | 20.6 s |
| residual | transient 1.12 us from the operating point | 6, and 80 mismatch samples | 6.8 s |
| gain | transient 1.35 us from the operating point | 40 mismatch samples | 6.9 s |
| power | transient 2 us, idle | 1 | 6.6 s |
| channel | supply ramp, transient 41.1 us with the decoder | 3 | 36.1 s |
| startup | supply ramp, transient 100 us with the decoder | 2 | 17.4 s |
| loop_low_load, rise_low_load, inl_low_load, channel_low_load | as above, pz into 50 Ohm | 3, 1, 1, 3 | 2.9, 8.9, 20.2, 31.3 s |
| model | six block runs (the array at N = 10 and 40), the model in Icarus and the whole channel | 1 | not timed alone |
| shaper | three transients 1.2 us, N = 10, 25, 40 | 2 (PET, CT) | 112 s |
| chain_noise | operating point, then a 400 ns transient, .noise and sh_int's AC run from its solution | 6 | 27 s |
| shaper_inl_pet, shaper_inl_ct | operating point, then five transients from its solution | 2 and 2 | 58 s |
| trim | trim search, two or three front-end transients | 2 | 27 s |
| headroom | full-scale transient 2 us | 2 | 28 s |
| so_rest | nine operating points | 1 | 98 s |
| so_rest_sample | one operating point | 20 mismatch samples | 12 s |
| mode_change | transient 130 us, mode toggled twice | 1 (ss_cold and ff_hot only) | 68 s |
| frontend_startup | supply ramp, transient 100 us with the decoder | 2 | 24 s |
| overshoot | transient from the operating point | 6 | 9 s |
| shaper_loop | operating point, then two AC runs from its solution | 20 | 14 s |
| logic | Icarus, all 64 codes up and down through the model | 1 | 6.8 s |
| flow | OpenROAD flow of the decoder and OpenSTA at two corners | 1 | 53 s |

The shaper's figures were timed at tt with `signoff sim` on this machine (8 cores, one ngspice thread a run), the signoff tool's own netlisting and extraction included. A whole `signoff run signoff/gercap.toml` with its five planted faults took 137 CPU-minutes (20 minutes on 8 cores, measured with /usr/bin/time), and `signoff run signoff/csa_core.toml` 0.8 CPU-minutes. That is over the 120 CPU-minutes budgeted for all of CI, so the budget stands in signoff/pending. The front end's operating point costs 7 to 9 s of gmin stepping from scratch, so the benches whose analyses share one DC circuit find it once and load a copy of their deck with it as nodesets (scripts/op_reuse.py); the later analyses then converge in a few iterations, and the whole run fell from 161 to 137 CPU-minutes. shaper_loop, shaper and residual cost the most now, about 16, 12 and 11 minutes of run time summed over their run folders. The whole of CI on a clean clone (build, pytest, both configurations) took 156 CPU-minutes and 23.5 minutes on 8 cores. KLU shortened the front end's operating point from about 8 to 5 s, but it left so_rest, headroom and the trim search on latched operating points in a clean-clone run, so every shaper deck keeps the default solver.
