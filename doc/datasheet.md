# Baseband VGA, SKY130, 1.8 V: datasheet

The VGA amplifies the baseband signal of a low-IF receiver between the channel filter and the ADC. It gives a continuous gain from about -5 dB to 18 dB, set by one control voltage, and drives 1 pF on each output with a -3 dB bandwidth above 20 MHz that moves little with gain. It is the three-transconductor amplifier of "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III). Gm12 sends the input current straight to the outputs, Gm34 sends it through a cross-coupled steering quad that passes a fraction Aii between -1 and +1, and Gm56, with its gates on the outputs, is the load:

    Av = (G12 - Aii G34) / Gout        f-3dB = Gout / (2 pi Cout)

All three cells keep a constant bias. Gout is G56 plus the output conductance of the loads and of the quad, and the quad's share, Gquad (1 - Aii^2), is largest where it splits its current evenly, so the bandwidth peaks at mid gain. Two PMOS sources in Gm34 supply 160 uA of its 360 uA a side from VDD, so the quad carries only 200 uA a side at half the width it would need for the whole current. Its share of Gout halves, and the bandwidth is 27.5, 31.2 and 28.7 MHz at 1, 9 and 16 dB at tt, a ratio of 1.14. A control converter turns VC against VCM into the quad's gate difference VCTRL, a common-mode loop holds the outputs at VCM, and PD switches every current off between receive slots.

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
| VDD, VSS | supply | 1.71 to 1.89 V | One 1.8 V supply, about 2.15 mA, 0.03 uA in power-down |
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

Every row of the specification is held at the five corners tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot, ff_cold and ff_hot (1.71 V, 85 C), with the passives' corners, unless it says typical only. The worst corner is named beside each figure. The mismatch column is the worst of 10 fixed-seed samples at tt.

The source column says what was simulated. Extracted means the whole VGA with vga_core (Gm34, the quad, Gm56 and its loads) extracted from its layout, capacitance only, and the other blocks from their schematics, which carry junction areas and estimated wire loads. Schematic means every block from its schematic. Model means the Python model of model/vga.py, with its parameters fitted to the block benches at that corner.

Unless another run is named, the figures come from `signoff run signoff/vga.toml` and `signoff run signoff/core.toml` at commit 100a0ec.

| Parameter | Conditions | Limit | Typical | Worst corner | Mismatch | Source |
|---|---|---|---|---|---|---|
| Lowest gain | 1 MHz, VC = 0.75 V | at most 1 dB | -4.8 dB | -4.4 dB (ff_hot) | -3.9 dB | extracted |
| Highest gain | 1 MHz, VC = 1.55 V | at least 16 dB | 18.2 dB | 17.8 dB (ff_hot) | 18.1 dB | extracted |
| Gain span, lowest to highest VC | 1 MHz, 40 mVpp, transient | at least 15 dB | 22.9 dB | 22.1 dB (ff_hot) | | extracted |
| -3 dB bandwidth | code 00, at 1 / 9 / 16 dB | at least 20 MHz | 27.5 / 31.2 / 28.7 MHz | 24.2 / 27.5 / 24.8 MHz (ss_hot) | | extracted |
| Highest over lowest bandwidth | of the three above, typical only | at most 1.5 | 1.14 | | | extracted |
| Output swing at 1% THD | 1 MHz, at 0 / 9 / 16 dB | at least 400 mVpp | 708 / 1212 / 1215 mVpp | 613 mVpp (ff_cold) / 764 / 758 mVpp (ss_hot) | 659 / 1142 / 1148 mVpp | extracted |
| Input-referred noise | 2 MHz, highest gain, typical only | at most 25 nV/rtHz | 14.0 nV/rtHz | | | schematic |
| Settling to 1% | 25 mV input, VC from 0.75 to 1.55 V | at most 60 ns | 32.4 ns | 36.4 ns (ss_hot) | | extracted |
| Power | 1.8 V, typical only | at most 6 mW | 3.90 mW | | | extracted |
| Common-mode loop phase margin | worst bandwidth code | at least 55 deg | 65.1 deg | 61.9 deg (ss_cold) | | extracted |
| Start-up | from the end of the 1 us supply ramp to 10 mV of final | at most 5 us | 0.29 us | 0.47 us (ss_hot) | | extracted |
| Bandwidth with the core drawn | VC = VCM, code 00 | at least 20 MHz | 31.6 MHz | 27.7 MHz (ss_hot) | | extracted |
| Model gain error against the transistors | VC from 0.75 to 1.55 V, typical only | at most 0.5 dB | 0.076 dB | | | model and extracted |
| Output 1 dB compression, spread across 1 to 16 dB (stretch) | 1 MHz | at most 2 dB | 0.25 dB | 1.60 dB (ss_hot) | | model |
| Output swing at 1% THD, lowest gain of the three (stretch) | 1 MHz | at least 600 mVpp | 708 mVpp | 613 mVpp (ff_cold) | | extracted |

At 0 dB the quad now clips before either cell compresses. There the input is as large as the output, Gm34's signal current is largest against the quad's 200 uA, and the output is G12 less nearly all of G34, so the quad's cut-off shows at about 700 mVpp. At 9 and 16 dB the input is smaller and the swing is set by Gm56 and the loads, as before.

The figure of merit, gain range in dB times the lowest of the three bandwidths in MHz over the power in mW, is 22.9 dB x 27.5 MHz / 3.90 mW = 161 at tt. The designs of the reference papers give 151 ("Novel voltage-controlled amplifiers for multistandard integrated radio receivers", the first VGA in Section V and its Table 1: 18 dB, 31 MHz, 3.7 mW) and 198 ("Compact variable gain amplifier for a multistandard WLAN/WiMAX/LTE receiver", abstract: 25 dB, 60 MHz, 4.2 mA at 1.8 V).

The design adds these characteristics, also from the run at 100a0ec unless a run is named. Each one with a limit is one of the project's own rows, held at every corner unless it says otherwise.

| Parameter | Conditions | Limit | Typical | Worst corner or spread | Source |
|---|---|---|---|---|---|
| Output common mode | VCM = 1.15 V, 1.71 and 1.89 V | 1.10 to 1.20 V | 1.151 to 1.161 V | 1.132 to 1.179 V | schematic (gm56 bench) |
| Highest over lowest bandwidth | code 00, at 1, 9 and 16 dB | at most 1.15 at tt, 1.20 at every corner | 1.136 | 1.155 (ss_cold) | extracted |
| Highest over lowest bandwidth over the pin range | code 00, nine VC levels from 0.75 to 1.55 V, typical only | at most 1.25 | 1.222 (25.9 to 31.6 MHz) | | extracted |
| Power | 1.8 V, typical only | at most 4.0 mW | 3.90 mW | | extracted |
| Bandwidth of codes 01, 10 and 11 over code 00 | 9 dB gain | within 20% of 0.69, 0.50, 0.41 | 0.66, 0.50, 0.40 | 0.64, 0.47, 0.37 (ss_cold) | extracted |
| Output 1 dB compression | 1 MHz, at 1 / 9 / 16 dB | spread at most 2 dB | 1577 / 1641 / 1648 mVpp, spread 0.38 dB | 1358 / 1243 / 1232 mVpp (ss_hot), spread 1.17 dB (ff_cold) | extracted (p1db bench) |
| Lowest and highest gain over 100 mismatch samples | `make montecarlo` at 100a0ec | | sigma 0.48 and 0.04 dB at tt | sigma 0.42 and 0.04 dB at ff_hot, every sample in range | extracted |
| Gain slope over 1 to 16 dB | `make linearity` at 7ccde9a | | 55.0 dB/V | 47.7 (ss_hot), 45.3 dB/V (ff_hot) | model |
| Deviation from a straight line in dB over 1 to 16 dB | `make linearity` at 7ccde9a | | 1.04 dB | 1.21 dB (ff_hot) | model |
| IM3, two tones of 100 mVpp at the output | 1.0 and 1.1 MHz, 9 dB, `make intermod` at 7ccde9a | | 80.6 dBc | | extracted |
| IIP3 and OIP3 | the same | | +2.26 and +11.25 dBV | model: +2.34 and +11.33 dBV | extracted and model |
| THD at 400 mVpp | 0 / 9 / 16 dB, `make curves` at 7ccde9a | | 0.264 / 0.052 / 0.048% | model: 0.241 / 0.052 / 0.045% (model bench at 100a0ec) | extracted and model |
| Output capacitance of each output | with 1 pF load, code 00 / 01 / 10 / 11 | | 1.83 / 2.76 / 3.68 / 4.61 pF | | extracted (model bench) |

dBV is the rms of one tone's differential voltage. Every row bench and block bench was also run at the twelve crossings of supply, temperature, process and passives that are not locked corners (`make crossings` at 100a0ec, recorded in [Crossings of the corner ranges](crossings.md)). Every row held at every crossing except the stretch row on swing at 600 mVpp, which missed at ss with low passives and -20 C at 1.71 and 1.89 V and at ff with low passives, 1.71 V and -20 C (587, 598.5 and 599.7 mVpp). The 0 dB swing there is set by the quad's 200 uA, which the flatness rows hold down.

## Power-down

PD high switches the VGA off for the receiver's idle slots. One inverter in vga_bias makes PDB. An nfet shunts IREF to VSS and another holds VBN there, so every tail is off, and pfets pull the bias lines of the VQ source and of the VBN turnaround to VDD. The loads' bias line VBP is pulled to VDD while a node ENABLE is low. PD clears ENABLE at once, and at wake-up a 0.6 uA copy of the turnaround's current charges it, so the loads come on about 0.3 us after PD falls, once VBN has settled. The VBN pull-down is weak, so at entry the tails follow the loads off and the outputs fall rather than rise.

A second node, HOLD, is high while ENABLE is low and is then discharged by a copy of the tail current, about 1 us after PD falls. HOLD drives the two output pull-downs in vga_capbank, so neither output floats, and four nfets that hold the bank's bottom plates at VSS. An open bank switch would otherwise leave its plate to follow the output below VSS at entry and back up at wake-up, and the first code change would then kick the outputs by about 550 mV. With the plates held until the outputs have settled, they sit at VSS as after start-up. Each output pull-down adds 0.5 fF to its output, and the plate holds add 1.8 and 3.3 fF through the B0 and B1 capacitors at code 00.

The error amplifier's pair has a well node of its own. A pfet ties it to VDD while PDB is low, a pfet switch joins it to the pair's tail once HOLD has fallen, and 0.1 pF to VSS holds it near VDD between the two. In power-down the tail floats a threshold above VSENSE, near VSS, while VCMFB rests a threshold below VDD, so a well on the tail would leave VCMFB's drain forward biased. Five more nfets hold the bias cascode nodes (C0 to C3 and CN) at VSS, because the fall of the cascodes' gates at entry otherwise kicks them below VSS, where they float.

At entry and exit every junction then stays within 0.3 V of the supplies and of its well, no gate rises above 1.95 V and neither output rises above VDD - 0.2 V. The smallest margin is at ff_cold, where the 1 ns PD edge lifts the gate line VBT 28 mV above VDD (32 mV under 1.95 V). The lowest junctions are the Gm56 sources, which drift to -0.22 V at ff_cold and -0.21 V at ss_cold once the tail bias has fallen, and the pair's well rises at most 75 mV above VDD (ff_cold) before HOLD joins it to the tail.

The pd bench holds PD high for 4 us and then drops it, with 25 mV at the input and VC = VCM. It runs four times, at codes 00 and 11 with 1 ns and 1 us PD edges, and the code-00 runs step the code to 11 at 12 us, 7 us after PD falls. The wake-up and the levels in power-down come from the code-00 run with 1 ns edges. Figures are from `signoff run signoff/vga.toml` at commit 100a0ec, at the five corners, with vga_core extracted.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Supply current in power-down | 3 to 4 us after PD rises, reference excluded | at most 1 uA at tt, 10 uA at every corner | 0.030 uA | 0.081 uA (ff_hot) | extracted |
| Differential output in power-down | | within 10 mV | below 1e-5 mV | below 1e-5 mV | extracted |
| Output levels in power-down | | | 0.11 mV | 0.15 mV (ss_hot) | extracted |
| IREF pin in power-down | 20 uA into the pin | | 7.8 mV | 10.9 mV (ss_hot) | extracted |
| Wake-up | PD falling until the differential output stays within 1% of its final value | at most 2 us | 0.69 us | 0.71 us (ss_hot) | extracted |
| Gain at VC = VCM after a power-down cycle | 25 mV in, as a ratio | 2.24 to 3.98 | 3.57 | 3.65 (ff_cold) | extracted |
| Node excursions at entry and exit | smallest margin to the limits above, codes 00 and 11, 1 ns and 1 us edges | at least 0 V | 0.117 V | 0.032 V (ff_cold) | extracted |
| Output common-mode move at the first code change | 00 to 11, 7 us after PD falls | at most 50 mV | 3.5 mV | 3.6 mV (ff_cold) | extracted |

The wake-up is paced by the bias lines. IREF first charges the reference branch, whose gates are small, and the 60 uA branch brings VBN to its level across about 18 pF of tail gates. ENABLE then releases VBP, and its 70 uA branch pulls it down across about 17 pF of load and bleed gates. The outputs rise once both lines are set and peak at 1.18 to 1.21 V, so the quad gates stay below VDD. HOLD falls 0.2 to 0.4 us after the output common mode has settled within 10 mV.

## Recovery from overload and gain steps

The overload bench sets the highest gain (VC = 1.55 V) with 20 mV of differential input, applies 200 ns of 0.5 V or of 1.0 V, and returns to 20 mV. The steps bench moves VC between the pin ends and VCM with 25 mV of DC input and a 1 ns edge through 1 kohm. Both measure to 1% of the final value.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Recovery after overload | 0.5 / 1.0 V for 200 ns, highest gain | at most 60 ns | 37.2 / 32.0 ns | 42.6 / 39.0 ns (ss_hot) | extracted |
| Output common mode during the overload | 0.5 / 1.0 V | | 1.00 to 1.15 / 1.05 to 1.15 V | lowest 0.96 V (ff_cold) / 1.00 V (ff_hot) | extracted |
| Gain step to mid gain | VC from 0.75 / 1.55 V to VCM | at most 60 ns | 35.0 / 35.4 ns | 39.7 / 39.9 ns (ss_hot) | extracted |
| Gain step from mid gain | VC from VCM to 0.75 / 1.55 V | at most 60 ns | 30.1 / 30.5 ns | 34.7 / 34.1 ns (ss_hot) | extracted |

While one half of Gm56 is cut off during an overload, the sense point no longer lies between the outputs, so the output common mode falls by up to about 190 mV. It returns with the differential output. What remains of the recovery time is the output pole: from six times its final value, the output needs about 6.3 time constants to come within 1%.

## Rejection and offset

The rejection bench runs at 1 MHz at 0 dB (VC from the gain curve, 0.99 V at tt) and at the highest gain (VC = 1.55 V). Supply rejection and CMRR are input-referred, as the differential gain over the gain from the disturbance to the differential output. Without mismatch the differential figures rest only on rounding and the extraction's small asymmetry (above 115 dB), so the mismatch samples are what counts.

| Parameter | Conditions | Limit | 10 samples at tt | 30 samples, worst corner | Source |
|---|---|---|---|---|---|
| Supply rejection, differential | 1 MHz, 0 dB / highest gain | at least 35 dB | 51.3 / 72.5 dB worst | 42.0 / 60.1 dB (ss_hot) | extracted |
| CMRR | 1 MHz, 0 dB / highest gain | at least 35 dB | 44.4 / 62.8 dB worst | 39.6 / 57.5 dB (ss_cold) | extracted |
| Supply to output common mode | 1 MHz, as a rejection, every corner | at least 15 dB | 23.6 dB (tt) | 20.2 dB (ff_hot) | extracted |
| Output offset | highest gain, inputs at VCM | | 2.6 to 10.8 mV, sigma 6.0 mV | sigma 7.6 mV, largest 20.1 mV (ss_cold) | extracted |
| Input-referred offset | the same, over the gain | | sigma 0.74 mV | sigma 0.94 mV (ss_cold) | extracted |

The 10-sample column comes from `signoff run signoff/vga.toml` at 100a0ec. The 30-sample column was run once, outside CI, on the same design (`signoff sim signoff/vga.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2` at 100a0ec, 12 min 4 s); its supply-to-common-mode figure is the lowest of the nominal run and the 30 samples. The worst of the 30 draws sits 8 to 10 dB under the worst of the 10 at tt, and none comes near 35 dB. The design notes (What sets the supply to output common mode) explain the common-mode figure and what 10 dB more would cost.

## The model against the transistors

The model bench fits the model at each corner and compares it with the whole VGA at 1, 9 and 16 dB of gain, each at its own VC. The transistors' noise is .noise with the core from its schematics, their compression is the p1db bench's staircase, and their bandwidth is an AC run with the core extracted. At tt (`signoff run signoff/vga.toml` at 100a0ec):

| Figure | Limit | 1 dB | 9 dB | 16 dB |
|---|---|---|---|---|
| Gain error over the pin range | at most 0.5 dB | 0.076 dB at worst (VC = 0.75 V) | | |
| Gain at the transistors' VC | | -0.03 dB | -0.01 dB | -0.02 dB |
| -3 dB bandwidth, code 00 | | 27.8 against 27.5 MHz | 31.3 against 31.2 MHz | 28.9 against 28.7 MHz |
| -3 dB bandwidth, code 11 | at most 5% | | 12.44 against 12.40 MHz (0.37%) | |
| Input-referred noise at 1 MHz | at most 0.5 dB | 100.0 against 99.6 nV/rtHz | 32.4 against 32.3 nV/rtHz | 16.6 against 16.5 nV/rtHz |
| Input-referred noise at 2 MHz | at most 0.5 dB at 1 and 9 dB | 92.4 against 91.9 nV/rtHz (0.04 dB) | 30.4 against 30.2 nV/rtHz (0.04 dB) | 15.4 against 15.3 nV/rtHz (0.07 dB) |
| Input-referred noise at 10 MHz | at most 0.5 dB | 84.7 against 84.2 nV/rtHz | 28.4 against 28.2 nV/rtHz | 14.2 against 14.1 nV/rtHz |
| Output 1 dB compression | at most 0.5 dB | 1652 against 1577 mVpp (+0.40 dB) | 1642 against 1641 mVpp (0.01 dB) | 1664 against 1648 mVpp (+0.08 dB) |

At the highest gain the model gives 14.026 nV/rtHz against 14.021 nV/rtHz from .noise. At 1 dB the quad clips before the cells compress, and the gain first rises, because Gm34's current subtracts there. The model places the 1 dB point 0.40 dB late, the largest difference of the table.

## Curves

Gain against VC from the model at tt, ss_hot and ff_hot (`make linearity`), with the best straight line over 1 to 16 dB dashed:

![Gain against VC at three corners](img/linearity.png)

Frequency response at 1, 9 and 16 dB, code 00, core extracted (`make curves`):

![Frequency response](img/response.png)

THD at 1 MHz against the differential output level at 0, 9 and 16 dB (`make curves`). At 0 dB the THD rises steeply near 700 mVpp, where Gm34's signal current reaches the quad's 200 uA, while the curves at 9 and 16 dB stay low past 1000 mVpp. The swing rows find the 1% level itself, which is 708 mVpp at tt and 613 mVpp at ff_cold, at 0 dB.

![THD against output level](img/thd_vs_level.png)

Input-referred noise at the highest gain, from .noise on the schematic (`make curves`), 14.0 nV/rtHz at 2 MHz. Flicker noise raises it to about 65 nV/rtHz at 10 kHz.

![Input-referred noise spectrum](img/noise_spectrum.png)

IIP3 and OIP3 against gain from the model at tt, with the transistors at 9 dB (`make intermod`):

![IIP3 and OIP3 against gain](img/intermod.png)

Differential output after the gain step from VC = 0.75 V to 1.55 V with 25 mV at the input, and the 1% band (`make curves`):

![Settling after the gain step](img/settling.png)

## Setting the VGA up

**VC.** The gain rises with VC. At tt, 1 dB is reached near VC = 0.99 V, 9 dB near 1.11 V and 16 dB near 1.27 V, and VC = VCM gives about 11.1 dB. Over 1 to 16 dB the slope is about 55 dB/V at tt, and the gain flattens outside that span, so a gain loop should expect the slope to fall towards both ends of the pin range. VC drives one gate of the converter's pair and draws no DC current. The settling row assumes VC comes through 1 kohm with a 1 ns edge. The low end of the gain range moves most with mismatch (sigma 0.48 dB at tt), because it is the difference of two nearly equal currents.

**VCM.** VCM sets the input and output common mode and the quad's gate level (VQ follows it). It drives gates only, so any clean 1.15 V reference will do. The inputs must sit at VCM, as the channel filter's output does.

**IREF.** Source 20 uA into IREF. Every tail and VQ scale with it, so G12, G34 and Gout, and with them the gain range and the bandwidth, follow IREF's accuracy.

**B1 and B0.** They select the bandwidth, with 00 the widest. Codes 01, 10 and 11 add one, two and three 0.95 pF MIM units to each output and give about 0.66, 0.50 and 0.40 of the code 00 bandwidth. They drive the bank switches directly and must be static during reception.

**PD.** Hold PD low to receive. PD high turns every current off, pulls both outputs to VSS and shunts IREF to VSS, so the reference source may stay on. The supply current is measured 3 us after PD rises. After PD falls the output is back within 1% of its final value in about 0.7 us, and the bank's plates are released about 1 us after PD falls, so a code change is clean from then on. PD drives one transistor-level inverter and the switches directly. Apart from that inverter the VGA contains no logic, so there is no logic bench, flow or logic fault.

## The model

model/vga.py holds the behavioural model. Its equations are those above, with Aii from the EKV form of a pair with a fixed tail (tanh(VCTRL / 2 n UT) in weak inversion) and Gout = Gfix + Gquad (1 - Aii^2) for the quad's drain-induced conductance. Noise is added as powers from each block's current density at the output node at the frequency asked for, read between the points of the output bench's .noise sweep (100 kHz to 20 MHz) on log-log axes, with the quad's share taken at VCM and scaled with 1 - Aii^2. Compression comes from Gm12's curve with its drains on the output node, from Gm34's through the quad at each gain's own VC, and from the output node's curves, all read against held outputs. Each bandwidth code has its own Cout from the capbank bench. The model bench (benches/model_bench.py) runs the block benches at the same corner, fits these parameters, writes them to model_parameters.json in its run folder, and compares the model with the whole VGA as the table above shows. The VC points that the block decks and the model share are written once, in benches/blocks/conditions.spice. At tt the fit gives n = 1.26, IC = 1.405, G12 = 1.30 mS and G34 = 1.13 mS.

Earlier the model compressed 0.3 to 0.9 dB early at low gain, because it took Gm34's curve through a fully steered quad and Gm12's with its drains held at VCM. That alone made the compression stretch row miss at ff_cold (2.45 dB). With the quad at each gain's own VC the model's spread is 1.68 dB there and the transistors' 1.46 dB.

## What is not covered

- Only vga_core is drawn, with Gm34's bleed in its load rows. Gm12, the common-mode loop, the bias, the converter and the bank are schematics, and there is no top-level layout, so the output capacitance of the routing to the ADC is not included.
- No check covers electromigration. The core's supplies reach the devices through the guard rings, and the review of the third release found up to 0.37 mA in one via1 against the kit's 0.29 mA at 90 C. The output drains carry up to about 30 uA a strip in local interconnect. Both belong to the drawing of the whole VGA.
- The model is held to the transistors at typical only. At the other four corners the model bench prints the same differences (gain error, compression, noise and code 11 bandwidth), which nothing gates. Its 1 dB compression point at 1 dB of gain, where the quad clips first, is 0.79 dB late at ff_hot (`make linearity` at 7ccde9a) and 1.20 dB late at ss with low passives, 1.89 V and -20 C (`make crossings` at 100a0ec).
- Mismatch covers the gain range over 100 samples, and the swing, rejection and offset over 10. Noise over mismatch was not run.
- THD and intermodulation are taken at 1 MHz only. Rejection is taken at 1 MHz only.
