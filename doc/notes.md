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

## Slow recovery after overload at the highest gain

At VC = 1.55 V with 20 mV in, 200 ns of 1.0 V differential input left the output 1.3% low for about 300 ns at ss_hot, so the overload bench gave 319 ns to 1% of the final value. The main recovery is over in about 50 ns, and what follows is a slow sag with the output common mode about 18 mV high. Holding single nodes still with a large capacitor in a scratch copy of the deck (`signoff sim` at ss_hot) found the cause in the bias lines, not in VQ or the common-mode loop. VBN carries about 22 pF of tail gates on a 3.9 kohm diode (88 ns), and VBP about 22 pF of load gates on an 8.5 kohm diode (190 ns). When the input overload releases, the tails that sat in triode come back into saturation and kick VBN up by 13 mV, and the loads that left saturation near VDD kick VBP down. VBP was mirrored from VBN, so the load current followed the tail current only through VBP's slow pole. The common-mode loop has about 27 dB of gain at low frequency, so it leaves part of this slow current error as a common-mode error, and at ss_hot the loads sit close enough to triode that 18 mV of common mode moves the differential gain by about 1%.

We tried these, with recovery after 1.0 V at ss_hot from `signoff sim signoff/vga.toml overload --corner ss_hot`:

| Change | Recovery after 1.0 V |
|---|---|
| As drawn at commit aafc9ee | 319 ns |
| VBP diode at 80 uA, still mirrored from VBN | 198 ns, with a deeper sag of 1.9% |
| VBN held through 600 ohm to a fixed level (scratch deck only) | 174 ns, because VBP now lagged VBN |
| VBN and VBP each held through 600 ohm to a fixed level (scratch deck only) | 49 ns |
| VBP diode at 100 uA from the reference, VBN at 100 uA mirrored from VBP (commit 1640102) | 48 ns |
| As above, but VBN fed through its own 20 uA PMOS turnaround (commit bb27586) | 44.5 ns |

The version at commit 1640102 recovered well but cut the 0 dB swing at 1% THD at tt from 1135 to 952 mVpp (thd bench, `--samples 0`). With VBN taken from VBP, the 2 MHz ripple that the loads put on VBP reached the tails, and tail current modulated at twice the signal frequency makes third harmonic. VBN now has its own small PMOS turnaround from the reference, so the reference branch drives only small gates and neither bias line feeds the other. Both lines are five times stiffer than before, which costs about 0.4 mW at tt.

What remains at ss_hot is the output pole itself. A 1.0 V overload drives the output to about six times its final value, and 1% of the final value is then about 6.3 output time constants (6.8 ns at 16 dB at ss_hot), which with the edge and the restart of the cut-off half of Gm56 gives about 45 ns. The bias lines held ideal gave 46 to 49 ns, so there is little left to gain outside the core.

| Corner | After 0.5 V, before | After 0.5 V, now | After 1.0 V, before | After 1.0 V, now | Output CM during 1.0 V, now |
|---|---|---|---|---|---|
| tt | 42.6 ns | 42.5 ns | 38.4 ns | 37.5 ns | 1.040 to 1.154 V |
| ss_cold | 43.8 ns | 45.5 ns | 74.6 ns | 41.2 ns | 1.007 to 1.157 V |
| ss_hot | 48.3 ns | 46.6 ns | 319.2 ns | 44.5 ns | 1.026 to 1.167 V |
| ff_cold | 35.3 ns | 35.7 ns | 31.4 ns | 31.2 ns | 1.017 to 1.153 V |
| ff_hot | 39.0 ns | 37.6 ns | 37.1 ns | 33.9 ns | 0.987 to 1.132 V |

"Before" is commit aafc9ee and "now" commit bb27586, both from `signoff sim signoff/vga.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`. The output common mode still falls by up to 165 mV while one half of Gm56 is cut off, because the sense point then no longer sits between the outputs. It recovers with the differential output, and the rows judge the recovery. The rows overload_recovery05 and overload_recovery10 hold both recoveries at 60 ns at every corner.

## Gain steps to mid gain held by the control pole

A gain step from either end of the pin range to VC = VCM took 60 to 64 ns at the ss corners, while the steps away from VCM took 36 to 41 ns. The control converter's 7 kohm loads and the quad gates (about 1.5 pF a line) form a pole of about 11 ns. The gain follows VCTRL most steeply at Aii = 0, so near VCM the tail of that pole still moves the gain after the output has settled. At the ends of the range the quad is fully steered and the same tail hardly shows.

The converter now runs at 50 uA a side with 3.5 kohm loads and 5.6 kohm of degeneration, so its transfer and its swing are unchanged and the pole is twice as fast. The VQ source grew from 100 to 150 uA (xmpq W = 600 um) to feed it, at the same current density. This costs about 0.1 mW.

| Corner | 0.75 V to VCM | 1.55 V to VCM | VCM to 0.75 V | VCM to 1.55 V | Settling row (0.75 to 1.55 V) |
|---|---|---|---|---|---|
| tt | 56.3 / 33.2 ns | 54.3 / 35.3 ns | 34.2 / 32.1 ns | 35.7 / 32.8 ns | 40.1 / 35.1 ns |
| ss_cold | 64.1 / 37.4 ns | 60.0 / 37.8 ns | 36.3 / 34.8 ns | 37.3 / 35.2 ns | 42.2 / 37.6 ns |
| ss_hot | 63.7 / 37.9 ns | 61.1 / 39.3 ns | 39.9 / 36.7 ns | 40.8 / 36.5 ns | 45.5 / 38.9 ns |
| ff_cold | 49.2 / 29.2 ns | 47.0 / 30.3 ns | 28.9 / 27.1 ns | 30.2 / 27.9 ns | 34.1 / 30.0 ns |
| ff_hot | 48.8 / 29.5 ns | 48.1 / 31.7 ns | 31.7 / 28.2 ns | 33.3 / 28.8 ns | 37.0 / 31.0 ns |

Each cell gives commit aafc9ee, then commit bb27586, from `signoff sim signoff/vga.toml steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (and the settle bench the same way). The rows step_low_mid, step_high_mid, step_mid_low and step_mid_high hold each step at 60 ns at every corner.

The bias change moved two other rows' worst figures, both still met. The 0 dB swing at 1% THD fell from 688 to 667 mVpp at ss_hot and from 1135 to 1023 mVpp at tt (thd bench, `--samples 0`, commits ce3ef70 and bb27586). The M3 margin at ff_hot fell from 0.141 to 0.129 V, because the VQ source is now mirrored from the reference while the converter's tails stay on VBN, so a small difference between the two lines moves the replica stack's current and VQ with it.
