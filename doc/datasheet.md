# Baseband VGA, SKY130, 1.8 V: datasheet

The VGA amplifies the baseband signal of a low-IF receiver between the channel filter and the ADC. It gives a continuous gain from about -5 dB to 18 dB, set by one control voltage, and drives 1 pF on each output with a -3 dB bandwidth above 20 MHz that moves little with gain. It is the three-transconductor amplifier of "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III). Gm12 sends the input current straight to the outputs, Gm34 sends it through a cross-coupled steering quad that passes a fraction Aii between -1 and +1, and Gm56, with its gates on the outputs, is the load:

    Av = (G12 - Aii G34) / Gout        f-3dB = Gout / (2 pi Cout)

All three cells keep a constant bias. Gout is G56 plus the output conductance of the loads and of the quad, and the quad's share, Gquad (1 - Aii^2), is largest where it splits its current evenly. The bandwidth therefore peaks at mid gain (33.9 MHz at 9 dB against 27.1 and 27.3 MHz at 1 and 16 dB at tt) instead of staying flat, well inside the specification's ratio of 1.5. A control converter turns VC against VCM into the quad's gate difference VCTRL, a common-mode loop holds the outputs at VCM, and PD switches every current off between receive slots.

```
            VDD ──┬──────────────┬──────────────┐
                  │ PMOS loads ◄─┼── vga_cmfb ◄──┼── VSENSE (Gm56 midpoint), VCM
 INP,INM ─┬─► vga_gm12 ───────►  OUTP,OUTM ─────┼──► 1 pF each (ADC)
          │                      ▲   ▲          │
          └─► vga_gm34 ─► vga_quad   vga_gm56 ◄─┘   vga_capbank (B1,B0, PD pull-downs)
                             ▲
 VC, VCM ──► vga_ctrl ─ VCTRLP,VCTRLM     IREF, PD ──► vga_bias ─► all tails, VQ
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | One 1.8 V supply, about 2.5 mA, 0.15 uA in power-down |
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

Unless another run is named, the figures come from `make test` at commit b03b115, which ran `signoff run signoff/vga.toml` and `signoff run signoff/core.toml`.

| Parameter | Conditions | Limit | Typical | Worst corner | Mismatch | Source |
|---|---|---|---|---|---|---|
| Lowest gain | 1 MHz, VC = 0.75 V | at most 1 dB | -5.0 dB | -4.7 dB (ff_hot) | -4.1 dB | extracted |
| Highest gain | 1 MHz, VC = 1.55 V | at least 16 dB | 18.1 dB | 17.6 dB (ss_hot) | 18.1 dB | extracted |
| Gain span, lowest to highest VC | 1 MHz, 40 mVpp, transient | at least 15 dB | 23.1 dB | 22.3 dB (ff_hot) | | extracted |
| -3 dB bandwidth | code 00, at 1 / 9 / 16 dB | at least 20 MHz | 27.1 / 33.9 / 27.3 MHz | 24.3 / 30.0 / 23.5 MHz (ss_hot) | | extracted |
| Highest over lowest bandwidth | of the three above, typical only | at most 1.5 | 1.25 | | | extracted |
| Output swing at 1% THD | 1 MHz, at 0 / 9 / 16 dB | at least 400 mVpp | 1023 / 1081 / 1126 mVpp | 667 / 712 / 704 mVpp (ss_hot) | 887 / 994 / 1038 mVpp | extracted |
| Input-referred noise | 2 MHz, highest gain, typical only | at most 25 nV/rtHz | 14.6 nV/rtHz | | | schematic |
| Settling to 1% | 25 mV input, VC from 0.75 to 1.55 V | at most 60 ns | 35.1 ns | 38.9 ns (ss_hot) | | extracted |
| Power | 1.8 V, typical only | at most 6 mW | 4.56 mW | | | extracted |
| Common-mode loop phase margin | worst bandwidth code | at least 55 deg | 67.5 deg | 65.1 deg (ss_cold) | | extracted |
| Start-up | from the end of the 1 us supply ramp to 10 mV of final | at most 5 us | 0 us | 0.06 us (ss_cold) | | extracted |
| Bandwidth with the core drawn | VC = VCM, code 00 | at least 20 MHz | 33.9 MHz | 29.9 MHz (ss_hot) | | extracted |
| Model gain error against the transistors | VC from 0.75 to 1.55 V, typical only | at most 0.5 dB | 0.093 dB | | | model and extracted |
| Output 1 dB compression, spread across 1 to 16 dB (stretch) | 1 MHz | at most 2 dB | 0.67 dB | 1.68 dB (ff_cold) | | model |
| Output swing at 1% THD, lowest gain of the three (stretch) | 1 MHz | at least 600 mVpp | 1023 mVpp | 667 mVpp (ss_hot) | | extracted |

The outputs are inside 10 mV of their final levels when the supply ramp ends at four of the five corners, which is why the start-up figure is 0 us there.

The design adds these characteristics, also from `make test` at b03b115 unless a run is named. Each one with a limit is one of the project's own rows, held at every corner unless it says otherwise.

| Parameter | Conditions | Limit | Typical | Worst corner or spread | Source |
|---|---|---|---|---|---|
| Output common mode | VCM = 1.15 V, 1.71 and 1.89 V | 1.10 to 1.20 V | 1.149 to 1.160 V | 1.130 to 1.179 V | schematic (gm56 bench) |
| Bandwidth of codes 01, 10 and 11 over code 00 | 9 dB gain | within 20% of 0.69, 0.50, 0.41 | 0.69, 0.52, 0.42 | 0.67 (ss_cold), 0.55 (ff_hot), 0.45 (ff_hot) | extracted |
| Output 1 dB compression | 1 MHz, at 1 / 9 / 16 dB | spread at most 2 dB | 1519 / 1569 / 1596 mVpp, spread 0.43 dB | 1139 / 1185 / 1171 mVpp (ss_hot), spread 1.46 dB (ff_cold) | extracted (p1db bench) |
| Lowest and highest gain over 100 mismatch samples | `make montecarlo` at ab2ce4f | | sigma 0.50 and 0.04 dB at tt | sigma 0.45 and 0.04 dB at ff_hot, every sample in range | extracted |
| Gain slope over 1 to 16 dB | `make linearity` at b03b115 | | 53.0 dB/V | 46.2 (ss_hot), 44.2 dB/V (ff_hot) | model |
| Deviation from a straight line in dB over 1 to 16 dB | `make linearity` at b03b115 | | 0.80 dB | 1.06 dB (ff_hot) | model |
| IM3, two tones of 100 mVpp at the output | 1.0 and 1.1 MHz, 9 dB, `make intermod` at b03b115 (the transistors' run at 8c0ff2b, a later commit of the same design) | | 76.5 dBc | | extracted |
| IIP3 and OIP3 | the same | | +0.23 and +9.23 dBV | model: +0.22 and +9.24 dBV | extracted and model |
| THD at 400 mVpp | 0 / 9 / 16 dB, `make curves` at 57386f2 | | 0.126 / 0.083 / 0.066% | model: 0.128 / 0.083 / 0.065% (model bench) | extracted and model |
| Output capacitance of each output | with 1 pF load, code 00 / 01 / 10 / 11 | | 2.04 / 2.97 / 3.90 / 4.82 pF | | extracted (model bench) |

dBV is the rms of one tone's differential voltage. Every row bench and block bench was also run at the twelve crossings of supply, temperature, process and passives that are not locked corners (`make crossings` at b03b115, recorded in [Crossings of the corner ranges](crossings.md)). Every row held at every crossing. The model's stretch row ocp1db_spread missed at ss with low passives and -20 C at both supply ends (2.08 and 2.12 dB against 2 dB), and there the transistors' own spread came closest to the project's row p1db_spread (1.97 dB against 2 dB).

## Power-down

PD high switches the VGA off for the receiver's idle slots. One inverter in vga_bias makes PDB. An nfet shunts IREF to VSS and another holds VBN there, so every tail is off, and pfets pull the bias lines of the VQ source and of the VBN turnaround to VDD. The loads' bias line VBP is pulled to VDD while a node ENABLE is low. PD clears ENABLE at once, and at wake-up a 0.6 uA copy of the turnaround's current charges it, so the loads come on about 0.3 us after PD falls, once VBN has settled. The VBN pull-down is weak, so at entry the tails follow the loads off and the outputs fall rather than rise. With every tail off the common-mode loop carries no current, so VCMFB needs no switch of its own.

A second node, HOLD, is high while ENABLE is low and is then discharged by a copy of the tail current, about 1 us after PD falls. HOLD drives the two output pull-downs in vga_capbank, so neither output floats, and four nfets that hold the bank's bottom plates at VSS. An open bank switch would otherwise leave its plate to follow the output below VSS at entry and back up at wake-up, and the first code change would then kick the outputs by about 550 mV. With the plates held until the outputs have settled, they sit at VSS as after start-up. Each output pull-down adds 0.5 fF to its output, and the plate holds add 1.8 and 3.3 fF through the B0 and B1 capacitors at code 00.

Five more nfets hold the bias cascode nodes (C0 to C3 and CN) at VSS, because the fall of the cascodes' gates at entry otherwise kicks them below VSS, where they float. At entry and exit every junction then stays within 0.3 V of the supplies, no gate rises above 1.95 V and neither output rises above VDD - 0.2 V. The lowest junctions are the Gm56 sources, which drift to -0.225 V at ss_cold after the tail bias has fallen, and the highest gate is VBT, which the 1 ns PD edge lifts 28 mV above VDD at ff_cold.

One junction is forward biased in power-down. The error amplifier's pair has its well on its tail node, which rests one threshold above VSENSE and so near VSS, while VCMFB, a drain of the pair, rests one threshold below VDD to keep the common-mode loads off. The well sits 0.52 to 0.63 V below VCMFB at every corner, in each of the four runs. Clearing this needs a change in vga_cmfb, and no row judges it.

The pd bench holds PD high for 4 us and then drops it, with 25 mV at the input and VC = VCM. It runs four times, at codes 00 and 11 with 1 ns and 1 us PD edges, and the code-00 runs step the code to 11 at 12 us, 7 us after PD falls. The wake-up and the levels in power-down come from the code-00 run with 1 ns edges. Figures are from `signoff sim signoff/vga.toml pd --schematic` at commit aab9e14, at the five corners.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Supply current in power-down | 3 to 4 us after PD rises, reference excluded | at most 1 uA at tt, 10 uA at every corner | 0.36 uA | 2.06 uA (ff_hot) | schematic |
| Differential output in power-down | | within 10 mV | below 1e-7 mV | below 1e-6 mV | schematic |
| Output levels in power-down | | | 1.5 mV | 10.1 mV (ff_hot) | schematic |
| IREF pin in power-down | 20 uA into the pin | | 7.8 mV | 10.9 mV (ss_hot) | schematic |
| Wake-up | PD falling until the differential output stays within 1% of its final value | at most 2 us | 0.68 us | 0.69 us (ss_hot) | schematic |
| Gain at VC = VCM after a power-down cycle | 25 mV in, as a ratio | 2.24 to 3.98 | 3.56 | 3.64 (ff_cold) | schematic |
| Node excursions at entry and exit | smallest margin to the three limits above, codes 00 and 11, 1 ns and 1 us edges | at least 0 V | 0.117 V | 0.032 V (ff_cold) | schematic |
| Output common-mode move at the first code change | 00 to 11, 7 us after PD falls | at most 50 mV | 3.8 mV | 3.9 mV (ss_cold) | schematic |
| Error amplifier's well below its drains | in power-down | | 0.57 V | 0.63 V (ss_cold) | schematic |

The wake-up is paced by the bias lines. IREF first charges the reference branch, whose gates are small, and the 100 uA turnaround brings VBN to its level across about 20 pF of tail gates. ENABLE then releases VBP, and its 100 uA branch pulls it down across about 20 pF of load gates. The outputs rise once both lines are set and peak at 1.18 to 1.21 V, so the quad gates stay below VDD. HOLD falls 0.2 to 0.4 us after the output common mode has settled within 10 mV.

## Recovery from overload and gain steps

The overload bench sets the highest gain (VC = 1.55 V) with 20 mV of differential input, applies 200 ns of 0.5 V or of 1.0 V, and returns to 20 mV. The steps bench moves VC between the pin ends and VCM with 25 mV of DC input and a 1 ns edge through 1 kohm. Both measure to 1% of the final value.

| Parameter | Conditions | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|---|
| Recovery after overload | 0.5 / 1.0 V for 200 ns, highest gain | at most 60 ns | 42.5 / 37.5 ns | 46.6 / 44.5 ns (ss_hot) | extracted |
| Output common mode during the overload | 0.5 / 1.0 V | | 1.00 to 1.16 / 1.04 to 1.15 V | lowest 0.95 V (ff_cold) / 0.99 V (ff_hot) | extracted |
| Gain step to mid gain | VC from 0.75 / 1.55 V to VCM | at most 60 ns | 33.2 / 35.3 ns | 37.9 / 39.3 ns (ss_hot) | extracted |
| Gain step from mid gain | VC from VCM to 0.75 / 1.55 V | at most 60 ns | 32.1 / 32.8 ns | 36.7 / 36.5 ns (ss_hot) | extracted |

While one half of Gm56 is cut off during an overload, the sense point no longer lies between the outputs, so the output common mode falls by up to about 200 mV. It returns with the differential output. What remains of the recovery time is the output pole: from six times its final value, the output needs about 6.3 time constants to come within 1%.

## Rejection and offset

The rejection bench runs at 1 MHz at 0 dB (VC from the gain curve, 0.99 V at tt) and at the highest gain (VC = 1.55 V). Supply rejection and CMRR are input-referred, as the differential gain over the gain from the disturbance to the differential output. Without mismatch the differential figures rest only on rounding and the extraction's small asymmetry (above 115 dB), so the mismatch samples are what counts.

| Parameter | Conditions | Limit | 10 samples at tt | 30 samples, worst corner | Source |
|---|---|---|---|---|---|
| Supply rejection, differential | 1 MHz, 0 dB / highest gain | at least 35 dB | 49.8 / 65.4 dB worst | 37.1 dB (ss_cold) / 54.4 dB (ss_cold) | extracted |
| CMRR | 1 MHz, 0 dB / highest gain | at least 35 dB | 41.7 / 58.9 dB worst | 39.1 dB (ss_hot) / 55.1 dB (ss_hot) | extracted |
| Supply to output common mode | 1 MHz, as a rejection, every corner | at least 15 dB | 24.0 dB (tt) | 20.6 dB (ff_hot) | extracted |
| Output offset | highest gain, inputs at VCM | | 2.2 to 21.0 mV, sigma 6.4 mV | sigma 11.8 mV (ss_cold) | extracted |
| Input-referred offset | the same, over the gain | | sigma 0.80 mV | sigma 1.48 mV (ss_cold) | extracted |

The 30-sample column was run once, outside CI, before the bias lines were made stiffer (`signoff sim signoff/vga.toml rejection --samples 30` at 6e01f78). It shows that the 10 samples at tt miss the worst draw, whose output offset is about 30 mV. The design notes (What sets the supply to output common mode) explain the common-mode figure and what 10 dB more would cost.

## The model against the transistors

The model bench fits the model at each corner and compares it with the whole VGA at 1, 9 and 16 dB of gain, each at its own VC. The transistors' noise is .noise with the core from its schematics, their compression is the p1db bench's staircase, and their bandwidth is an AC run with the core extracted. At tt (`make test` at b03b115):

| Figure | Limit | 1 dB | 9 dB | 16 dB |
|---|---|---|---|---|
| Gain error over the pin range | at most 0.5 dB | 0.093 dB at worst (VC = 0.75 V) | | |
| Gain at the transistors' VC | | -0.04 dB | +0.02 dB | -0.04 dB |
| -3 dB bandwidth, code 00 | | 27.4 against 27.1 MHz | 33.9 against 33.9 MHz | 27.7 against 27.3 MHz |
| -3 dB bandwidth, code 11 | at most 5% | | 14.34 against 14.32 MHz (0.12%) | |
| Input-referred noise at 2 MHz | at most 0.5 dB at 1 and 9 dB | 91.6 against 90.8 nV/rtHz (0.07 dB) | 29.3 against 29.1 nV/rtHz (0.04 dB) | 16.1 against 16.0 nV/rtHz (0.09 dB) |
| Output 1 dB compression | at most 0.5 dB | 1486 against 1519 mVpp (-0.20 dB) | 1568 against 1569 mVpp (0.00 dB) | 1604 against 1596 mVpp (+0.05 dB) |

At the highest gain the model gives 14.650 nV/rtHz against 14.647 nV/rtHz from .noise.

## Curves

Gain against VC from the model at tt, ss_hot and ff_hot (`make linearity`), with the best straight line over 1 to 16 dB dashed:

![Gain against VC at three corners](img/linearity.png)

Frequency response at 1, 9 and 16 dB, code 00, core extracted (`make curves`):

![Frequency response](img/response.png)

THD at 1 MHz against the differential output level at 0, 9 and 16 dB (`make curves`). No curve reaches 1% below 1000 mVpp at tt. The swing rows find the 1% level itself, which is 667 mVpp at ss_hot and 0 dB.

![THD against output level](img/thd_vs_level.png)

Input-referred noise at the highest gain, from .noise on the schematic (`make curves`). The flicker noise of the inputs and tails rises to about 68 nV/rtHz at 10 kHz.

![Input-referred noise spectrum](img/noise_spectrum.png)

IIP3 and OIP3 against gain from the model at tt, with the transistors at 9 dB (`make intermod`):

![IIP3 and OIP3 against gain](img/intermod.png)

Differential output after the gain step from VC = 0.75 V to 1.55 V with 25 mV at the input, and the 1% band (`make curves`):

![Settling after the gain step](img/settling.png)

## Setting the VGA up

**VC.** The gain rises with VC. At tt, 1 dB is reached near VC = 1.00 V, 9 dB near 1.14 V and 16 dB near 1.29 V, and VC = VCM gives about 9.6 dB. Over 1 to 16 dB the slope is about 53 dB/V at tt, and the gain flattens outside that span, so a gain loop should expect the slope to fall towards both ends of the pin range. VC drives one gate of the converter's pair and draws no DC current. The settling row assumes VC comes through 1 kohm with a 1 ns edge. The low end of the gain range moves most with mismatch (sigma 0.50 dB at tt), because it is the difference of two nearly equal currents.

**VCM.** VCM sets the input and output common mode and the quad's gate level (VQ follows it). It drives gates only, so any clean 1.15 V reference will do. The inputs must sit at VCM, as the channel filter's output does.

**IREF.** Source 20 uA into IREF. Every tail and VQ scale with it, so G12, G34 and Gout, and with them the gain range and the bandwidth, follow IREF's accuracy.

**B1 and B0.** They select the bandwidth, with 00 the widest. Codes 01, 10 and 11 add one, two and three 0.95 pF MIM units to each output and give about 0.69, 0.52 and 0.42 of the code 00 bandwidth. They drive the bank switches directly and must be static during reception.

**PD.** Hold PD low to receive. PD high turns every current off, pulls both outputs to VSS and shunts IREF to VSS, so the reference source may stay on. The supply current is measured 3 us after PD rises. After PD falls the output is back within 1% of its final value in about 0.35 us. PD drives one transistor-level inverter and the switches directly. Apart from that inverter the VGA contains no logic, so there is no logic bench, flow or logic fault.

## The model

model/vga.py holds the behavioural model. Its equations are those above, with Aii from the EKV form of a pair with a fixed tail (tanh(VCTRL / 2 n UT) in weak inversion) and Gout = Gfix + Gquad (1 - Aii^2) for the quad's drain-induced conductance. Noise is added as powers from each block's current density at the output node, with the quad's share taken at VCM and scaled with 1 - Aii^2. Compression comes from Gm12's curve with its drains on the output node, from Gm34's through the quad at each gain's own VC, and from the output node's curves, all read against held outputs. Each bandwidth code has its own Cout from the capbank bench. The model bench (benches/model_bench.py) runs the block benches at the same corner, fits these parameters, writes them to model_parameters.json in its run folder, and compares the model with the whole VGA as the table above shows. The VC points that the block decks and the model share are written once, in benches/blocks/conditions.spice. At tt the fit gives n = 1.26, IC = 1.40, G12 = 1.33 mS and G34 = 1.15 mS.

Earlier the model compressed 0.3 to 0.9 dB early at low gain, because it took Gm34's curve through a fully steered quad and Gm12's with its drains held at VCM. That alone made the compression stretch row miss at ff_cold (2.45 dB). With the quad at each gain's own VC the model's spread is 1.68 dB there and the transistors' 1.46 dB.

## What is not covered

- Only vga_core is drawn. Gm12, the common-mode loop, the bias, the converter and the bank are schematics, and there is no top-level layout, so the output capacitance of the routing to the ADC is not included.
- No check covers electromigration. The core's supplies reach the devices through the guard rings, and the review of the third release found up to 0.37 mA in one via1 against the kit's 0.29 mA at 90 C. The output drains carry up to about 30 uA a strip in local interconnect. Both belong to the drawing of the whole VGA.
- The model is held to the transistors at typical only. At the other four corners the model bench prints the same differences (gain error, compression, noise and code 11 bandwidth), which nothing gates.
- Mismatch covers the gain range over 100 samples, and the swing, rejection and offset over 10. Noise over mismatch was not run.
- THD and intermodulation are taken at 1 MHz only. Rejection is taken at 1 MHz only.
