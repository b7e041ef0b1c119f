# Baseband VGA, SKY130, 1.8 V: datasheet

The VGA amplifies the baseband signal of a low-IF receiver between the channel filter and the ADC. It gives a continuous gain from about -5 dB to 18 dB, set by one control voltage, and drives 1 pF on each output with a -3 dB bandwidth above 20 MHz that moves little with gain. It is the three-transconductor amplifier of "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III). Gm12 sends the input current straight to the outputs, Gm34 sends it through a cross-coupled steering quad that passes a fraction Aii between -1 and +1, and Gm56, with its gates on the outputs, is the load:

    Av = (G12 - Aii G34) / Gout        f-3dB = Gout / (2 pi Cout)

All three cells keep a constant bias. Gout is G56 plus the output conductance of the loads and of the quad, and the quad's share, Gquad (1 - Aii^2), is largest where it splits its current evenly, so the bandwidth peaks at mid gain. Two PMOS sources in Gm34 supply 160 uA of its 360 uA a side from VDD, so the quad carries only 200 uA a side at half the width it would need for the whole current. Its share of Gout halves, and with the whole VGA drawn and extracted the bandwidth is 24.6, 27.9 and 25.6 MHz at 1, 9 and 16 dB at tt, a ratio of 1.14. A control converter turns VC against VCM into the quad's gate difference VCTRL, a common-mode loop holds the outputs at VCM, and PD switches every current off between receive slots.

```
            VDD ──┬──────────────┬──────────────┐
                  │ PMOS loads ◄─┼── vga_cmfb ◄──┼── VSENSE (Gm56 midpoint), VCM
 INP,INM ─┬─► vga_gm12 ───────►  OUTP,OUTM ─────┼──► 1 pF each (ADC)
          │                      ▲   ▲          │
          └─► vga_gm34 ─► vga_quad   vga_gm56 ◄─┘   vga_capbank (B1,B0, HOLD pull-downs)
                             ▲
 VC, VCM ──► vga_ctrl ─ VCTRLP,VCTRLM     IREF, PD ──► vga_bias ─► all tails, VQ
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | One 1.8 V supply, about 2.15 mA, 0.04 uA in power-down |
| INP, INM | input | common mode at VCM | Differential input, DC coupled, gates only |
| OUTP, OUTM | output | common mode at VCM | Differential output, 1 pF to VSS on each, pulled to VSS in power-down |
| VC | input | 0.75 to 1.55 V | Gain control, gain rises with VC, gate only |
| VCM | input | 1.15 V | Common-mode reference, gates only |
| IREF | input | 20 uA | Reference current, sourced into the pin; shunted to VSS in power-down, where the pin sits below 11 mV |
| B1, B0 | input | 0 or VDD | Bandwidth code, static, 00 is the widest |
| PD | input | 0 or VDD | Power-down, high is off; drives one inverter and the power-down switches |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Process corners | tt, ss and ff with the passives' low and high corners |
| Input common mode | VCM, 1.15 V |
| Source | 100 ohm a side, as in every bench |
| Load | 1 pF from each output to VSS |
| VC source | through 1 kohm, 1 ns edges in the settling benches |
| PD source | through 1 kohm, 1 ns edges |

## Electrical characteristics

Every row of the specification is held at the five corners tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V, -20 C) and ff_hot (1.71 V, 85 C), with the passives' corners, unless it says typical only. The worst corner is named beside each figure. The mismatch column is the worst of 10 fixed-seed samples at tt.

The source column says what was simulated. Extracted means the whole drawn VGA, every block and the top cell's wiring, extracted by Magic from its layout, capacitance only, with parallel fingers merged. Schematic means every block from its schematic, with junction areas and estimated wire loads. Model means the Python model of model/vga.py, with its parameters fitted to the block benches at that corner.

Unless another run is named, the figures come from `signoff run` on signoff/vga.toml and signoff/core.toml in `make test` on a fresh clone of commit ecf42d2. A few figures come from records of the fifth release, in which only vga_core was drawn and the other blocks were simulated from their schematics, and each of them says so.

| Parameter | Conditions | Limit | Typical | Worst corner | Mismatch | Source |
|---|---|---|---|---|---|---|
| Lowest gain | 1 MHz, VC = 0.75 V | at most 1 dB | -4.9 dB | -4.3 dB (ff_cold) | -3.9 dB | extracted |
| Highest gain | 1 MHz, VC = 1.55 V | at least 16 dB | 18.2 dB | 17.8 dB (ss_hot) | 18.1 dB | extracted |
| Gain span, lowest to highest VC | 1 MHz, 40 mVpp, transient | at least 15 dB | 23.1 dB | 22.3 dB (ff_hot) | | extracted |
| -3 dB bandwidth | code 00, at 1 / 9 / 16 dB | at least 20 MHz | 24.6 / 27.9 / 25.6 MHz | 22.0 / 24.9 / 22.3 MHz (ss_hot) | | extracted |
| Highest over lowest bandwidth | of the three above, typical only | at most 1.5 | 1.14 | | | extracted |
| Output swing at 1% THD | 1 MHz, at 0 / 9 / 16 dB | at least 400 mVpp | 659 / 1138 / 1142 mVpp | 589 mVpp (ff_cold) / 777 / 775 mVpp (ss_hot) | 650 / 1020 / 1031 mVpp | extracted |
| Input-referred noise | 2 MHz, highest gain, typical only | at most 25 nV/rtHz | 14.0 nV/rtHz | | | schematic |
| Settling to 1% | 25 mV input, VC from 0.75 to 1.55 V | at most 60 ns | 36.3 ns | 40.6 ns (ss_hot) | | extracted |
| Power | 1.8 V, typical only | at most 6 mW | 3.90 mW | | | extracted |
| Common-mode loop phase margin | worst bandwidth code | at least 55 deg | 71.9 deg | 69.2 deg (ss_cold) | | schematic |
| Start-up | from the end of the 1 us supply ramp to 10 mV of final | at most 5 us | 0.59 us | 0.86 us (ss_hot) | | extracted |
| Bandwidth with the core drawn | VC = VCM, code 00 | at least 20 MHz | 29.8 MHz | 26.4 MHz (ss_hot) | | vga_core extracted, the other blocks schematic |
| Model gain error against the transistors | VC from 0.75 to 1.55 V, typical only | at most 0.5 dB | 0.12 dB | | | model and extracted |
| Output 1 dB compression, spread across 1 to 16 dB (stretch) | 1 MHz | at most 2 dB | 0.38 dB | 1.13 dB (ss_hot) | | model |
| Output swing at 1% THD, lowest gain of the three (stretch) | 1 MHz | at least 600 mVpp | 659 mVpp | 589 mVpp (ff_cold), missed | | extracted |

The common-mode loop bench breaks the loop at the error amplifier's VSENSE gate inside the top level, so it builds the VGA from its block schematics with estimated wire loads, and its margin does not include the drawn wiring. The bandwidth with the core drawn is the row of the core's own sign-off, which simulates the whole VGA with vga_core extracted and every other block and the top level from their schematics.

At 0 dB the quad clips before either cell compresses. There the input is as large as the output, Gm34's signal current is largest against the quad's 200 uA, and the output is G12 less nearly all of G34, so the quad's cut-off shows at about 660 mVpp at tt. At ff_cold it comes at 589 mVpp, so the stretch row on a 600 mVpp swing is missed there. At 9 and 16 dB the input is smaller and the swing is set by Gm56 and the loads.

The figure of merit, gain range in dB times the lowest of the three bandwidths in MHz over the power in mW, is 23.1 dB x 24.6 MHz / 3.90 mW = 146 at tt. That is below the designs of the reference papers, which give 151 ("Novel voltage-controlled amplifiers for multistandard integrated radio receivers", the first VGA in Section V and its Table 1: 18 dB, 31 MHz, 3.7 mW) and 198 ("Compact variable gain amplifier for a multistandard WLAN/WiMAX/LTE receiver", abstract: 25 dB, 60 MHz, 4.2 mA at 1.8 V).

The design adds these characteristics, also from the run at ecf42d2 unless a run is named. Each one with a limit is one of the project's own rows, held at every corner unless it says otherwise.

| Parameter | Conditions | Limit | Typical | Worst corner or spread | Source |
|---|---|---|---|---|---|
| Output common mode | VCM = 1.15 V, 1.71 and 1.89 V | 1.10 to 1.20 V | 1.140 to 1.151 V | 1.121 to 1.169 V | schematic (gm56 bench) |
| Highest over lowest bandwidth | code 00, at 1, 9 and 16 dB | at most 1.15 at tt, 1.20 at every corner | 1.137 | 1.156 (ss_cold) | extracted |
| Highest over lowest bandwidth over the pin range | code 00, nine VC levels from 0.75 to 1.55 V, typical only | at most 1.25 | 1.227 (23.1 to 28.3 MHz) | | extracted |
| Power | 1.8 V, typical only | at most 4.0 mW | 3.90 mW | | extracted |
| Bandwidth of codes 01, 10 and 11 over code 00 | 9 dB gain | within 20% of 0.69, 0.50, 0.41 | 0.69, 0.52, 0.42 | 0.66 to 0.71, 0.50 to 0.55, 0.40 to 0.45 | extracted |
| Output 1 dB compression | 1 MHz, at 1 / 9 / 16 dB | spread at most 2 dB | 1487 / 1549 / 1556 mVpp, spread 0.39 dB | 1281 / 1229 / 1224 mVpp (ss_hot), spread 1.24 dB (ff_cold) | extracted (p1db bench) |
| Electromigration, worst current over the kit's limit at 90 C | supply straps and stripes, output tracks and via arrays, tt and ff_cold | at most 1 | 0.374 | 0.378 (ff_cold) | schematic currents on the drawn widths and via counts (em bench) |
| IR drop to the core's farthest source | the same | at most 5 mV | 1.62 mV | 1.63 mV (ff_cold) | the same |
| Output capacitance of each output | with 1 pF load, code 00 / 01 / 10 / 11 | | 2.06 / 2.99 / 3.92 / 4.85 pF | | extracted at code 00, with the capbank bench's steps (model bench) |
| Lowest and highest gain over 100 mismatch samples | `make montecarlo` at 100a0ec, fifth release | | sigma 0.48 and 0.04 dB at tt | sigma 0.42 and 0.04 dB at ff_hot, every sample in range | vga_core extracted |
| Gain slope over 1 to 16 dB | `make linearity` at 7ccde9a, fifth release | | 55.0 dB/V | 47.7 (ss_hot), 45.3 dB/V (ff_hot) | model |
| Deviation from a straight line in dB over 1 to 16 dB | `make linearity` at 7ccde9a, fifth release | | 1.04 dB | 1.21 dB (ff_hot) | model |
| IM3, two tones of 100 mVpp at the output | 1.0 and 1.1 MHz, 9 dB, `make intermod` at 7ccde9a, fifth release | | 80.6 dBc | | vga_core extracted |
| IIP3 and OIP3 | the same | | +2.26 and +11.25 dBV | model: +2.34 and +11.33 dBV | vga_core extracted and model |
| THD at 400 mVpp | 0 / 9 / 16 dB | | 0.264 / 0.052 / 0.048% (`make curves` at 7ccde9a, fifth release) | model: 0.249 / 0.059 / 0.051% | vga_core extracted and model |

dBV is the rms of one tone's differential voltage. Every row bench and block bench was also run at the twelve crossings of supply, temperature, process and passives that are not locked corners, in the fifth release with only vga_core drawn (`make crossings` at 100a0ec, recorded in [Crossings of the corner ranges](crossings.md)). The drawn VGA has not been run there. In that run every row held at every crossing except the stretch row on swing at 600 mVpp, which missed at ss with low passives and -20 C at 1.71 and 1.89 V and at ff with low passives, 1.71 V and -20 C (587, 598.5 and 599.7 mVpp). The 0 dB swing there is set by the quad's 200 uA, which the flatness rows hold down.

## Power-down

PD high switches the VGA off for the receiver's idle slots. One inverter in vga_bias makes PDB. An nfet shunts IREF to VSS and another holds VBN there, so every tail is off, and pfets pull the bias lines of the VQ source and of the VBN turnaround to VDD. The loads' bias line VBP is pulled to VDD while a node ENABLE is low. PD clears ENABLE at once, and at wake-up a 0.6 uA copy of the turnaround's current charges it, so the loads come on once VBN has settled (about 0.3 us after PD fell in the fifth release). The VBN pull-down is weak, so at entry the tails follow the loads off and the outputs fall rather than rise.

A second node, HOLD, is high while ENABLE is low and is then discharged by a copy of the tail current (about 1 us after PD fell in the fifth release). HOLD drives the two output pull-downs in vga_capbank, so neither output floats, and four nfets that hold the bank's bottom plates at VSS. An open bank switch would otherwise leave its plate to follow the output below VSS at entry and back up at wake-up, and the first code change would then kick the outputs by about 550 mV. With the plates held through power-down and the start of wake-up, they sit at VSS as after start-up. In the fifth release's capbank bench each output pull-down added 0.5 fF to its output, and the plate holds added 1.8 and 3.3 fF through the B0 and B1 capacitors at code 00.

The error amplifier's pair has a well node of its own. A pfet ties it to VDD while PDB is low, a pfet switch joins it to the pair's tail once HOLD has fallen, and 0.1 pF to VSS holds it near VDD between the two. In power-down the tail floats a threshold above VSENSE, near VSS, while VCMFB rests a threshold below VDD, so a well on the tail would leave VCMFB's drain forward biased. Five more nfets hold the bias cascode nodes (C0 to C3 and CN) at VSS, because the fall of the cascodes' gates at entry otherwise kicks them below VSS, where they float.

At entry and exit every junction then stays within 0.3 V of the supplies and of its well, no gate rises above 1.95 V and neither output rises above VDD - 0.2 V. The smallest margin is at ff_cold, where the 1 ns PD edge at entry lifts a gate 34 mV above VDD (26 mV under 1.95 V). The lowest junction falls to -0.20 V at ff_cold and -0.19 V at ss_cold in power-down, and the error amplifier's drains rise at most 1 mV above their well.

The pd bench holds PD high for 4 us and then drops it, with 25 mV at the input and VC = VCM. It runs four times, at codes 00 and 11 with 1 ns and 1 us PD edges, and the code-00 runs step the code to 11 at 12 us, 7 us after PD falls. The wake-up and the levels in power-down come from the code-00 run with 1 ns edges. Figures are from `signoff run signoff/vga.toml` at commit ecf42d2, at the five corners, on the extraction of the whole VGA.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Supply current in power-down | 3 to 4 us after PD rises, reference excluded | at most 1 uA at tt, 10 uA at every corner | 0.042 uA | 0.090 uA (ff_hot) | extracted |
| Differential output in power-down | | within 10 mV | below 1e-5 mV | below 2e-5 mV (ss_hot) | extracted |
| Output levels in power-down | | | 0.18 mV | 0.27 mV (ff_hot) | extracted |
| IREF pin in power-down | 20 uA into the pin | | 7.8 mV | 10.9 mV (ss_hot) | extracted |
| Wake-up | PD falling until the differential output stays within 1% of its final value | at most 2 us | 1.02 us | 1.02 us (tt), 0.92 to 0.99 us at the other corners | extracted |
| Gain at VC = VCM after a power-down cycle | 25 mV in, as a ratio | 2.24 to 3.98 | 3.56 | 3.38 (ss_hot) to 3.68 (ff_cold) | extracted |
| Node excursions at entry and exit | smallest margin to the limits above, codes 00 and 11, 1 ns and 1 us edges | at least 0 V | 0.113 V | 0.026 V (ff_cold) | extracted |
| Output common-mode move at the first code change | 00 to 11, 7 us after PD falls | at most 50 mV | 1.8 mV | 1.8 mV (ff_hot) | extracted |

The wake-up is paced by the bias lines. IREF first charges the reference branch, whose gates are small, and the 60 uA branch brings VBN to its level across about 18 pF of tail gates. ENABLE then releases VBP, and its 70 uA branch pulls it down across about 17 pF of load and bleed gates. The outputs rise once both lines are set and peak at 1.17 to 1.21 V.

## Recovery from overload and gain steps

The overload bench sets the highest gain (VC = 1.55 V) with 20 mV of differential input, applies 200 ns of 0.5 V or of 1.0 V, and returns to 20 mV. The steps bench moves VC between the pin ends and VCM with 25 mV of DC input and a 1 ns edge through 1 kohm. The overload bench measures to 1% of the final value, and the steps bench to 1% of the step.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Recovery after overload | 0.5 / 1.0 V for 200 ns, highest gain | at most 60 ns | 41.2 / 35.8 ns | 47.1 / 43.0 ns (ss_hot) | extracted |
| Output common mode during the overload | 0.5 / 1.0 V | | 1.01 to 1.14 / 1.05 to 1.14 V | lowest 0.95 V (ff_cold) / 1.00 V (ff_hot) | extracted |
| Gain step to mid gain | VC from 0.75 / 1.55 V to VCM | at most 60 ns | 38.7 / 38.9 ns | 43.7 / 43.5 ns (ss_hot) | extracted |
| Gain step from mid gain | VC from VCM to 0.75 / 1.55 V | at most 60 ns | 34.0 / 34.3 ns | 38.8 / 38.2 ns (ss_hot) | extracted |

While one half of Gm56 is cut off during an overload, the sense point no longer lies between the outputs, so the output common mode falls by up to about 200 mV below VCM. It returns with the differential output. What remains of the recovery time is the output pole: from six times its final value, the output needs about 6.3 time constants to come within 1%.

## Rejection and offset

The rejection bench runs at 1 MHz at 0 dB (VC from the gain curve, 0.97 V at tt) and at the highest gain (VC = 1.55 V). Supply rejection and CMRR are input-referred, as the differential gain over the gain from the disturbance to the differential output. Without mismatch the differential figures rest only on rounding and the extraction's small asymmetry (above 86 dB), so the mismatch samples are what counts.

| Parameter | Conditions | Limit | 10 samples at tt | 30 samples, worst corner, fifth release | Source |
|---|---|---|---|---|---|
| Supply rejection, differential | 1 MHz, 0 dB / highest gain | at least 35 dB | 51.1 / 72.4 dB worst | 42.0 / 60.1 dB (ss_hot) | extracted |
| CMRR | 1 MHz, 0 dB / highest gain | at least 35 dB | 47.3 / 65.5 dB worst | 39.6 / 57.5 dB (ss_cold) | extracted |
| Supply to output common mode | 1 MHz, as a rejection, every corner | at least 15 dB | 22.5 dB worst, and 23.1 dB (tt) and 20.0 dB (ff_hot) without mismatch | 20.2 dB (ff_hot) | extracted |
| Output offset | highest gain, inputs at VCM | | 0.2 to 11.6 mV, sigma 6.2 mV | sigma 7.6 mV, largest 20.1 mV (ss_cold) | extracted |
| Input-referred offset | the same, over the gain | | sigma 0.76 mV | sigma 0.94 mV (ss_cold) | extracted |

The 10-sample column and the corners without mismatch come from `signoff run signoff/vga.toml` at ecf42d2, on the extraction of the whole VGA. The 30-sample column was run once, outside CI, in the fifth release with only vga_core drawn (`signoff sim signoff/vga.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2` at 100a0ec, 12 min 4 s), and has not been run on the drawn VGA. Its supply-to-common-mode figure is the lowest of that release's nominal run and its 30 samples. In that run the worst of the 30 draws sat 8 to 10 dB under the worst of its own 10 at tt, and none came near 35 dB. The design notes (What sets the supply to output common mode) explain the common-mode figure and what 10 dB more would cost.

## The model against the transistors

The model bench fits the model at each corner and compares it with the whole VGA at 1, 9 and 16 dB of gain, each at its own VC. The transistors' noise is .noise with every block from its schematic, their compression is the p1db bench's staircase on the extraction, and their bandwidth is an AC run on the extraction. At tt (`signoff run signoff/vga.toml` at ecf42d2):

| Figure | Limit | 1 dB | 9 dB | 16 dB |
|---|---|---|---|---|
| Gain error over the pin range | at most 0.5 dB | 0.12 dB at worst (VC = 0.75 V) | | |
| Gain at the transistors' VC | | 0.00 dB | -0.01 dB | -0.02 dB |
| -3 dB bandwidth, code 00 | | 24.7 against 24.6 MHz | 27.9 against 27.9 MHz | 25.7 against 25.6 MHz |
| -3 dB bandwidth, code 11 | at most 5% | | 11.84 against 11.83 MHz (0.09%) | |
| Input-referred noise at 1 MHz | at most 0.5 dB | 100.0 against 99.5 nV/rtHz | 32.3 against 32.2 nV/rtHz | 16.6 against 16.5 nV/rtHz |
| Input-referred noise at 2 MHz | at most 0.5 dB at 1 and 9 dB | 92.4 against 91.9 nV/rtHz (0.05 dB) | 30.3 against 30.2 nV/rtHz (0.04 dB) | 15.4 against 15.3 nV/rtHz (0.07 dB) |
| Input-referred noise at 10 MHz | at most 0.5 dB | 84.7 against 84.1 nV/rtHz | 28.3 against 28.2 nV/rtHz | 14.2 against 14.1 nV/rtHz |
| Output 1 dB compression | at most 0.5 dB | 1600 against 1487 mVpp (+0.64 dB), missed | 1551 against 1549 mVpp (0.01 dB) | 1572 against 1556 mVpp (+0.09 dB) |

At the highest gain the model gives 14.020 nV/rtHz against 14.011 nV/rtHz from .noise. At 1 dB the quad clips before the cells compress, and the gain first rises, because Gm34's current subtracts there. The model places the 1 dB point 0.64 dB late, which misses the project's 0.5 dB row. That row stands open with this figure among the project's open items.

## Curves

The curves below come from records of the fifth release, with only vga_core drawn, and have not been drawn again for the whole VGA. Gain against VC from the model at tt, ss_hot and ff_hot (`make linearity` at 7ccde9a), with the best straight line over 1 to 16 dB dashed:

![Gain against VC at three corners](img/linearity.png)

Frequency response at 1, 9 and 16 dB, code 00, vga_core extracted (`make curves` at 7ccde9a):

![Frequency response](img/response.png)

THD at 1 MHz against the differential output level at 0, 9 and 16 dB (`make curves` at 7ccde9a). At 0 dB the THD rises steeply near 700 mVpp, where Gm34's signal current reaches the quad's 200 uA, while the curves at 9 and 16 dB stay low past 1000 mVpp. On the drawn VGA the swing rows find the 1% level at 0 dB at 659 mVpp at tt and 589 mVpp at ff_cold.

![THD against output level](img/thd_vs_level.png)

Input-referred noise at the highest gain, from .noise on the schematic (`make curves` at 7ccde9a), 14.0 nV/rtHz at 2 MHz, as on the schematics of the drawn VGA. Flicker noise raises it to about 65 nV/rtHz at 10 kHz.

![Input-referred noise spectrum](img/noise_spectrum.png)

IIP3 and OIP3 against gain from the model at tt, with the transistors at 9 dB (`make intermod` at 7ccde9a):

![IIP3 and OIP3 against gain](img/intermod.png)

Differential output after the gain step from VC = 0.75 V to 1.55 V with 25 mV at the input, and the 1% band (`make curves` at 7ccde9a, 32.4 ns there against 36.3 ns on the drawn VGA):

![Settling after the gain step](img/settling.png)

## Setting the VGA up

**VC.** The gain rises with VC. At tt, 1 dB is reached near VC = 0.99 V, 9 dB near 1.11 V and 16 dB near 1.27 V, and VC = VCM gives about 11.0 dB. Over 1 to 16 dB the slope is about 55 dB/V at tt (fifth release), and the gain flattens outside that span, so a gain loop should expect the slope to fall towards both ends of the pin range. VC drives one gate of the converter's pair and draws no DC current. The settling row assumes VC comes through 1 kohm with a 1 ns edge. The low end of the gain range moves most with mismatch (sigma 0.48 dB at tt over 100 samples in the fifth release), because it is the difference of two nearly equal currents.

**VCM.** VCM sets the input and output common mode and the quad's gate level (VQ follows it). It drives gates only, so any clean 1.15 V reference will do. The inputs must sit at VCM, as the channel filter's output does.

**IREF.** Source 20 uA into IREF. Every tail and VQ scale with it, so G12, G34 and Gout, and with them the gain range and the bandwidth, follow IREF's accuracy.

**B1 and B0.** They select the bandwidth, with 00 the widest. Codes 01, 10 and 11 add one, two and three 0.95 pF MIM units to each output and give 0.69, 0.52 and 0.42 of the code 00 bandwidth at tt. They drive the bank switches directly and must be static during reception.

**PD.** Hold PD low to receive. PD high turns every current off, pulls both outputs to VSS and shunts IREF to VSS, so the reference source may stay on. The supply current is measured 3 us after PD rises. After PD falls the output is back within 1% of its final value in about 1 us (1.02 us at tt), and the bank's plates are released once HOLD has fallen. A code change 7 us after PD falls moves the output common mode by less than 2 mV. PD drives one transistor-level inverter and the switches directly. Apart from that inverter the VGA contains no logic, so there is no logic bench, flow or logic fault.

## The model

model/vga.py holds the behavioural model. Its equations are those above, with Aii from the EKV form of a pair with a fixed tail (tanh(VCTRL / 2 n UT) in weak inversion) and Gout = Gfix + Gquad (1 - Aii^2) for the quad's drain-induced conductance. Noise is added as powers from each block's current density at the output node at the frequency asked for, read between the points of the output bench's .noise sweep (100 kHz to 20 MHz) on log-log axes, with the quad's share taken at VCM and scaled with 1 - Aii^2. Compression comes from Gm12's curve with its drains on the output node, from Gm34's through the quad at each gain's own VC, and from the output node's curves, all read against held outputs. Cout at code 00 comes from an AC run on the extraction of the whole VGA, and each other code adds the capbank bench's step. The model bench (benches/model_bench.py) runs the block benches at the same corner, fits these parameters, writes them to model_parameters.json in its run folder, and compares the model with the whole VGA as the table above shows. The VC points that the block decks and the model share are written once, in benches/blocks/conditions.spice. At tt the fit gives n = 1.26, IC = 1.41, G12 = 1.30 mS and G34 = 1.13 mS (run at ecf42d2).

The model's compression spread is the stretch row's figure. At ff_cold it is 0.28 dB against the transistors' 1.24 dB, because the model places the 1 dB point at 1 dB of gain 1.26 dB late there.

## What is not covered

- The model is held to the transistors at typical only. At the other four corners the model bench prints the same differences (gain error, compression, noise and code 11 bandwidth), which nothing gates. Its 1 dB compression point at 1 dB of gain, where the quad clips first, is 0.64 dB late at tt, which misses the project's row, and 0.36 to 1.26 dB late at the other corners, most at ff_cold.
- The common-mode loop's phase margin is taken on the schematics, because its bench breaks the loop inside the top level. The drawn wiring on VSENSE and VCMFB is not in it.
- The extraction of the whole VGA carries capacitance only, so the resistance of the signal wiring is not simulated. The supplies' resistance enters only the em bench's IR drop.
- The curves, the dB-linearity, the intermodulation, the 100-sample mismatch run, the crossings and the 30-sample rejection run come from the fifth release, with only vga_core drawn, and have not been run on the drawn VGA.
- Mismatch covers the gain, the swing, the rejection and the offset over 10 samples on the drawn VGA. Noise over mismatch was not run.
- THD and intermodulation are taken at 1 MHz only. Rejection is taken at 1 MHz only.
