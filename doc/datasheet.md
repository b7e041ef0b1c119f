# Baseband VGA, SKY130, 1.8 V: datasheet

The VGA amplifies the baseband signal of a low-IF receiver between the channel filter and the ADC. It gives a continuous gain from about -5 dB to 18 dB, set by one control voltage, and drives 1 pF on each output with a -3 dB bandwidth above 20 MHz that moves little with gain. It is the three-transconductor amplifier of "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III). Gm12 sends the input current straight to the outputs, Gm34 sends it through a cross-coupled steering quad that passes a fraction Aii between -1 and +1, and Gm56, with its gates on the outputs, is the load:

    Av = (G12 - Aii G34) / Gout        f-3dB = Gout / (2 pi Cout)

All three cells keep a constant bias, so the bandwidth does not follow the gain. A control converter turns VC against VCM into the quad's gate difference VCTRL, and a common-mode loop holds the outputs at VCM.

```
            VDD ──┬──────────────┬──────────────┐
                  │ PMOS loads ◄─┼── vga_cmfb ◄──┼── VSENSE (Gm56 midpoint), VCM
 INP,INM ─┬─► vga_gm12 ───────►  OUTP,OUTM ─────┼──► 1 pF each (ADC)
          │                      ▲   ▲          │
          └─► vga_gm34 ─► vga_quad   vga_gm56 ◄─┘   vga_capbank (B1,B0)
                             ▲
 VC, VCM ──► vga_ctrl ─ VCTRLP,VCTRLM          IREF ──► vga_bias ─► all tails, VQ
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | One 1.8 V supply, about 2.3 mA |
| INP, INM | input | common mode at VCM | Differential input, DC coupled, gates only |
| OUTP, OUTM | output | common mode at VCM | Differential output, 1 pF to VSS on each |
| VC | input | 0.75 to 1.55 V | Gain control, gain rises with VC, gate only |
| VCM | input | 1.15 V | Common-mode reference, gates only |
| IREF | input | 20 uA | Reference current, sourced into the pin |
| B1, B0 | input | 0 or VDD | Bandwidth code, static, 00 is the widest |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Process corners | tt, ss and ff with the passives' low and high corners |
| Input common mode | VCM, 1.15 V |
| Source | 100 ohm a side, as in every bench |
| Load | 1 pF from each output to VSS |
| VC source | through 1 kohm, 1 ns edges in the settling bench |

## Electrical characteristics

Every row of the specification is held at the five corners tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot, ff_cold and ff_hot (1.71 V, 85 C), with the passives' corners, unless it says typical only. The worst corner is named beside each figure. The mismatch column is the worst of 10 fixed-seed samples at tt.

The source column says what was simulated. Extracted means the whole VGA with vga_core (Gm34, the quad, Gm56 and its loads) extracted from its layout, capacitance only, and the other blocks from their schematics, which carry junction areas and estimated wire loads. Schematic means every block from its schematic. Model means the Python model of model/vga.py, with its parameters fitted to the block benches at that corner.

Unless another run is named, the figures come from `make test` at commit d11dc43, which ran `signoff run signoff/vga.toml` and `signoff run signoff/core.toml`.

| Parameter | Conditions | Limit | Typical | Worst corner | Mismatch | Source |
|---|---|---|---|---|---|---|
| Lowest gain | 1 MHz, VC = 0.75 V | at most 1 dB | -4.9 dB | -4.7 dB (ff_hot) | -4.1 dB | extracted |
| Highest gain | 1 MHz, VC = 1.55 V | at least 16 dB | 18.1 dB | 17.6 dB (ss_hot) | 18.1 dB | extracted |
| Gain span, lowest to highest VC | 1 MHz, 40 mVpp, transient | at least 15 dB | 23.0 dB | 22.4 dB (ff_hot) | | extracted |
| -3 dB bandwidth | code 00, at 1 / 9 / 16 dB | at least 20 MHz | 27.1 / 33.9 / 27.3 MHz | 24.3 / 30.1 / 23.5 MHz (ss_hot) | | extracted |
| Highest over lowest bandwidth | of the three above, typical only | at most 1.5 | 1.25 | | | extracted |
| Output swing at 1% THD | 1 MHz, at 0 / 9 / 16 dB | at least 400 mVpp | 1135 / 1095 / 1126 mVpp | 688 / 718 / 712 mVpp (ss_hot) | 929 / 1037 / 1078 mVpp | extracted |
| Input-referred noise | 2 MHz, highest gain, typical only | at most 25 nV/rtHz | 14.6 nV/rtHz | | | schematic |
| Settling to 1% | 25 mV input, VC from 0.75 to 1.55 V | at most 60 ns | 40.1 ns | 45.5 ns (ss_hot) | | extracted |
| Power | 1.8 V, typical only | at most 6 mW | 4.10 mW | | | extracted |
| Common-mode loop phase margin | worst bandwidth code | at least 55 deg | 67 deg | 66 deg (ss_cold) | | extracted |
| Start-up | from the end of the supply ramp to 10 mV of final | at most 5 us | 1.31 us | 1.39 us (ss_hot) | | extracted |
| Bandwidth with the core drawn | VC = VCM, code 00 | at least 20 MHz | 33.9 MHz | 30.0 MHz (ss_hot) | | extracted |
| Model gain error against the transistors | VC from 0.75 to 1.55 V, typical only | at most 0.5 dB | 0.079 dB | 0.24 dB (ff_hot), not held there | | model and extracted |
| Output 1 dB compression, spread across 1 to 16 dB (stretch) | 1 MHz | at most 2 dB | 0.91 dB | 2.45 dB (ff_cold), missed | | model |
| Output swing at 1% THD, lowest gain of the three (stretch) | 1 MHz | at least 600 mVpp | 1095 mVpp | 688 mVpp (ss_hot) | | extracted |

The design adds these characteristics, also from `make test` at d11dc43 unless a run is named:

| Parameter | Conditions | Typical | Worst corner or spread | Source |
|---|---|---|---|---|
| Output common mode | VCM = 1.15 V, 1.71 and 1.89 V | 1.151 to 1.165 V | 1.135 to 1.182 V | schematic (gm56 bench) |
| Bandwidth of codes 01, 10 and 11 over code 00 | 9 dB gain | 0.69, 0.52, 0.42 | 0.67 (ss_cold), 0.55 (ff_hot), 0.45 (ff_hot) | extracted |
| Lowest and highest gain over 100 mismatch samples | `make montecarlo` at c60fa39 | sigma 0.49 and 0.04 dB at tt | sigma 0.44 and 0.04 dB at ff_hot, every sample in range | extracted |
| Gain slope over 1 to 16 dB | `make linearity` at d11dc43 | 53.0 dB/V | 46.3 (ss_hot), 44.2 dB/V (ff_hot) | model |
| Deviation from a straight line in dB over 1 to 16 dB | `make linearity` at d11dc43 | 0.80 dB | 1.06 dB (ff_hot) | model |
| IM3, two tones of 100 mVpp at the output | 1.0 and 1.1 MHz, 9 dB, `make intermod` at 81d4c4b | 76.6 dBc | | extracted |
| IIP3 and OIP3 | the same | +0.29 and +9.29 dBV | model: -0.02 and +9.00 dBV | extracted and model |
| THD at 400 mVpp | 0 / 9 / 16 dB, `make curves` at 69af0e7 | 0.113 / 0.081 / 0.067% | model: 0.137 / 0.088 / 0.061% (model bench at 378eb75) | extracted and model |
| Output capacitance of each output | with 1 pF load, code 00 | 2.04 pF | | extracted (gm56 bench) |

dBV is the rms of one tone's differential voltage. Every row bench and block bench was also run at the twelve crossings of supply, temperature, process and passives that are not locked corners (`make crossings` at f4eaf1d, recorded in [Crossings of the corner ranges](crossings.md)), and every row held.

## Curves

Gain against VC from the model at tt, ss_hot and ff_hot (`make linearity`), with the best straight line over 1 to 16 dB dashed:

![Gain against VC at three corners](img/linearity.png)

Frequency response at 1, 9 and 16 dB, code 00, core extracted (`make curves`):

![Frequency response](img/response.png)

THD at 1 MHz against the differential output level at 0, 9 and 16 dB (`make curves`). No curve reaches 1% below 1000 mVpp at tt. The swing rows find the 1% level itself, which is 688 mVpp at ss_hot and 0 dB.

![THD against output level](img/thd_vs_level.png)

Input-referred noise at the highest gain, from .noise on the schematic (`make curves`). The flicker noise of the inputs and tails rises to about 68 nV/rtHz at 10 kHz.

![Input-referred noise spectrum](img/noise_spectrum.png)

IIP3 and OIP3 against gain from the model at tt, with the transistors at 9 dB (`make intermod`):

![IIP3 and OIP3 against gain](img/intermod.png)

Differential output after the gain step from VC = 0.75 V to 1.55 V with 25 mV at the input, and the 1% band (`make curves`):

![Settling after the gain step](img/settling.png)

## Setting the VGA up

**VC.** The gain rises with VC. At tt, 1 dB is reached near VC = 1.00 V, 9 dB near 1.14 V and 16 dB near 1.29 V, and VC = VCM gives about 9.6 dB. Over 1 to 16 dB the slope is about 53 dB/V at tt, and the gain flattens outside that span, so a gain loop should expect the slope to fall towards both ends of the pin range. VC drives one gate of the converter's pair and draws no DC current. The settling row assumes VC comes through 1 kohm with a 1 ns edge. The low end of the gain range moves most with mismatch (sigma 0.49 dB at tt), because it is the difference of two nearly equal currents.

**VCM.** VCM sets the input and output common mode and the quad's gate level (VQ follows it). It drives gates only, so any clean 1.15 V reference will do. The inputs must sit at VCM, as the channel filter's output does.

**IREF.** Source 20 uA into IREF. Every tail and VQ scale with it, so G12, G34 and Gout, and with them the gain range and the bandwidth, follow IREF's accuracy.

**B1 and B0.** They select the bandwidth, with 00 the widest. Codes 01, 10 and 11 add one, two and three 0.95 pF MIM units to each output and give about 0.69, 0.52 and 0.42 of the code 00 bandwidth. They drive the bank switches directly and must be static during reception. The VGA contains no logic, so there is no logic bench, flow or logic fault.

## The model

model/vga.py holds the behavioural model. Its equations are those above, with Aii from the EKV form of a pair with a fixed tail (tanh(VCTRL / 2 n UT) in weak inversion), Gout = Gfix + Gquad (1 - Aii^2) for the quad's drain-induced conductance, noise added as powers from each block's current density at the output node, and compression from the large-signal curves of Gm12, Gm34 (through the quad at full steering) and the output node at nine VC points. The model bench (benches/model_bench.py) runs the block benches at the same corner, fits these parameters, writes them to model_parameters.json in its run folder, and compares the model's gain with the whole VGA's at 1 MHz over the pin range. At tt the fit gives n = 1.26, IC = 1.40, G12 = 1.33 mS and G34 = 1.15 mS, and the noise at the highest gain is 14.64 nV/rtHz against 14.63 nV/rtHz from .noise on the whole VGA.

## What is not covered

- Only vga_core is drawn. Gm12, the common-mode loop, the bias, the converter and the bank are schematics, and there is no top-level layout, so the output capacitance of the routing to the ADC is not included.
- No check covers electromigration. The output drains carry up to about 30 uA a strip in local interconnect.
- The model's compression comes from the blocks' transfer curves with their drains held at VCM and from the output node's curves. It leaves out the quad and M3 saturation window, which limits the transistor swing at ss_hot, so its 1 dB compression points (1.45 to 1.61 Vpp at tt) lie above the transistors' 1% THD swing. The stretch row on their spread is missed at ff_cold (2.45 dB).
- The model's gain error is held at typical only. At the other four corners it was 0.13 to 0.24 dB in the same run, which nothing gates.
- Mismatch covers the gain range over 100 samples and the swing over 10. Offset, PSRR, CMRR and noise over mismatch are not part of the specification and were not run.
- THD and intermodulation are taken at 1 MHz only.
