# Baseband VGA, SKY130, 1.8 V

This is a variable-gain amplifier for the low-IF receiver of a wearable health-patch radio. It sits between the channel filter and the ADC, drives 1 pF on each output, and keeps a -3 dB bandwidth above 20 MHz that barely moves with gain. It is the three-transconductor VGA with a current-steering quad from "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III): Gm12 feeds the outputs directly, Gm34 feeds them through a cross-coupled quad that passes a fraction Aii between -1 and +1 of its current, and Gm56 with its gates on the outputs is the load. All three keep a constant bias, so

    Av = (G12 - Aii * G34) / Gout        f-3dB = Gout / (2 pi Cout)

where Gout is G56 plus the output conductance of the loads and of the quad. The quad's share, Gquad (1 - Aii^2), is largest when it splits its current evenly, so the bandwidth peaks at mid gain. Two PMOS sources bleed 160 uA of Gm34's 360 uA from VDD, so the quad carries half of Gm34's current at half its width, and its share of Gout is half what it was. The bandwidth is 27.5, 31.2 and 28.7 MHz at 1, 9 and 16 dB at tt, a ratio of 1.14, at 3.90 mW. Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, and the steering core is drawn. A pin PD powers the VGA down between receive slots. A Python model, fitted to the block benches, predicts gain, bandwidth at each code, noise against frequency and compression against VC. The [datasheet](doc/datasheet.md) gives the pins, the characteristics, the curves and how to set the VGA up.

```
            VDD ──┬──────────────┬──────────────┐
                  │ PMOS loads ◄─┼── vga_cmfb ◄──┼── VSENSE (Gm56 midpoint), VCM
 INP,INM ─┬─► vga_gm12 ───────►  OUTP,OUTM ─────┼──► 1 pF each (ADC)
          │                      ▲   ▲          │
          └─► vga_gm34 ─► vga_quad   vga_gm56 ◄─┘   vga_capbank (B1,B0)
                             ▲
 VC, VCM ──► vga_ctrl ─ VCTRLP,VCTRLM          IREF ──► vga_bias ─► all tails, VQ
```

## Results

The figures below come from `signoff run signoff/vga.toml` (14 min 2 s) and `signoff run signoff/core.toml` (13 s) at commit 100a0ec. Both ended SIGNOFF PASS. vga_core (Gm34 with its bleed, the quad, Gm56 and its loads) is drawn and every whole-VGA bench simulates its extraction (capacitance only, parallel fingers merged). The other blocks are not drawn yet and run as schematics, so signoff labels the rows "met on the schematic". The noise row and the saturation margins are taken with the core built from its schematics, because the specification takes noise from .noise on the schematic and the margins need device probes (a capacitance-only extraction leaves the operating point unchanged). The typical corner is tt, 1.8 V, 27 C. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -20 to 85 C, with the passives' corners), and mismatch is 10 fixed-seed samples at tt.

| Row | Limit | tt | Worst corner | Core | Bench |
|---|---|---|---|---|---|
| Gain span, lowest to highest VC, 1 MHz transient | at least 15 dB | 22.9 dB | 22.1 dB (ff_hot) | extracted | function |
| Lowest gain at 1 MHz | at most 1 dB | -4.8 dB | -4.4 dB (ff_hot), -3.9 dB over mismatch | extracted | gain |
| Highest gain at 1 MHz | at least 16 dB | 18.2 dB | 17.8 dB (ff_hot), 18.1 dB over mismatch | extracted | gain |
| -3 dB bandwidth at 1 dB gain, code 00 | at least 20 MHz | 27.5 MHz | 24.2 MHz (ss_hot) | extracted | bw |
| -3 dB bandwidth at 9 dB gain, code 00 | at least 20 MHz | 31.2 MHz | 27.5 MHz (ss_hot) | extracted | bw |
| -3 dB bandwidth at 16 dB gain, code 00 | at least 20 MHz | 28.7 MHz | 24.8 MHz (ss_hot) | extracted | bw |
| Highest over lowest bandwidth (tt only) | at most 1.5 | 1.14 | | extracted | bw |
| Swing at 1% THD, 0 dB | at least 400 mVpp | 708 mVpp | 613 mVpp (ff_cold), 659 mVpp over mismatch | extracted | thd |
| Swing at 1% THD, 9 dB | at least 400 mVpp | 1212 mVpp | 764 mVpp (ss_hot), 1142 mVpp over mismatch | extracted | thd |
| Swing at 1% THD, 16 dB | at least 400 mVpp | 1215 mVpp | 758 mVpp (ss_hot), 1148 mVpp over mismatch | extracted | thd |
| Input noise at 2 MHz, highest gain (tt only) | at most 25 nV/rtHz | 14.0 nV/rtHz | | schematic | noise |
| Settling to 1% after a gain step | at most 60 ns | 32.4 ns | 36.4 ns (ss_hot) | extracted | settle |
| Power (tt only) | at most 6 mW | 3.90 mW | | extracted | power |
| Common-mode loop phase margin, worst code | at least 55 deg | 65.1 deg | 61.9 deg (ss_cold) | extracted | cmloop |
| Start-up after the supply ramp | at most 5 us | 0.29 us | 0.47 us (ss_hot) | extracted | startup |
| Swing at 1% THD, lowest of 0, 9, 16 dB (stretch) | at least 600 mVpp | 708 mVpp | 613 mVpp (ff_cold) | extracted | thd |
| Bandwidth at VC = VCM, code 00 (drawn core's row) | at least 20 MHz | 31.6 MHz | 27.7 MHz (ss_hot) | extracted | core |
| Model's gain error against the transistors, VC from 0.75 to 1.55 V (tt only) | at most 0.5 dB | 0.076 dB | | model and extracted | model |
| Output 1 dB compression spread across 1 to 16 dB (stretch) | at most 2 dB | 0.25 dB | 1.60 dB (ss_hot) | model | model |

The project adds rows of its own, all met in the same run:

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain rises monotonically with VC from 0.65 to 1.65 V | 1 | 1 | 1 | gain |
| Lowest gain inside the pin range | at most -1.5 dB | -4.8 dB | -4.4 dB (ff_hot) | gain |
| Highest gain inside the pin range | at least 17 dB | 18.2 dB | 17.8 dB (ff_hot) | gain |
| 0 dB reached inside the pin range, 10 mismatch samples at ff_hot | 1 | | 1 in every sample | gain |
| Highest over lowest bandwidth at 1, 9 and 16 dB, code 00 | at most 1.15 at tt, 1.20 at every corner | 1.136 | 1.155 (ss_cold) | bw |
| Highest over lowest code-00 bandwidth at nine VC levels over the pin range (tt only) | at most 1.25 | 1.222 (25.9 to 31.6 MHz) | | bw |
| Power (tt only) | at most 4.0 mW | 3.90 mW | | power |
| Saturation margin of M3 and M4 at 0, 9 and 16 dB | at least 0.1 V | 0.21 V | 0.14 V (ff_hot) | margins |
| Saturation margin of the quad at 0, 9 and 16 dB | at least 0.1 V | 0.35 V | 0.31 V (ss_hot) | margins |
| Margin of the VQ current source | at least 0.05 V | 0.23 V | 0.067 V (ss_hot) | bias |
| Margin of the converter's VC-side tail at VC = 0.75 V | at least 0.05 V | 0.11 V | 0.078 V (ss_hot) | ctrl |
| Output common mode at 1.71 and 1.89 V | 1.10 to 1.20 V | 1.151 to 1.161 V | 1.132 to 1.179 V | gm56 |
| Bandwidth of codes 01, 10 and 11 over code 00 (planned 0.69, 0.50, 0.41, within 20%) | 0.55 to 0.83, 0.40 to 0.60, 0.33 to 0.49 | 0.66, 0.50, 0.40 | 0.64, 0.47, 0.37 (ss_cold) | bw |
| Supply current in power-down, reference excluded | at most 1 uA at tt, 10 uA at every corner | 0.030 uA | 0.081 uA (ff_hot) | pd |
| Differential output in power-down | within 10 mV | below 1e-5 mV | below 1e-5 mV | pd |
| Wake-up from PD falling to 1% of the final output | at most 2 us | 0.69 us | 0.71 us (ss_hot) | pd |
| Gain at VC = VCM after a power-down cycle, as a ratio | 2.24 to 3.98 | 3.57 | 3.65 (ff_cold) | pd |
| Node excursions at power-down entry and exit, codes 00 and 11, 1 ns and 1 us PD edges: junctions within 0.3 V of the supplies and of their wells, gates at most 1.95 V, outputs at most VDD - 0.2 V | margin at least 0 V | 0.117 V | 0.032 V (ff_cold) | pd |
| Output common-mode step at the first code change after a power-down cycle (00 to 11) | at most 50 mV | 3.5 mV | 3.6 mV (ff_cold) | pd |
| Recovery to 1% after 200 ns of 0.5 V and of 1.0 V overload, highest gain | at most 60 ns | 37.2 and 32.0 ns | 42.6 and 39.0 ns (ss_hot) | overload |
| Gain steps from 0.75 and 1.55 V to VCM, and back | at most 60 ns | 30.1 to 35.4 ns | 39.9 ns (ss_hot, 1.55 V to VCM) | steps |
| Supply rejection at 1 MHz, 0 dB and highest gain, 10 mismatch samples | at least 35 dB | | 51.3 and 72.5 dB | rejection |
| CMRR at 1 MHz, 0 dB and highest gain, 10 mismatch samples | at least 35 dB | | 44.4 and 62.8 dB | rejection |
| Supply rejection of the output common mode at 1 MHz | at least 15 dB | 23.6 dB | 20.5 dB (ff_hot) | rejection |
| Output 1 dB compression spread across 1, 9 and 16 dB, on the transistors | at most 2 dB | 0.38 dB | 1.17 dB (ff_cold) | p1db |
| Model's 1 dB compression against the p1db bench at 1, 9 and 16 dB (tt only) | at most 0.5 dB | 0.40 dB | | model |
| Model's noise against .noise at 1 and 9 dB, 2 MHz (tt only) | at most 0.5 dB | 0.043 dB | | model |
| Model's noise against .noise at 1, 9 and 16 dB, at 1 MHz and at 10 MHz (tt only) | at most 0.5 dB | 0.059 and 0.077 dB | | model |
| Model's bandwidth at code 11 and 9 dB against the transistors (tt only) | at most 5% | 0.37% | | model |
| Extracted capacitance of OUTP against OUTM, over 5% of their mean or 2 fF | at most 1 | 0.024 (190.4 and 190.1 fF) | | symmetry |
| Extracted capacitance of SA against SB, the same | at most 1 | 0.022 (163.7 and 163.5 fF) | | symmetry |

The figure of merit, gain range in dB times the lowest of the three bandwidths in MHz over the power in mW, is 22.9 dB x 27.5 MHz / 3.90 mW = 161 at tt (the same run). The designs of the reference papers give 151 ("Novel voltage-controlled amplifiers for multistandard integrated radio receivers", the first VGA in Section V and its Table 1: 18 dB, 31 MHz, 3.7 mW) and 198 ("Compact variable gain amplifier for a multistandard WLAN/WiMAX/LTE receiver", abstract: 25 dB, 60 MHz, 4.2 mA at 1.8 V).

The output offset at the highest gain over the same 10 samples lies between 2.6 and 10.8 mV (sigma 6.0 mV, 0.74 mV at the input). Over 30 samples at every corner the worst supply rejection is 42.0 dB and the worst CMRR 39.6 dB at 0 dB, and the offset sigma is at most 7.6 mV (`signoff sim signoff/vga.toml rejection --samples 30` at 100a0ec, recorded in the datasheet). The block benches and the benches of these rows were also run once at the twelve crossings of supply, temperature, process and passives that are not locked corners (`make crossings` at commit 100a0ec, 34.4 minutes). Every row held at every crossing except the stretch row on swing, which missed at ss with low passives and -20 C at both supply ends and at ff with low passives, 1.71 V and -20 C (587, 598.5 and 599.7 mVpp against 600 mVpp). There the quad's 200 uA clips the 0 dB swing, and more quad current would take back the flatness that the rows bw_ratio_flat and bw_ratio_pins hold. The specification's swing row at 400 mVpp held everywhere. doc/crossings.md records every figure.

Seven planted faults are caught: a swapped bandwidth code and crossed Gm12 drains by the rows bank_code01 and function_tt, the converter's outputs crossed where the top level connects the core by the model's row model_gain, the VBP pull-up driven from PD instead of ENABLE by pd_wake_gain, the VBP pull-up left out by pd_current_tt, and an uncrossed quad in the schematic and a quad finger on the wrong control line in the layout by LVS. Nothing is open, so signoff/pending is empty. Not part of this run: the crossings and the long sweeps, which keep their own records below. Mismatch in this table is the 10 samples of the rows that ask for it, and the gain range alone was run over 100 samples.

The curves below come from `make` (the sweep bench at tt, with the core extracted, at commit 7ccde9a, the design of 100a0ec). They are generated files, drawn by tools/report.py.

![Gain against VC](doc/img/gain_vs_vc.png) ![Bandwidth against VC](doc/img/bw_vs_vc.png) ![THD at 400 mVpp against VC](doc/img/thd_vs_vc.png)

The frequency response at 1, 9 and 16 dB, the settling after the gain step, the input-referred noise spectrum and THD against output level are drawn at tt by `make curves` (tools/curves.py) and listed in doc/curves.md with the run that made each one. The long sweeps are recorded the same way: the model's dB-linearity at three corners (doc/linearity.md, a slope of 55.0 dB/V over 1 to 16 dB at tt), its intermodulation across gain beside the transistors at 9 dB (doc/intermod.md, IIP3 at 9 dB of +2.34 dBV from the model and +2.26 dBV from the transistors), and the gain range over 100 mismatch samples at tt and ff_hot (doc/montecarlo.md, sigma of the lowest gain 0.48 dB at tt, every sample in range). The records of the curves, the dB-linearity and the intermodulation were made at 7ccde9a and those of the mismatch and the crossings at 100a0ec, which hold the same design. The model bench's sim in the linearity record exited with status 1, because the model's compression row, held at tt only, reads 0.79 dB at ff_hot.

## The model

model/vga.py follows the equation above. Aii comes from the EKV form of a pair with a fixed tail, which becomes tanh(VCTRL / 2 n UT) in weak inversion, Gout = Gfix + Gquad (1 - Aii^2) holds the quad's drain-induced conductance, and Cout at each bandwidth code adds the capbank bench's step to the output node at code 00. Noise adds each block's current density at the output as powers at the frequency asked for. The densities come from the output bench's .noise sweeps of 100 kHz to 20 MHz and are read between points on log-log axes, which follows the flicker noise that is still present at a few MHz. The quad's partition noise is taken at VCM and scaled with 1 - Aii^2. Compression comes from Gm12, and Gm34 through the quad at five VC points, driving held outputs (benches/blocks/transfer.sp), solved against the output node's curves. The model bench (benches/model_bench.py) runs the block benches at the corner, fits the parameters, compares the model's gain with the whole VGA's over the pin range, and prints its differences from the transistors in gain, bandwidth, noise and 1 dB compression at 1, 9 and 16 dB, and in bandwidth at code 11 and 9 dB. It also compares the noise at 1 and 10 MHz at 1, 9 and 16 dB. At tt these are within 0.03 dB in gain, 1.1% in bandwidth, 0.07 dB in noise at 2 MHz and 0.06 and 0.08 dB at 1 and 10 MHz, 0.40 dB in compression (at 1 dB, where the quad's clipping makes the gain rise before it falls) and 0.37% at code 11 (`signoff run signoff/vga.toml` at commit 100a0ec).

## Layout

vga_core is drawn by layout/vga_core.py with klayout.db alone and measures 90.3 by 165.9 um (14,985 um2). It has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (`signoff run signoff/core.toml` at commit 100a0ec).

![vga_core layout](doc/img/vga_core_layout.png)

From the bottom, the cell holds the tails of Gm34 and Gm56, R34 and the two halves of R56, then the row with Gm34's pair on either side of the quad next to Gm56's pair, and the PMOS loads and the bleed on top in one n-well. Every block is a pair of rows in which the second row is the first mirrored with the paired nets exchanged (OUTP and OUTM, SA and SB, S3 and S4, S5 and S6, INP and INM), which makes a two-dimensional common centroid and gives both sides of each pair the same wiring. The matching it uses:

- The quad's four devices run a1 a2 b1 b2 to the middle of its row and then mirror, so the two SA devices, the two SB devices and the crossed pairs each share a centroid.
- M3 and M4 are split into ABA and BAB groups either side of the quad, M5 and M6 alternate two fingers at a time, and the tails of each pair alternate in their chains.
- The fixed loads are interdigitated in four rows with one finger of each common-mode load in the middle of each row, and the two R56 halves lie side by side under one rpm box with VSENSE between them.
- Gm34's bleed sits at the right end of each load row, four fingers a row in the order SA SB SB SA between dummies, and its drain tracks join the SA and SB trunks over the quad.
- Every group ends in dummies tied to its rail, each pair of rows has its own guard ring (p+ to VSS round the nfets, n+ to VDD in the n-well), and VSS is the only net that taps the substrate.
- The wires between blocks run on metal 3 in mirrored pairs of equal length, and a VDD shield track sits between the output tracks of the loads.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | One 1.8 V supply |
| INP, INM | input | common mode at VCM | Differential input, DC coupled |
| OUTP, OUTM | output | common mode at VCM | Differential output, 1 pF to VSS on each |
| VC | input | 0.75 to 1.55 V | Gain control, gain rises with VC |
| VCM | input | 1.15 V | Common-mode reference, drives gates only |
| IREF | input | 20 uA | Reference current into the pin |
| B1, B0 | input | 0 or VDD | Bandwidth code, static, 00 is the widest |
| PD | input | 0 or VDD | Power-down, high is off; IREF is shunted to VSS and both outputs are pulled to VSS |

## Using it

Two commands set up and check everything on a fresh machine:

    make          # the VGA at tt over VC: gain, bandwidth and THD, table in build/sweep_tt.md, plots in doc/img
    make test     # the tests, then signoff run on signoff/vga.toml and signoff/core.toml

Both build the layout first (`make layout`: the GDS in build/layout, Magic's extraction through signoff, and the merged netlist in build/extracted). These targets stay outside CI, and each records its run, failures included:

    make curves      # the datasheet curves at tt (bw, settle and curves benches), table in doc/curves.md
    make linearity   # gain against VC from the model at tt, ss_hot and ff_hot, record in doc/linearity.md
    make intermod    # two-tone IM3 against gain from the model and at 9 dB on the transistors, doc/intermod.md
    make montecarlo  # the gain bench over 100 mismatch samples at tt and ff_hot, record in doc/montecarlo.md
    make crossings   # every block bench and row bench at the twelve crossings, record in doc/crossings.md
    make views       # every row on the schematics beside the last make signoff on the extraction, doc/views.md
    make layout-png  # redraws doc/img/vga_core_layout.png from the GDS

The project needs ngspice, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module (installed by `make`), and `signoff`, the project's sign-off command. `signoff run` ends with one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints after the runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One subcircuit a block: vga_gm12, vga_gm34, vga_quad, vga_gm56, vga_cmfb, vga_bias, vga_ctrl, vga_capbank, vga_core and the top level vga |
| layout/ | The layout script of vga_core, and the configuration that `make layout` extracts it with |
| benches/ | Testbenches of the whole VGA (ngspice decks for gain, settling, power, the loop, start-up, power-down, overload and gain steps, and Python command benches for bw, thd, margins, noise, rejection, compression, the model, two tones, the sweep and the curves), the core's bandwidth deck and its capacitance symmetry bench |
| benches/blocks/ | One bench a leaf cell, loaded by its real neighbours, the output node's and the held-output transfer benches for the model, and the VC points that they share with it |
| model/ | The behavioural model and the fits that take its parameters from the block benches |
| measure/ | THD, two-tone, bandwidth, settling, recovery and net capacitance extractors |
| tools/ | Plots of the sweep, the datasheet curves, the records of the long sweeps, the layout picture, the finger merge of the extraction, and the generators of the crossings and of the schematic view |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | Tests of the extractors, tools and bench scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review table, design notes, the records of the long sweeps and the crossings, and plots |
