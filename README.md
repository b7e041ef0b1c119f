# Baseband VGA, SKY130, 1.8 V

This is a variable-gain amplifier for the low-IF receiver of a wearable health-patch radio. It sits between the channel filter and the ADC, drives 1 pF on each output, and keeps a -3 dB bandwidth above 20 MHz that barely moves with gain. It is the three-transconductor VGA with a current-steering quad from "Novel voltage-controlled amplifiers for multistandard integrated radio receivers" (Section III): Gm12 feeds the outputs directly, Gm34 feeds them through a cross-coupled quad that passes a fraction Aii between -1 and +1 of its current, and Gm56 with its gates on the outputs is the load. All three keep a constant bias, so

    Av = (G12 - Aii * G34) / Gout        f-3dB = Gout / (2 pi Cout)

where Gout is G56 plus the output conductance of the loads and of the quad. The quad's share, Gquad (1 - Aii^2), is largest when it splits its current evenly, so the bandwidth peaks at mid gain. Two PMOS sources bleed 160 uA of Gm34's 360 uA from VDD, so the quad carries half of Gm34's current at half its width, and its share of Gout is half what it was. With the whole VGA drawn and extracted, the bandwidth is 24.6, 27.9 and 25.6 MHz at 1, 9 and 16 dB at tt, a ratio of 1.14, at 3.90 mW. Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, and every block and the top cell are drawn. A pin PD powers the VGA down between receive slots. A Python model, fitted to the block benches, predicts gain, bandwidth at each code, noise against frequency and compression against VC. The [datasheet](doc/datasheet.md) gives the pins, the characteristics, the curves and how to set the VGA up.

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

The figures below, and the datasheet's, come from `make test` in a fresh clone of commit ecf42d2 (`.ci/run`, 19.1 min), which ran `signoff run` on signoff/vga.toml (15.6 min), signoff/core.toml, signoff/blocks.toml and signoff/top.toml. `make test` in a fresh clone of 6a6e468, whose layout moves some poly contacts by 5 nm (design notes, "Poly contacts and npc (licon.15)"), gave every figure of the two tables below again, to the digits they give (`.ci/run`, 21.0 min). The whole VGA is drawn, and every whole-VGA bench but the common-mode loop's simulates its extraction (capacitance only, parallel fingers merged). The loop bench breaks the loop at the error amplifier's VSENSE gate inside the top level, so it builds the VGA from its block schematics with estimated wire loads, and its phase margin does not include the drawn wiring. Block benches, noise, the saturation margins and the electromigration bench run on the schematics, because the specification takes noise from the schematic and the others need device names; signoff labels every row of signoff/vga.toml "on the schematic", and the run folder's cells.spice shows what was simulated. The typical corner is tt, 1.8 V, 27 C, the worst corner the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot, and mismatch is 10 fixed-seed samples at tt. signoff/vga.toml ended SIGNOFF OPEN on one row, model_p1db, which signoff/pending lists (see below); the per-view record (`make views`) was not run, so the schematic view's corners are not given here.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain span, lowest to highest VC, 1 MHz transient | at least 15 dB | 23.1 dB | 22.3 dB (ff_hot) | function |
| Lowest gain at 1 MHz | at most 1 dB | -4.9 dB | -4.3 dB (ff_cold), -3.9 dB over mismatch | gain |
| Highest gain at 1 MHz | at least 16 dB | 18.2 dB | 17.8 dB (ss_hot), 18.1 dB over mismatch | gain |
| -3 dB bandwidth at 1 / 9 / 16 dB gain, code 00 | at least 20 MHz | 24.6 / 27.9 / 25.6 MHz | 22.0 / 24.9 / 22.3 MHz (ss_hot) | bw |
| Highest over lowest bandwidth (tt only) | at most 1.5 | 1.14 | | bw |
| Swing at 1% THD, 0 / 9 / 16 dB | at least 400 mVpp | 659 / 1138 / 1142 mVpp | 589 (ff_cold) / 777 / 775 mVpp (ss_hot); 650 mVpp over mismatch | thd |
| Input noise at 2 MHz, highest gain (tt only, schematic) | at most 25 nV/rtHz | 14.0 nV/rtHz | | noise |
| Settling to 1% after a gain step | at most 60 ns | 36.3 ns | 40.6 ns (ss_hot) | settle |
| Power (tt only) | at most 6 mW | 3.90 mW | | power |
| Common-mode loop phase margin, worst code (schematic) | at least 55 deg | 71.9 deg | 69.2 deg (ss_cold) | cmloop |
| Start-up after the supply ramp | at most 5 us | 0.59 us | 0.86 us (ss_hot) | startup |
| Model's gain error over VC (tt only) | at most 0.5 dB | 0.12 dB | | model |
| Swing at 1% THD, lowest of 0, 9, 16 dB (stretch) | at least 600 mVpp | 659 mVpp | 589 mVpp (ff_cold), missed | thd |
| Output 1 dB compression spread from the model (stretch) | at most 2 dB | 0.38 dB | 1.13 dB (ss_hot) | model |

The project's own rows in the same run:

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Highest over lowest bandwidth at 1, 9, 16 dB | at most 1.15 at tt, 1.20 at every corner | 1.137 | 1.156 (ss_cold) | bw |
| The same over nine VC levels (tt only) | at most 1.25 | 1.227 | | bw |
| Power (tt only) | at most 4.0 mW | 3.90 mW | | power |
| Saturation margin of M3 and M4, of the quad | at least 0.1 V | 0.23 V, 0.32 V | 0.16 V (ff_hot), 0.28 V (ss_hot) | margins |
| Margin of the VQ source, of the converter's VC-side tail | at least 0.05 V | 0.21 V, 0.12 V | 0.052 V (ss_hot), 0.085 V (ss_cold) | bias, ctrl |
| Output common mode at 1.71 and 1.89 V | 1.10 to 1.20 V | | 1.121 to 1.169 V | gm56 |
| Bandwidth of codes 01, 10, 11 over code 00 | 0.55 to 0.83, 0.40 to 0.60, 0.33 to 0.49 | 0.69, 0.52, 0.42 | 0.66, 0.50, 0.40 | bw |
| Power-down current, tt and every corner | at most 1 uA, 10 uA | 0.042 uA | 0.090 uA (ff_hot) | pd |
| Wake-up to 1%, gain after a power-down cycle | at most 2 us, 2.24 to 3.98 | 1.02 us, 3.56 | 1.02 us, 3.68 (ff_cold) | pd |
| Node excursions at PD entry and exit (margin) | at least 0 V | 0.113 V | 0.026 V (ff_cold) | pd |
| Common-mode step at the first code change after power-down | at most 50 mV | 1.8 mV | 1.8 mV (ff_hot) | pd |
| Recovery after 0.5 and 1.0 V of overload | at most 60 ns | 41.2, 35.8 ns | 47.1, 43.0 ns (ss_hot) | overload |
| Gain steps to and from VCM | at most 60 ns | 34.0 to 38.9 ns | 43.7 ns (ss_hot) | steps |
| Supply rejection and CMRR at 1 MHz, 10 samples | at least 35 dB | | 51.1 and 47.3 dB | rejection |
| Output 1 dB compression spread on the transistors | at most 2 dB | 0.39 dB | 1.24 dB (ff_cold) | p1db |
| Model's compression against the transistors (tt only) | at most 0.5 dB | 0.636 dB, missed | | model |
| Model's noise at 2, 1 and 10 MHz (tt only) | at most 0.5 dB | 0.051, 0.061, 0.079 dB | | model |
| Model's bandwidth at code 11 (tt only) | at most 5% | 0.09% | | model |
| Electromigration: worst current over the kit's limit at 90 C | at most 1 | 0.374 | 0.378 (ff_cold) | em |
| IR drop to the core's farthest source | at most 5 mV | 1.62 mV | 1.63 mV (ff_cold) | em |

signoff/core.toml (the drawn core's bandwidth row, its symmetry rows and two LVS faults) and signoff/blocks.toml (each block's DRC, LVS and one row, and four LVS faults) ran in the same `.ci/run`; signoff/top.toml gives DRC, LVS, the LEF check, the top cell's output and input symmetry (0.14 and 0.53 against 1) and two LVS faults. The items in signoff/pending are the top cell's area, 47,582 um2 against the 0.04 mm2 target, the model's compression row, and the figure of merit, 146 at tt (23.1 dB x 24.6 MHz / 3.90 mW) against the budget of 155 that the fifth release met with only vga_core drawn. Not part of this release's runs: `make views`, `make crossings`, `make montecarlo`, `make curves`, `make linearity` and `make intermod`. Their records and the plots below still come from release 5 (commit 100a0ec or 7ccde9a), with only vga_core drawn, and the datasheet says so beside each figure that it takes from them.

The curves below come from `make` (the sweep bench at tt, with the core extracted, at commit 7ccde9a, the design of 100a0ec). They are generated files, drawn by tools/report.py.

![Gain against VC](doc/img/gain_vs_vc.png) ![Bandwidth against VC](doc/img/bw_vs_vc.png) ![THD at 400 mVpp against VC](doc/img/thd_vs_vc.png)

The frequency response at 1, 9 and 16 dB, the settling after the gain step, the input-referred noise spectrum and THD against output level are drawn at tt by `make curves` (tools/curves.py) and listed in doc/curves.md with the run that made each one. The long sweeps are recorded the same way: the model's dB-linearity at three corners (doc/linearity.md, a slope of 55.0 dB/V over 1 to 16 dB at tt), its intermodulation across gain beside the transistors at 9 dB (doc/intermod.md, IIP3 at 9 dB of +2.34 dBV from the model and +2.26 dBV from the transistors), and the gain range over 100 mismatch samples at tt and ff_hot (doc/montecarlo.md, sigma of the lowest gain 0.48 dB at tt, every sample in range). The records of the curves, the dB-linearity and the intermodulation were made at 7ccde9a and those of the mismatch and the crossings at 100a0ec, which hold the same design. The model bench's sim in the linearity record exited with status 1, because the model's compression row, held at tt only, reads 0.79 dB at ff_hot.

## The model

model/vga.py follows the equation above. Aii comes from the EKV form of a pair with a fixed tail, which becomes tanh(VCTRL / 2 n UT) in weak inversion, Gout = Gfix + Gquad (1 - Aii^2) holds the quad's drain-induced conductance, and Cout at each bandwidth code adds the capbank bench's step to the output node at code 00. Noise adds each block's current density at the output as powers at the frequency asked for. The densities come from the output bench's .noise sweeps of 100 kHz to 20 MHz and are read between points on log-log axes, which follows the flicker noise that is still present at a few MHz. The quad's partition noise is taken at VCM and scaled with 1 - Aii^2. Compression comes from Gm12, and Gm34 through the quad at five VC points, driving held outputs (benches/blocks/transfer.sp), solved against the output node's curves. The model bench (benches/model_bench.py) runs the block benches at the corner, fits the parameters, compares the model's gain with the whole VGA's over the pin range, and prints its differences from the transistors in gain, bandwidth, noise and 1 dB compression at 1, 9 and 16 dB, and in bandwidth at code 11 and 9 dB. It also compares the noise at 1 and 10 MHz at 1, 9 and 16 dB. The datasheet (The model against the transistors) gives these differences at tt. All are within their rows but the compression at 1 dB of gain, where the quad's clipping makes the gain rise before it falls and the model is 0.64 dB late.

## Layout

Every block is drawn by a klayout.db script of its own in layout/ (vga_core.py, vga_gm12.py, vga_cmfb.py, vga_bias.py, vga_ctrl.py, vga_capbank.py, with the shared primitives in draw.py), and layout/vga.py places them and draws the wiring. The whole VGA is 158.2 by 300.7 um (47,582 um2, `make layout`). The bias runs along the bottom with a routing channel over it, Gm12 sits under the core on the same axis so that both reach the output trunks the same way, and the converter, the error amplifier and the bank stand in a column on the right, with the bank's pins either side of the core's outputs. Supplies are m5 stripes over the whole height with via stacks onto every block's m3 or m4 straps. `make layout` builds the GDS (build/layout/vga.gds), the LEF (layout/vga_lef.py, build/layout/vga.lef) and the merged extraction (build/extracted/vga.merged.spice).

The sign-off runs the kit's KLayout deck sky130A_mr.drc and Magic's full rules on every drawn cell. The kit's rule licon.15 (npc encloses every poly contact by 0.1 um) is in the kit's full KLayout deck, sky130A.lydrc, but not in sky130A_mr.drc, so `make rules` (tools/kit_rules.py, part of `make test`) checks it on the six blocks and the top cell, and exits 1 on a miss. A miss of a kit rule that stands goes under Known issues below, by its cell and rule, and not in signoff/pending.

vga_core (91.5 by 177.4 um) holds the tails of Gm34 and Gm56 at the bottom, R34 and R56 as one row of 17 equal units with dummies, the quad row with Gm34's pair on either side and a Gm56 half either side of it, and the PMOS loads and the bleed on top, with m4 supply straps over every pair of rows. Every pair of rows mirrors its first row with the paired nets exchanged, the quad's dummy gates sit on its own diffusion with each device once at an end, and every drain that carries current has metal 1 over its whole finger.

![vga_core layout](doc/img/vga_core_layout.png)

The picture above is of release 5's core; `make layout-png` draws the whole VGA and the new core and was not run for this release.

## Known issues

No kit rule that `make rules` checks is missed: it finds no licon.15 miss in any drawn cell (0 of 4,173 poly contacts in the top cell, `make rules` in a fresh clone of 26d742a). The figures not yet met are the open items of signoff/pending, under Results.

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
    make test     # the tests, the kit's rules that the sign-off's deck leaves out, then signoff run on
                  # signoff/vga.toml, core.toml, blocks.toml and top.toml

Both build the layout first (`make layout`: the GDS in build/layout, Magic's extraction through signoff, and the merged netlist in build/extracted). These targets stay outside CI, and each records its run, failures included:

    make curves      # the datasheet curves at tt (bw, settle and curves benches), table in doc/curves.md
    make linearity   # gain against VC from the model at tt, ss_hot and ff_hot, record in doc/linearity.md
    make intermod    # two-tone IM3 against gain from the model and at 9 dB on the transistors, doc/intermod.md
    make montecarlo  # the gain bench over 100 mismatch samples at tt and ff_hot, record in doc/montecarlo.md
    make crossings   # every block bench and row bench at the twelve crossings, record in doc/crossings.md
    make views       # every row on the schematics beside the last make signoff on the extraction, doc/views.md
    make layout-png  # redraws doc/img/vga_layout.png and doc/img/vga_core_layout.png from the GDS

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
| tools/ | Plots of the sweep, the datasheet curves, the records of the long sweeps, the layout picture, the finger merge of the extraction, the check of the kit's rules that the sign-off's deck leaves out, and the generators of the crossings and of the schematic view |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | Tests of the extractors, tools and bench scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review table, design notes, the records of the long sweeps and the crossings, and plots |
