# Novrip datasheet

Novrip is a chopper-stabilized current-feedback instrumentation amplifier for a 5 kOhm pressure bridge, built from SKY130 1.8 V devices. It amplifies the bridge's differential output by 100 (40 dB) from a 1.6 to 2.0 V supply and keeps its residual input offset in the low microvolts from −40 to 125 C without trim. An AC-coupled ripple reduction loop nulls the input stage's offset current, so the chopping ripple stays below 10 uV at the input. A push-pull DAC in the feedback network cancels up to ±10 mV of bridge imbalance, ratiometric with the supply, and a small SPI register (novrip_control) sets it and the ripple loop.

## Block diagram

```
 vdd ─┬─ bridge ─ inp/inn ─ CH1 ─ Gm1 ─┐
      │                                ├─ F ─ folded cascode, CH3 ─ O ─ Miller stage ─┬─ outp/outn
      │        fbp/fbn ─── CH2 ─ Gm2 ─┘  ▲                                          │
      │           ▲                      Gm5 ◄─ integrator ◄─ CH4 ◄─ Cs ◄──────────┤
      │           └──── feedback network: outp ─ R2 ─ fbp ─ R1 ─ cm ─ R1 ─ fbn ─ R2 ─ outn
      └─ offset DAC ══► fbp/fbn                                 cm ─► CMFB ─► folding sources

 SPI (sclk, cs_n, mosi, rst_n) ─► novrip_control ─► rrl_en, dac_en, dac_sign, dac_code[5:0], dac_gain[1:0]
```

The loop forces gm1·vin = gm2·vfb, and Gm1 and Gm2 are two copies of one drawn cell, so the gain is set by the feedback network's ratio of identical poly units. Chopping at 50 kHz moves the offsets of both transconductors and of every current source of the first stage to the chopping frequency. The ripple loop senses the resulting output triangle through Cs, demodulates it in CH4 and feeds a nulling current back through Gm5.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.6 | 1.8 | 2.0 | V |
| Junction temperature | −40 | 27 | 125 | C |
| Bridge resistance | | 5 | | kOhm |
| Bridge common mode | | vdd/2 | | V |
| Differential input, full scale | −10 | | 10 | mV |
| Chopping clock ph1, ph2 (non-overlapping, rail to rail) | | 50 | | kHz |
| Non-overlap gap between ph1 and ph2 | 50 | | 200 | ns |
| Load, differential | | 100 ‖ 10 | | kOhm ‖ pF |
| Load, each output to ground | | 2 | | pF |
| SCLK | | | 10 | MHz |

## Ports

Novrip comes as two blocks: the analog macro `novrip` (hand-written SPICE) and the configuration logic `novrip_control` (SystemVerilog, hardened by the stock flow on sky130hd). The logic's outputs drive the macro's configuration pins as static levels of the same supply.

| Port of novrip | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| inp, inn | in | bridge outputs, common mode vdd/2, full scale ±10 mV |
| outp, outn | out | 100·(inp − inn) around vdd/2 |
| ph1, ph2 | in | 50 kHz non-overlapping chopping phases from the chip's clock generator |
| rrl_en | in | high runs the ripple loop, low holds Gm5 at zero |
| dac_en, dac_sign, dac_code5 to dac_code0 | in | correction of ±code/63 of full scale, zero when dac_en is low |
| dac_gain1, dac_gain0 | in | full scale of 10, 5, 2.5 or 1.25 mV at the input at 1.8 V, scaling with vdd |

| Port of novrip_control | Direction | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| sclk | in | SPI clock, mode 0, at most 10 MHz |
| cs_n | in | chip select, active low, commits a frame on its rising edge |
| mosi | in | serial data, MSB first |
| rrl_en, dac_en, dac_sign, dac_code[5:0], dac_gain[1:0] | out | to the pins of the same names on novrip |

## Configuration word

A frame is exactly 12 bits, sent MSB first, and takes effect when cs_n rises. A frame with fewer or more bits is ignored and the register keeps its old contents. There is no readback.

| Bit | 11 | 10 | 9 | 8..3 | 2..1 | 0 |
|---|---|---|---|---|---|---|
| Field | rrl_en | dac_en | dac_sign | dac_code | dac_gain | reserved |
| Reset value | 1 | 0 | 0 | 0 | 0 | 0 |

| Field | Meaning |
|---|---|
| rrl_en | 1 runs the ripple reduction loop, 0 holds Gm5 at zero |
| dac_en | 1 enables the offset DAC, 0 leaves both injection resistors at vdd/2 |
| dac_sign | 0 subtracts the correction from a positive imbalance, 1 adds it |
| dac_code | correction of code/63 of the full scale |
| dac_gain | full scale of 10, 5, 2.5 or 1.25 mV at the input at 1.8 V for 0, 1, 2, 3, scaling with vdd |

For example, a bridge that rests at +7.5 mV at 1.8 V is cancelled on the 10 mV range by code round(63 × 7.5/10) = 47 with dac_sign 0, word 0xD78 (rrl_en 1, dac_en 1, sign 0, code 47, gain 0). One code step is then 159 uV at the input, and the uncancelled rest is at most half of that.

## SPI timing

| Quantity | Value |
|---|---|
| SCLK period | at least 100 ns, 50% duty |
| cs_n falling to the first SCLK rising edge | at least 50 ns |
| last SCLK rising edge to cs_n rising | at least 50 ns |
| MOSI valid after the SCLK falling edge | at most 20 ns |
| rst_n released | with cs_n high and SCLK idle, at least one SCLK period before cs_n falls |

MOSI is sampled on the rising edge of SCLK and the master changes it on the falling edge. The Configuration logic document under `doc/` describes the register, its testbench and its flow in full.

## Electrical characteristics

The table is generated by `make datasheet` from the values of one whole run of `signoff run signoff/novrip.toml`, here the clean-clone CI run of commit 913cb34. Min and max are taken over every corner and mismatch seed that the rows named in the generator cover: tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, −40 C, high R and C), fast_hot (ff, 2.0 V, 125 C, low R and C), and the crossings ss_hot_low (ss, 1.6 V, 125 C, low R and C), ff_cold_high (ff, 2.0 V, −40 C, high R and C) and fs_hot_low (fs, 1.6 V, 125 C, low R and C). Typ is the mean of the tt values. In every whole-circuit bench Gm1 and Gm2 are the extracted layout and every other block is the schematic.

<!-- characteristics: begin -->
<!-- generated by python3 -m measure.datasheet from the clean-clone CI run of commit 913cb34; edit the generator, not the table -->

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Closed-loop gain | three corners and two crossings, 6 seeds each; at ss_hot_low fitted to the function bench's signal | 39.9 | 40 | 40.02 | dB | 39.7 to 40.3 | schematic, extracted transconductor |
| Residual input offset, magnitude | three corners and fast_hot at 1.6 V, 6 seeds each, no trim | 0.04428 | 0.5915 | 1.639 | uV | ≤ 15 | schematic, extracted transconductor |
| Output ripple at 50 kHz, input-referred | ripple loop on, three corners and fast_hot at 1.6 V, 6 seeds each | 0.006462 | 1.046 | 3.431 | uV | ≤ 10 | schematic, extracted transconductor |
| Offset and ripple settling | to within 2 uV of the values over 1.2 to 1.4 ms, where the ripple loop still settles, from power-up, three corners, 6 seeds each | 0.2 | 0.3633 | 0.72 | ms | ≤ 1 | schematic, extracted transconductor |
| Input noise at 1 kHz (estimate) | 125 C, 1.2 × thermal floor of .noise | 34.32 | 37.83 | 41.43 | nV/rtHz | ≤ 45 | schematic, extracted transconductor |
| Function error | ±10 mV at 1 kHz on +10 mV cancelled by the DAC, delay removed | 0.3307 | 0.3307 | 1.365 | % | ≤ 5 | schematic, extracted transconductor |
| Main loop phase margin | choppers held in either phase | 89.51 | 89.63 | 92.52 | deg | ≥ 55 | schematic, extracted transconductor |
| Local loops phase margin | CMFB and integrator loops | 50.63 | 50.83 | 53.04 | deg | ≥ 45 | schematic, extracted transconductor |
| Output common mode less vdd/2 | balanced bridge | -7.251 | -2.386 | 2.298 | mV | -15 to 15 | schematic, extracted transconductor |
| Supply current | tt, bridge excluded | 190.1 | 190.1 | 190.1 | uA | ≤ 300 | schematic, extracted transconductor |
| Start-up time | 1 us and 1 ms supply ramps | 31.1 | 53.55 | 87.1 | us | ≤ 100 | schematic, extracted transconductor |
| PSRR at DC | 100 mV supply step | 136.3 | 143.2 | 168.1 | dB | ≥ 90 (goal) | schematic, extracted transconductor |
| Output common mode, DAC at code 63 | function bench, six corners and 6 seeds at ss_hot_low | -5.071 | -2.463 | 1.272 | mV | -15 to 15 | schematic, extracted transconductor |
| DAC correction at code 0 or disabled | every gain and sign | 0.01433 | 0.3434 | 0.8516 | uV | ≤ 2 | schematic |
| DAC full-scale error | code 63, every gain and sign | -0.2036 | -0.1176 | -0.0703 | % | -2 to 2 | schematic |
| DAC steps against the code's direction | every code, gain and sign | 0 | 0 | 0 | steps | ≤ 0 | schematic |
| Model against transistors, held ripple | rrl_en low, 3 seeds | 0.8589 | 1.072 | 9.359 | % | ≤ 20 | model on the schematic, extracted transconductor |
| Model against transistors, running ripple | ripple loop on, 3 seeds | 0.5712 | 87.29 | 282.2 | % | ≤ 20 | model on the schematic, extracted transconductor |
| Closed-loop gain by the model | 3 seeds | 40 | 40.01 | 40.02 | dB | 39.7 to 40.3 | model on the schematic, extracted transconductor |
| Model's ripple decay over transistor settling | ripple loop on, 3 seeds | 0.09904 | 0.3104 | 0.533 |  | 0.667 to 1.5 | model on the schematic, extracted transconductor |
| Logic bench failures | random, short, overrun and glitched frames | 0 | 0 | 0 |  | ≤ 0 | RTL, Icarus |
| Unknown outputs after reset | X and Z on every input | 0 | 0 | 0 |  | ≤ 0 | RTL, Icarus |
| Worst setup or hold slack | 10 MHz SCLK, slow and fast Liberty, 5% derate | 0.1035 | 0.1035 | 0.1035 | ns | ≥ 0 | routed netlist |
| Routing, antenna and DRC violations | stock flow on sky130hd | 0 | 0 | 0 |  | ≤ 0 | routed layout |

<!-- characteristics: end -->

The noise figure is an estimate: 1.2 times the thermal floor at 1 kHz of .noise with the choppers held, because ngspice has no periodic noise analysis and its devices are silent in a transient. The PSRR row is a goal and gates nothing.

## Typical curves

The plots are drawn by `make plots` (`measure/plots.py`) from the same run as the table. Gm1 and Gm2 are the extracted layout in every one of them.

![Full-scale 1 kHz signal at tt](plots/function_tt.png)

The function bench at tt. The logic writes the DAC's word over SPI at 120 us, the DAC cancels +10 mV of bridge imbalance, and the full-scale 1 kHz signal starts at 0.3 ms. The output follows 100 times the bridge signal with the loop's delay of about 5 us.

![Offset and ripple settling after power-up](plots/settling_fast_hot_sample_4.png)

Offset and ripple referred to the input, averaged over each chopping period after power-up, for the chop sample with the largest ripple of the run.

![Ripple loop held and running](plots/ripple_loop_tt_sample_1.png)

The output referred to the input over three chopping periods at tt, sample 1, with the ripple loop held (the model bench's chop run with rrl_en low) and running (the chop bench). Held, the input stage's offset current leaves a triangle of a few hundred microvolts at the input. Running, the loop leaves a few microvolts.

![Main loop gain in either held phase](plots/loop_gain_tt.png)

The main loop's gain at tt with the choppers held in either phase and the ripple loop held, broken at Gm2's inputs. The two phases give the same curve.

![Input noise spectrum](plots/noise_tt.png)

Input noise at tt and 125 C from .noise with the choppers held. Held, the pairs' flicker noise dominates below about 20 kHz. Chopping moves it to 50 kHz and beyond, so the estimate of the noise figure takes the thermal part and multiplies it by 1.2 for the noise that the choppers fold back.

![Offset DAC transfer](plots/dac_tt.png)

The offset DAC's correction at the input at tt over every code, sign and gain, from the DAC bench (the DAC and the feedback network, with the outputs held at vdd/2).

![Input transconductor layout](plots/transconductor_layout.png)

The drawn core, the input transconductor (chopper and LVT pair, each in common-centroid with dummies, tail), 37.2 by 77.4 um. Gm1 and Gm2 are two instances of it.

## Offset DAC

The DAC is two complementary 10-bit R-2R ladders driven from the rails, one into fbp and one into fbn, so the currents into the two feedback nodes are always equal and opposite and the output common mode does not move with the code. Its correction at the input is code·2^(3 − dac_gain)·vdd·R2/(512·Rdac·100), where Rdac is the ladder's own 175 kOhm. That is 9.995 mV at code 63, gain 0 and 1.8 V, and one code step is 158.7 uV, 79.3 uV, 39.7 uV or 19.8 uV for gains 0 to 3 (from the design equations, `make model_dac`). The ladder and the feedback network are made of the same poly units, so the correction tracks the bridge over process, temperature and supply.

The DAC bench simulates the DAC with the feedback network at every corner. Code 0 or dac_en low leave the input within 0.32 uV of zero, no step runs against the code's direction at any gain or sign, and the full scale of each gain is 0.07 to 0.21% under its nominal, against ±2%. In the whole circuit, +10 mV cancelled by code 63 leaves +12.0 uV at tt (`signoff sim runs/recorded.toml dac_cancel --corner tt --samples 0`, netlist of commit 47aa7f1), almost all of it the DAC's own 0.12% under 10 mV at code 63.

## Python model

The model in `model/` computes the gain error, the residual offset as a sum of its terms, the ripple with the ripple loop held and running, and a noise estimate, from parameters that its bench takes from the whole circuit at the same corner and seed (gm1, gm2, the loop gain and the offset current of each held phase, the Miller capacitors as simulated, and the integrator's offset, gain and Gm5). With the ripple loop held, where the ripple is hundreds of microvolts, its ripple agrees with the transistors' within 9.4% over the run's nine points against the specification's 20%. With the loop running it agrees within 20% at three of the nine points only (0.6 to 5.8%) and reads up to 282% high at the others, every one of them a seed whose integrator offset is negative; that row is not met and stands in the pending list.

Drawn over 1000 seeds at each corner from the spreads of ten model runs there (`make model_spread`, model figures, on the netlist of 2026-12-22, not yet redone on this netlist), the residual offset stayed under 3.7 uV and the ripple with the loop running under 6.6 uV. The model's settling estimate does not predict the transistors' settling: its ripple decay, τ·ln(held ripple/2 uV) with τ of 15 to 18 us, is 0.10 to 0.53 of the settling of the bench's own running transient at the same seed, against the 0.667 to 1.5 of a row of our own (model_settling, not met, in the pending list); the transistors settle with a slow tail of 90 to 300 us that τ does not carry. The model's noise estimate reads about 20% under the noise bench's, because several of its terms are the plan's budget rather than simulated, and the datasheet's noise figure is the bench's.

## Where the figures come from

| Source | Figures |
|---|---|
| schematic with the extracted Gm1 and Gm2 | every whole-circuit bench: gain, offset, ripple, settling, noise, phase margins, supply current, start-up, PSRR, function, output common mode |
| schematic | the DAC bench and the DAC logic bench (the DAC alone or with the feedback network) |
| extracted layout alone | the transconductor's own sign-off (DRC, LVS, noise of the extracted cell) |
| model | the model bench's gain, ripple and ripple decay, the 1000-seed offset and ripple, the DAC transfer by its equations |
| RTL and routed netlist | the logic bench, the reset test, slack and violations of the routed logic |

The characteristics table comes from `signoff run signoff/novrip.toml` as CI runs it: six mismatch seeds at tt, slow_cold and fast_hot for the chop rows, at fast_hot with 1.6 V and with the 200 ns gap, at ss_hot_low for the function bench (its error, fitted gain and common mode), six seeds at every corner for the integrator's gain and the DAC's zero, three seeds for the model, and the nominal draw elsewhere. Longer runs, such as the 50-seed mismatch sweep and the crossings of the ranges, are kept in the Recorded runs document under `doc/`.
