# First-stage current moves with the supply after a trim at the lowest rails

**Seen.** The supply crossing (bench supply of crossings/gurwave_crossings.toml, `make crossings`) decides the trim with the rails at 1.75 V and 0.95 V and then runs the same code at 2.1 V and 1.26 V. Ic1 rose by 0.75 to 0.95% at tt, slow and fast over -40, 27 and 85 C, and by 1.30% at slow devices with fast passives and -40 C, against the 1% that the plan allows and the 0.5% that the trim's error budget holds for this term. These were first seen on the first drawing of lna_core, and the compact drawing gave the same figures to within 0.01% (make crossings, in the crossing record).

**Cause.** A run of the same deck at fast and -40 C with the intermediate nodes printed split the 0.95% into three parts:

| Part | Change from 1.75 V to 2.1 V |
|---|---|
| DAC reference: the OTA's offset falls from 2.0 to 0.7 mV as its tail gains headroom, so vres rises | +0.22% |
| DAC output: the current sources' drains move with vcc while the diode-connected reference's does not (channel-length modulation, L = 1.5 um) | +0.33% |
| Q1 against the master: the cascode bias follows vcc with a slope of 0.63, so Q1's Vce goes from 0.57 to 0.79 V (Early effect and self-heating), while the master sits at its Vbe | +0.41% |

The same split at slow devices, fast passives and -40 C (the supply bench's deck at that corner, rerun with the nodes printed, code 40) reads +0.63% for the reference, +0.32% for the DAC output and +0.35% for Q1 against the master. The reference's share is larger there because the passives carry 287 uA through the pass device, which lifts gref to 1.537 V, so the OTA's output PMOS is in triode at 1.75 V (a Vsd of 0.21 V against the kit's Vdsat of 0.23 V) and the offset is 4.9 mV, against 1.2 mV at 2.1 V.

The Q1 part is self-heating alone. One Nx = 1 unit with a 436 ohm ballast, its base held at 1.1205 V, gains 0.39% of collector current when its collector goes from 0.55 to 0.77 V with selft = 1, and 0.008% with selft = 0 (a deck of that unit alone, slow devices, fast passives, -40 C). Q1's units ran 1.26 K hotter at 2.1 V in the supply deck.

**Trial.** The DAC's current sources and reference at L = 3 um (W doubled, same W/L) took the same case from 0.95% to 0.82%; the DAC output part fell to about 0.2%. The other two parts are untouched by it, so that change alone cannot bring the slow-devices crossing under 1%. It was not kept, because it doubles the gate area on pbias, which sets the reference loop's phase margin, and that loop was not rerun.

**Attempts at the worst case.** Each was run with the supply bench alone at slow devices, fast passives and -40 C (signoff sim of crossings/gurwave_crossings.toml, bench supply, that corner at -40 C), against 1.30% as drawn. Attempts 1 to 3 were run on a copy of the design, attempts 4 and 5 in bias_dac itself.

| Attempt | Change to bias_dac | supply_shift_pct |
|---|---|---|
| 1 | DAC current sources, the half-LSB cell and the reference Mref at L = 3 um, W doubled | 1.17% |
| 2 | OTA tail and its bias device four times wider, for tail headroom at 1.75 V | 1.61% |
| 3 | Both | 1.48% |
| 4 | Two-stage Miller OTA; every DAC source and the reference diode cascoded (a low-voltage cascode mirror) from a gate bias of a PMOS diode over a divider of two rhigh resistors | no figure: no operating point at 2.1 V |
| 5 | Two-stage Miller OTA; the reference diode as drawn; every DAC source cascoded, the cascode gate a fixed drop below a unit's Vsg | 0.37% |

The wider tail of attempt 2 made the shift larger. Its cause was not isolated, and the likely path is the tail's current, which Rbias sets from vcc. Attempt 4 trimmed at 1.75 V to code 39 and 5.825 mA, and then found no operating point at 2.1 V. The note on the cascode bias and the operating point gives the cause. Attempt 5 met the crossing but was not kept (see Open).

## Attempt 5

The reference OTA is a two-stage Miller amplifier. The first stage is the PMOS pair on a current-mirror load, the second stage Mout_n against Mout_p, which is now biased from obias, with 0.6 pF and 15 kohm from the output to the first stage's output. A PMOS load that runs into triode then costs the first stage only a few millivolts of drive, and with a gain near 85 dB the offset no longer follows vcc.

Every DAC source (the pedestal, the half-LSB cell and the six bits) has a cascode of its own, made of units of 9/0.75 um, one for each unit of 9/1.5 um, with its gate on pcas. The reference stays the diode-connected Mref. pcas sits below a diode of 20 units by the drop of a third of the reference current over an rsil of about 5 kohm, so the sources' Vsd is the same at 1.75 and 2.1 V, and, because the drop follows Rref, at every corner (0.265 to 0.286 V in the runs of bias_dac alone below). The bias draws about 130 uA.

Split at slow devices, fast passives and -40 C, from the supply bench's deck of attempt 5 with the nodes printed:

| Part | Before | Attempt 5 |
|---|---|---|
| DAC reference (vres) | +0.63% | +0.005% |
| DAC output against the reference | +0.32% | +0.007% |
| Q1 against the master | +0.35% | +0.36% |

Supply crossing with attempt 5 at every corner of the supply bench (signoff sim of crossings/gurwave_crossings.toml, bench supply, each corner at -40, 27 and 85 C). The bench sets its own rails, so slow_cold repeats slow and fast_hot_low repeats fast.

| Corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.364% | 0.297% | 0.266% |
| slow, slow_cold | 0.303% | 0.245% | 0.221% |
| fast, fast_hot_low | 0.433% | 0.355% | 0.315% |
| slow devices, fast passives | 0.373% | 0.301% | 0.273% |
| fast devices, slow passives | 0.351% | 0.288% | 0.257% |

Other figures of attempt 5:

| Figure | Value | Run |
|---|---|---|
| reference_loop phase margin | 89.3 to 96.6 deg, unity gain 8.2 to 20.5 MHz | signoff sim of the refloop bench at tt, slow and fast, -40, 27 and 85 C |
| mirror_loop phase margin | 87.0 to 88.9 deg | the same runs |
| DAC sources and their cascodes, Vds above the kit's Vdsat | 75 mV or more and 62 mV or more (bit 5's cascode at slow devices, fast passives, -40 C, 1.75 V) | bias_dac alone at code 40, vcc 1.75 and 2.1 V, at tt 27 C, slow and fast at -40 and 85 C, slow devices with fast passives at -40 and 85 C, and fast devices with slow passives at 85 C |
| Pass device, Vds above the kit's Vdsat | 91 mV (94 mV as drawn before) | bias_dac alone, slow, -40 C, vcc 1.75 V, code 32 |
| OTA output PMOS, Vsd above the kit's Vdsat | 22 mV (26 mV as drawn before) | the same run |
| vres against half_ref at 1.75 V | -0.001 mV (-2.46 mV as drawn before) | the same run |
| DAC node | 1.094 V at code 32, 1.125 V at code 40 | the same run; the supply bench at slow devices, fast passives, -40 C |
| bias_error | 0.06 to 0.78% (0.78% at slow, 85 C) | signoff sim of the cal bench at tt, slow and fast, -40 and 85 C |
| calib_time | 80.2 to 81.0 cycles | the same runs |
| trim_agreement | 0 LSB | the same runs |
| bias_error_mismatch | 5.10% at tt, 4.62% at slow, 5.67% at fast, against 5% | the same runs, 20 samples each |
| power | 24.11 mW (23.98 mW in the CI run) | signoff sim of the chain bench at tt |

The pass device and the OTA's output keep the spare they had, measured against the kit's Vdsat, which is less than the 100 mV that the plan asks of them. The note on reference leg headroom gives 127 and 112 mV for the same devices, on a definition of Vdsat that the note does not state. vb's RC (Rvb, Cvb) is unchanged.

## Master cascode

A cascode on the master was not built. The Q1 part is Q1's self-heating, and the master units carry selft = 0 (see the note on master HBT self-heating), so their own Vce moves their current by 0.008% at most. A master that heated like Q1 would need selft = 1 and a collector that follows Q1's. That collector cannot be held from inside bias_dac with vcc as the only rail. At 2.1 V Q1's collector sits 0.14 V below vb at slow devices, fast passives and -40 C (0.98 against 1.12 V), and 46 mV above it at fast devices, slow passives and 85 C (1.009 against 0.963 V), both from the supply bench's deck with the nodes printed. A cascode whose drain is the DAC node has no Vds left there. Taking the base from the cascode's top through an emitter or source follower would need that node near vb plus a Vbe, about 2 V at -40 C, above a 1.75 V rail.

## Open

Attempt 5 takes the worst crossing to 0.43%, inside the plan's 1% and the budget's 0.5%, and leaves Q1's self-heating, 0.22 to 0.43% over the corners above. With it, however, bias_error_mismatch missed at tt (5.10%) and fast (5.67%) in its runs, and that locked row was met before, so bias_dac stays as drawn before attempt 5 and the supply row stays in signoff/pending with its figure on the current drawing (crossing record). The mismatch row's margin, and why the clocked trim moves up to two codes from the DC search under mismatch, are in the note on the mismatch row after the DAC cascodes. Attempt 5 was run on the earlier drawing of lna_core, before its rf capacitors, its wiring stand-ins and Rsense's thermal network.
