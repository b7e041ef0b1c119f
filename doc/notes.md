# Design notes

Each design failure met on the way, with its cause and fix, and each attempt at a limit that was missed. Figures are from `signoff sim signoff/vga.toml BENCH --corner tt` on the schematic unless a note says otherwise.

## Steering quad at L = 0.15 um loaded the outputs

The first quad used nfet_01v8 at W = 120 um, L = 0.15 um, so that 200 uA per device sat deep in weak inversion. At VC = VCM the gain came out at 3.4 dB instead of the expected 13 dB, and the bandwidth ran from 37 MHz at the ends of VC to 87 MHz in the middle. The cause is drain-induced barrier lowering. With both quad devices of a pair conducting, a differential output voltage changes their split through their drain voltages, which acts as about 0.6 mS of differential output conductance at Aii = 0 and none at full steering. The quad now uses L = 0.5 um at W = 240 um (0.4 uA/sq at 200 uA). The gain is 10.7 dB at VC = VCM and the bandwidth at 1, 9 and 16 dB is 29.5, 34.2 and 30.3 MHz (ratio 1.16). The gm56 block bench still shows the quad adding about 0.08 mS a side at mid gain, which is what remains of the bandwidth's spread across gain. A longer quad would cut it further at the cost of output capacitance.

## Common-mode loop settled 90 mV off

In the first cut the output common mode settled at 1.046 V against VCM = 1.15 V, with VSENSE 90 mV below the replica's VREF. The error amplifier's pair was W = 2 um, L = 0.15 um, in strong inversion with little transconductance, and at balanced inputs the fixed and controlled loads together supplied about 3% less than the tails draw. The pair is now W = 8 um, the fixed loads went from 580 um to 640 um and the controlled part is mirrored 3:1 from the 25 uA diode. The output common mode is now 1.143 V at tt, 1.128 V at ss_cold and 1.170 V at ff_hot (startup bench), with 85 degrees of phase margin at tt (cmloop bench). The remaining offset comes from the mirror ratios. The cmfb block bench puts the balance 9 mV below VREF at tt.

## M3 near the edge of saturation

With VQ at 1.40 V the quad's sources sat low, and the gain bench showed only 0.05 to 0.07 V between Vds and Vdsat of M3 across VC, while the quad kept 0.4 V. The level shift in the VQ replica stack went from 7 kohm to 9.5 kohm. M3 now keeps at least 0.15 V and the quad at least 0.33 V at 0, 9 and 16 dB (thd bench margins).

## VQ sits higher than planned

The plan put VQ near VCM + 0.15 V. In the kit the quad devices carry about 0.15 V of body effect at a source near 0.8 V, so the conducting gate must sit near 1.45 to 1.55 V for M3 and the quad to share the window. VQ is 1.49 V at tt. This leaves the VQ source (xmpq) at the edge of saturation at tt and in triode at ss_cold, and the control converter's VC-side tail leaves saturation at VC = 0.75 V (ctrl block bench). The rows still hold at every corner on the schematic. The second release must give xmpq more headroom (a lower current density) before the crossings are run. This is closed by the note on the VQ source below.

## Gm12 and Gm34 below their budget

The block benches give G12 = 1.33 mS and G34 = 1.14 mS against the plan's 1.5 and 1.3 mS. The degeneration sees the body effect of M1 to M4 (sources near 0.36 V), so the effective transconductance is lower than gm alone predicts. The highest gain is still 17.7 dB at tt and 16.9 dB at ss_hot, so this is kept and noted for the model.

## Low end of the gain range at fast and hot

At ff, 85 C, 1.71 V with low passives the lowest gain inside the pin range was -0.13 dB, 0 dB sat at VC = 0.756 V, and in 6 of 10 mismatch samples 0 dB could not be reached inside the pin range at all. The cause was the quad drive. The control converter gave only 0.157 V of differential drive at VC = 0.75 V there (0.172 V at tt), because its 2.2 kohm loads carried at most the 50 uA tail and the VC-side tail left saturation. Near weak inversion at 85 C the quad needs about 0.25 V to reach Aii = 0.98, and the quad bench gave Aii = 0.95 at 0.2 V, so the low end stopped near G12 - 0.88 G34, which equals Gout at that corner.

The converter now runs at 25 uA a side with 7 kohm loads and 11.2 kohm of degeneration, its pair and the quad are nfet_01v8_lvt, and the drive at VC = 0.75 V is 0.285 V at tt and 0.263 V at ff_hot (ctrl block bench). The lowest gain is now between -5.1 and -4.7 dB at the five corners and the highest between 17.6 dB (ss_hot) and 18.3 dB, and in a 10-sample mismatch run at ff_hot every sample reaches 0 dB, with the lowest gain from -5.2 to -3.8 dB. The project's rows gain_low_margin (at most -1.5 dB), gain_high_margin (at least 17 dB) and gain_zero_mc hold this. Figures are from `signoff run signoff/vga.toml --only spec` on the schematic at the commit that made the change.

## VQ source in triode and the converter tail out of saturation

At ss_cold the VQ source xmpq was in triode (Vds - Vdsat of -0.04 V at VC = 0.75 V) and the converter's VC-side tail had -0.02 to -0.035 V at VC = 0.75 V at every corner. xmpq shared VBP with the loads, whose 3 uA/sq gives about 0.2 V of Vdsat at ss_cold, and it had only 0.22 V across it. Because the replica stack took whatever current xmpq did not give the converter, VQ then moved by 0.1 V with VC. The converter tail failed because an nfet_01v8 pair with its gate at 0.75 V puts its source near 0.15 V.

xmpq now has its own diode at 0.25 uA/sq (20 uA into xmpb, W = 80 um, and xmpq, W = 400 um, both L = 1 um), and the lvt quad brings VQ down by about 0.1 V. The quad replica in the VQ stack is now the quad's own type and length (it was L = 0.15 um) at its 0 dB density. The converter pair is lvt and its tails run at 25 uA. The bias bench now prints the margin of xmpq (at least 0.066 V, at ss_hot) and the ctrl bench the margin of the VC-side tail at VC = 0.75 V (at least 0.081 V, at ss_cold). Both are the project's rows vq_source_margin and ctrl_tail_margin, at 0.05 V.

## M3 margin at fast and hot

M3 kept only 0.062 V between Vds and Vdsat at 16 dB at ff, 85 C, 1.71 V, while the quad kept 0.36 V. Two things set the quad source level. The level shift in the VQ replica is a resistor drop from a mirrored current, so it falls by about 15% with low passives, and the conducting quad gate sits lowest near mid gain, where both converter outputs are 25 uA times 7 kohm below VQ. With VQ fed from its own source the shift is 9.2 kohm at 50 uA, set so that the lowest M3 margin over 0, 9 and 16 dB is at least 0.144 V at every corner (ff_hot, 9 dB) and the quad keeps at least 0.307 V (ss_hot).

The margins moved from the gain and thd benches to a margins bench. It finds VC for 0, 9 and 16 dB and reads the margins from the operating point with the core built from its schematics, because an extracted core has renumbered devices. A capacitance-only extraction leaves the operating point unchanged. The project's rows m3_margin and quad_margin hold both at 0.1 V.

## A failed 0 dB search voided the gain bench

When 0 dB lay outside the pin range, the gain deck printed an error, which voided every figure of the run, so low_db, high_db and monotonic vanished with it. The deck now prints zero_reached (1 or 0) and VC for 0 dB only when it is found, and the other figures are always printed.

## Common-mode loop short at ff, 1.71 V, -20 C

The first run of the crossings found the cmfb bench without a balance point at ff, 1.71 V, -20 C (both passives), and the gm56 bench put the output common mode at 1.075 V there, 75 mV below VCM. The error amplifier's pair was W = 8 um at L = 0.15 um. Its two drains sit at different levels (the mirror diode near 0.77 V, VCMFB from 0.42 V at 1.71 V and -20 C to 0.79 V at 1.89 V and 85 C), and at that length the drain-induced current difference acted as an offset of up to 65 mV. A pair at L = 0.5 um removed the offset but needed 0.3 V more gate drive, which took the PMOS tail out of saturation at 1.71 V. An lvt pair left its own drains in triode, and a wide pair at L = 0.35 um brought the loop crossover to 100 MHz and the phase margin down to 55 degrees at ff_cold.

The pair is now W = 16 um at L = 0.25 um and the mirror is 1:2.15 instead of 1:2.25, which centres the output common mode. The gm56 bench now gives 1.135 to 1.182 V over the five corners at both supply ends, the worst tail margin of the error amplifier is 0.055 V (ss, low passives, 1.71 V, -20 C), and the loop keeps at least 69 degrees of phase margin. The project's row output_cm holds the output common mode between 1.10 and 1.20 V at 1.71 and 1.89 V at every corner, so that crossing stays in CI.

## Drawing vga_core: DRC, LVS and extraction

These came up while the layout script was brought to zero DRC errors in both decks and an LVS match (`signoff run signoff/core.toml --only drc,lvs,pex`).

- **Implant gaps (KLayout nsdm.1).** Islands 0.45 um apart left 0.2 um slivers between their implants. Each island's implant (and lvtn) now reaches halfway across the gap, so neighbours merge.
- **Resistor heads (Magic licon.1c and li.5).** Magic reads each head 0.08 um into the body and wants it 2.16 um long. The heads are now 2.08 um with three 0.19 by 2.0 um slots, the first at the body's edge, so the extracted l equals the drawn one (9.27 and 23.16 um).
- **Split nets (LVS).** A trunk missed tracks that did not reach its x. Every trunk now asserts how many tracks it lands on, and the tracks span the range that their trunks share.
- **Shared ring sides (KLayout licon.2 and ct.2, Magic licon.2 and mcon.2).** Two rings that share a side each centred their own cuts, which then overlapped. Ring cuts now sit on a fixed pitch from the origin.
- **R56 halves (KLayout rpm.2).** Their two rpm boxes were 0.2 um apart, so one rpm box now covers both halves.
- **Gate pads with no track (KLayout m2.4_a, Magic met2.5).** Gm56's gate net also had a source and drain track, so pads and vias were drawn where no track of the gate ran. Pads are drawn only under the gate net's own track.
- **Tap distance (Magic LU.2 and LU.3).** One ring round two stacked pairs of rows left diffusion more than 15 um from a tap. Every pair of rows has its own ring.
- **Output capacitance (extraction).** Adjacent output tracks gave 53 fF between OUTP and OUTM. After reordering the tracks and adding a VDD shield track on the loads' axis it is 11 fF. Full-length m1 on the output drains added fringe capacitance, so m1 covers only the end of each drain finger next to its track (2 um in the core and Gm56, 5 um in the loads), which took OUTP from 286 to 234 fF.
- **A trunk on 3 of 4 tracks.** Once Gm56's fingers shared their drains, its tracks no longer spanned the trunk. They now run the whole row.

Note that local interconnect carries up to about 30 uA a strip over the part of each output drain without m1. No check covers electromigration there.

## Whole-VGA benches twenty times slower with the core extracted

The first run with vga_core extracted spent about a minute on each transient of the thd bench, against a few seconds on the schematic, and the sign-off would have run well past its time budget. Magic extracts every gate finger as a device of its own, so the core came back as 398 transistors instead of 19. tools/merge_fingers.py now merges parallel fingers (same model, length, finger width and nets, with drain and source either way round) into one device with nf and the summed junction geometry, as the schematic writes it, and keeps every resistor and capacitor. `make layout` runs it on Magic's extraction, and both configurations point vga_core's extracted netlist at the merged file, which signoff matches against the schematic and Magic's capacitance. A whole `signoff run signoff/vga.toml` then took 2 min 19 s.

## Noise, device probes and a schematic fault with the core extracted

With the core extracted, the noise post-processing found no device under xdut.xcore.xgm34, because the extracted devices are flat and numbered. The specification takes noise from .noise on the schematic, so the noise bench is now a command bench that builds the core from its children's schematics, as the margins bench does. The result is unchanged (14.63 nV/rtHz at tt). The planted fault quad_drains_uncrossed patches vga_quad's schematic, which the whole-VGA benches no longer simulate, so it moved to signoff/core.toml, where LVS against the layout catches it. A new circuit fault, gm12_drains_crossed, is caught by the row function_tt.

## Bandwidth code steps with the core drawn

The crossings with the core extracted put bank_code11 at 0.492 to 0.497 at ss with low passives, against at most 0.49. The drawn core adds about 0.23 pF of wiring to each output, so a 0.8 pF unit had become a smaller share of the output node and the codes stepped too little. The unit is now 0.95 pF (21.5 um square), which gives 0.686, 0.522 and 0.422 of the code 00 bandwidth at tt, and every crossing holds.

## Bandwidth spread across gain with the lvt quad

With the quad in nfet_01v8_lvt the bandwidth at mid gain rose further above the ends (34 MHz at VC = 1.15 V against 23.7 MHz at VC = 0.75 and 1.55 V at tt, core extracted, `make`). The ratio over 1, 9 and 16 dB went from 1.16 with the standard quad to 1.25, against at most 1.5. The cause is the same drain-induced conductance of the quad near Aii = 0 as in the first note, which is larger in the lvt device. A longer quad would cut it, at the cost of output capacitance and of VQ headroom at ss, which is the tightest margin left (0.066 V at ss_hot), so the quad stays at L = 0.5 um.

## The model's gain error with a pure tanh quad

The first model took Aii = tanh(VCTRL / 2 n UT) with n fitted to the quad bench's Aii curve (n = 2.0 at tt). It was 0.74 dB off the transistors at VC = 0.89 V, against at most 0.5 dB, and the law itself missed the quad curve by up to 0.022. The quad runs at about 0.4 uA/sq, which is moderate inversion, where the split is flatter near full steering than a tanh with any one n. A pure tanh then sets Aii a little too high near 0 dB, where the gain is G12 - Aii G34 over Gout and an error of 0.01 in Aii moves the gain by about 0.5 dB.

The model now uses the EKV form of the pair, in which each device's current goes as ln^2(1 + e^(x/2)) of its normalised overdrive and the tail fixes the sum. It has two parameters, n and the inversion coefficient IC, and it becomes tanh(VCTRL / 2 n UT) as IC goes to zero. The fit gives n = 1.26 and IC = 1.40 at tt and misses the quad curve by at most 0.0019. The gain error is now 0.08 dB at tt and at most 0.24 dB at the other four corners (`signoff sim signoff/vga.toml model`, commit 49a2f01).

Gout follows Gfix + Gquad (1 - Aii^2). The quad's drains load the outputs through drain-induced barrier lowering only while both sides of each pair conduct, and the fit over nine VC points is within 1.5 uS.

## The model's bandwidth with the schematic's output capacitance

The first Cout came from the gm56 bench, whose output node is built from schematics. It gave 39.6 MHz at 9 dB against 33.9 MHz on the transistors, because the drawn core adds about 0.3 pF of wiring to each output. The gm56 bench now has a third copy of the output node with vga_core as listed, which is the extraction in both configurations, and the model takes Cout from it (2.04 pF a side at tt). The model then gives 27.4, 33.8 and 27.6 MHz at 1, 9 and 16 dB against 27.1, 33.9 and 27.3 MHz (`make test` at d11dc43).

## The model's distortion at high gain

With the output node's large-signal curve taken at VC = 1.55 V only, the model gave a third of the transistors' THD at 16 dB (0.027% against 0.067% at 400 mVpp) and 9 dB less IM3 at 9 dB. A transient at 100 kHz gave the same 0.067% as at 1 MHz, so the distortion has no memory. The output curve itself changes with VC (its third-order bend is about twice as large at VC = 1.15 V as at 1.55 V). We tried to explain this as the quad's split moved by drain-induced barrier lowering, with the drains acting as a gate difference η vd, but that predicted a quarter of the bend and fitted Gout worse.

The gm56 bench now sweeps the output current at nine VC points from 0.75 to 1.55 V. The model keeps its own small-signal Gout at each VC and reads the curves' bends between the nearest two points. At 400 mVpp it gives 0.137, 0.088 and 0.061% THD at 0, 9 and 16 dB (`signoff sim signoff/vga.toml model --corner tt` at 378eb75) against 0.113, 0.081 and 0.067% from `make curves`, and at 9 dB an IIP3 of -0.02 dBV against +0.29 dBV from the twotone bench (`make intermod` at 81d4c4b).

The block benches' input sweeps also had to widen. At ±0.4 V the model found no 1 dB compression point below 1 dB of gain, so Gm12 and Gm34 are now swept over ±0.8 V, and at ff_cold the output sweep needed ±600 uA of difference current.

## A slow sign-off from the output curves

With the nine output sweeps inside the gm56 bench, `signoff run signoff/vga.toml` took 11 min instead of under 3. The gm56 bench runs at both supply ends of every corner for the row output_cm, and every point of every sweep solved the bench's three copies of the output node, two of which only serve its AC figures, with gmin stepping at most points. The sweeps and the noise run now sit in a bench of their own, benches/blocks/output.sp, with one copy of the node and a 10 uA step, which only the model bench runs. The gm56 bench is back to 4 s and the model bench takes 41 s at tt.

## Compression on the transistors

The p1db bench measures the output 1 dB compression point of the whole VGA at 1, 9 and 16 dB, with the core extracted. It finds VC for each gain from the gain curve, as the thd bench does, and then runs one transient whose 1 MHz input steps up a staircase of levels. The first step gives the small-signal gain at 100 mVpp out, and the next 24 steps run from 0.6 Vpp in 0.5 dB steps. Each step lasts three cycles, and we take the fundamental over its last two with the THD extractor. The 1 dB point is interpolated in the log of the input between the two steps either side of it. If the staircase ends before the gain has fallen 1 dB, the next one starts where it ended, and the search stops with a failure after three staircases. Three settling cycles a step and a 1 ns time step moved every point by less than 0.1 mV at tt, so one settling cycle and a 5 ns step are kept.

| Corner | 1 dB (mVpp) | 9 dB (mVpp) | 16 dB (mVpp) | Spread (dB) |
|---|---|---|---|---|
| tt | 1534.5 | 1576.8 | 1592.5 | 0.32 |
| ss_cold | 1368.4 | 1462.3 | 1443.7 | 0.58 |
| ss_hot | 1153.3 | 1187.2 | 1174.5 | 0.25 |
| ff_cold | 1527.1 | 1799.4 | 1824.6 | 1.55 |
| ff_hot | 1398.2 | 1373.9 | 1390.0 | 0.15 |

These come from `signoff sim signoff/vga.toml p1db --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 56ba81d, which took 1 min 21 s (24 to 32 s a corner). The row p1db_spread holds the spread to at most 2 dB at every corner. A DC sweep of the whole VGA's differential input at the same three VC gives 1527, 1573 and 1589 mVpp at tt through the static curve, within 0.04 dB of the transient, so the compression has no memory and a static model can follow it.

## The model compressed early at low gain

The model put the 1 dB point at 1447, 1567 and 1607 mVpp at 1, 9 and 16 dB at tt, against 1534.5, 1576.8 and 1592.5 mVpp from the p1db bench (-0.52, -0.06 and +0.08 dB), and its spread over 1 to 16 dB was 2.45 dB at ff_cold against 1.55 dB on the transistors (`signoff sim signoff/vga.toml model --corner tt` at ce3ef70). Its Gm12 curve was taken with the drains held at VCM, and its Gm34 curve through a quad at full steering, with the split's change with tail current added as a cubic term.

To find which of the two mattered, we held the outputs of Gm12, and of Gm34 with the quad at the exact VC of each gain, at VCM plus and minus half of a swept output level, and solved the output node's curve against these tables at tt. With both tables at their own VC the model gave 1509, 1573 and 1593 mVpp. With only Gm12's table and the quad at full steering it gave 1435, 1562 and 1605 mVpp, and with only the quad's table at its VC 1517, 1577 and 1595 mVpp. The quad is the cause. Near 1 dB it splits Gm34's current almost evenly, so its own large-signal split and the pull of the output on its drains set the bend, which a fully steered quad does not show. Gm12's drains lower each point by about 0.05 dB.

The transfer bench (benches/blocks/transfer.sp) now drives Gm12, and Gm34 through the quad at five VC points, into held outputs over ±0.8 V of input and ±1.2 V of output. The model keeps its own small-signal gain and adds each table's residue. The quad's residue is read between its two nearest VC points, weighted by Aii, and the output level is found by Newton steps on the output node's curve. The results of `signoff sim signoff/vga.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 56ba81d are below. The row model_p1db holds the largest difference at tt to 0.5 dB, and the stretch row ocp1db_spread is now met at every corner (1.73 dB at ff_cold).

| Corner | 1 dB, model against p1db (dB) | 9 dB (dB) | 16 dB (dB) | Model's spread over 1 to 16 dB (dB) |
|---|---|---|---|---|
| tt | -0.25 | -0.04 | +0.03 | 0.60 |
| ss_cold | -0.09 | -0.05 | -0.01 | 0.63 |
| ss_hot | -0.11 | -0.05 | -0.04 | 0.33 |
| ff_cold | -0.17 | -0.03 | +0.02 | 1.73 |
| ff_hot | -0.11 | -0.01 | +0.03 | 0.24 |

With nine VC points in the quad's tables the difference at 1 dB was -0.21 dB at tt, but the transfer bench took 98 s at ff_cold. Every DC point of the block benches that contain vga_bias falls back to gmin stepping at ss_cold, ff_cold and ff_hot (the gm12, gm34 and quad benches too), and itl2 = 200, abstol = 1e-10, gmin = 1e-11 and rshunt = 1e12 each left all 533 points stepping. Five VC points moved no compression point by more than 0.1 dB and brought the bench to 68 s at ff_cold.

## The model's noise away from the highest gain

The model took the quad's partition noise at VC = 1.55 V, where the quad is almost fully steered, and held it at every VC. Against .noise at 2 MHz on the whole VGA with the core from its schematics, it was 0.44, 1.64 and 0.45 dB low at 1, 9 and 16 dB at tt (86.4, 24.1 and 15.1 nV/rtHz against 90.9, 29.2 and 16.0 nV/rtHz). The output bench now takes a second .noise at VC = VCM, where the quad's noise is largest, and the model scales it with 1 - Aii^2, the product of the two sides' shares. Gm34's noise still comes from the run at 1.55 V, where the quad passes nearly all of it. The model is now within 0.11 dB at 1 and 9 dB at every corner (0.07 and 0.04 dB at tt), and the row model_noise holds it to 0.5 dB at tt.

## The model's bandwidth at the other codes

The model had no bandwidth code, so at code 11 and 9 dB it gave the code 00 figure of 33.8 MHz against 14.3 MHz from an AC run of the whole VGA, 2.37 times too high. It now adds the capbank bench's step from code 00 to each code onto the output node taken at code 00. At code 11 and 9 dB it is within 0.4% at every corner (14.32 against 14.30 MHz at tt), and the row model_bw_code11 holds it to 5% at tt.

## Model bench run time

The model bench took 41 s at tt before these changes. It now also runs the transfer bench, a second noise run, the p1db staircases, four AC runs and four .noise points of the whole VGA, and takes 64 to 75 s at tt and 173 s at ff_cold, 9 min 5 s of CPU over the five corners (`signoff sim ... model` at commit 56ba81d, two corners at a time). The largest parts are the p1db staircases (about 20 s a corner) and the transfer bench at the corners where its DC points step gmin (43 to 68 s).
