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

## Power-down through the common-mode loop

The first power-down circuit followed the plan and pulled VCMFB to VDD as well as VBP and VBQ. It drew 54 uA from VDD in power-down at tt (`signoff sim signoff/vga.toml pd --corner tt` before commit ce3ef70). With VCMFB at VDD the error amplifier's pfet pair conducts backwards: VCMFB feeds TAIL through M8 (gate at VREF, near VSS in power-down), M7 passes it on to the mirror diode, and the mirror's output transistor sinks 38 uA from VCMFB. The pull-up on VCMFB is gone. With every tail off, no current reaches the mirror, VCMFB rests one pfet threshold below VDD on its diode, and the CM loads carry three times the diode's leakage. The supply current in power-down is now 0.06 uA at tt and 0.83 uA at ff_hot, and the switches that remain are the IREF shunt, the VBN pull-down, the VBP and VBQ pull-ups and the two output pull-downs (pd bench at ce3ef70, all five corners). A pull-up on VBT joined them when VBN got its own PMOS turnaround.

Each output pull-down is a minimum nfet_01v8 (0.42 by 0.15 um). It adds 0.5 fF to each output in the capbank bench (30.0 to 30.5 fF at code 00, tt).

The pull-up on VBP stays. Without it VBP rests on its own diode, the loads run at about 20 uA into the output pull-downs, and the supply current in power-down is 19 to 25 uA (tt, ss_hot, ff_hot). With it the wake-up is paced by two charges in turn: IREF brings the tail gates on VBN to 0.6 V in about 0.6 us, and then 20 uA through the PMOS bias diode pulls VBP down from VDD across about 20 pF of load gates in about 0.8 us. The wake-up is 1.48 us at tt and 1.65 us at ss_hot. Over 10 mismatch samples at tt it spreads from 1.46 to 1.80 us, because the output offset changes the final level and so the 1% band. The stiffer bias lines that the overload recovery needed (below) charge the same nodes with five times the current, and the wake-up is now 0.31 to 0.34 us at the five corners. The larger bias devices leak more in power-down, 0.15 uA at tt and 1.86 uA at ff_hot (`make test` at 1c2e5a5).

## Supply and common-mode rejection, and offset

The rejection bench (benches/rejection.py) finds VC for 0 dB from the gain curve at 1 MHz, as the thd bench does, and also runs at the top of the pin range (VC = 1.55 V). At each setting it takes the offset from the operating point with both inputs at VCM, then three AC runs at 1 MHz: a differential input, a common-mode input and a 1 V ripple on VDD. Supply rejection (PSRR) and CMRR are input-referred, as the differential gain over the gain from the disturbance to the differential output. Supply to output common mode is a plain gain. The input-referred offset divides by the gain at 1 MHz, which is within 0.01 dB of the DC gain.

Without mismatch the differential figures come only from the extraction's small asymmetry and from rounding. They are 116 to 136 dB, and the offset is about 1e-8 mV, so the bench lists them in as_printed and a disturbance that never reaches the output prints as inf. The supply to output common mode does not depend on mismatch. Figures are from `signoff sim signoff/vga.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` at commit 6e01f78, with vga_core extracted:

| Corner | VC for 0 dB | Highest gain | Supply to output CM |
|---|---|---|---|
| tt | 0.986 V | 18.11 dB | -17.7 dB |
| ss_cold | 1.011 V | 18.03 dB | -13.8 dB |
| ss_hot | 0.976 V | 17.59 dB | -14.9 dB |
| ff_cold | 0.995 V | 18.31 dB | -18.6 dB |
| ff_hot | 0.955 V | 17.66 dB | -15.1 dB |

The supply to output common mode is the same at 0 dB and at the highest gain to within 0.01 dB.

Over mismatch, the rows psrr_zero_mc, psrr_high_mc, cmrr_zero_mc and cmrr_high_mc hold PSRR and CMRR at 35 dB or more over the 10 fixed-seed samples at tt. `signoff sim signoff/vga.toml rejection --corner tt --samples 10 -j 2` at 6e01f78 gives these:

| Figure | 10 samples at tt |
|---|---|
| PSRR at 0 dB | 46.6 to 65.8 dB |
| PSRR at the highest gain | 64.4 to 80.2 dB |
| CMRR at 0 dB | 40.8 to 63.2 dB |
| CMRR at the highest gain | 57.7 to 84.7 dB |
| Output offset at the highest gain | 2.4 to 20.2 mV, mean 7.9 mV, sigma 6.4 mV |
| Input-referred offset | sigma 0.79 mV |

Thirty samples were run once at every corner, outside CI (`signoff sim signoff/vga.toml rejection --corner tt --samples 30 -j 2`, then the same with `--corner ss_cold,ss_hot,ff_cold,ff_hot`, at 6e01f78). The lowest value over the 30 samples is given for each rejection, and the sigma about the mean for the offsets.

| Corner | PSRR at 0 dB | PSRR at highest gain | CMRR at 0 dB | CMRR at highest gain | Output offset sigma | Input offset sigma |
|---|---|---|---|---|---|---|
| tt | 44.2 dB | 61.5 dB | 40.2 dB | 56.9 dB | 10.6 mV | 1.32 mV |
| ss_cold | 37.1 dB | 54.4 dB | 39.2 dB | 55.5 dB | 11.8 mV | 1.48 mV |
| ss_hot | 42.7 dB | 54.8 dB | 39.1 dB | 55.1 dB | 10.2 mV | 1.35 mV |
| ff_cold | 45.7 dB | 63.2 dB | 41.8 dB | 58.8 dB | 10.5 mV | 1.28 mV |
| ff_hot | 46.4 dB | 59.3 dB | 42.9 dB | 59.3 dB | 9.1 mV | 1.20 mV |

Sample 15 is the worst at every corner. These agree with the review of the third release (PSRR 37 to 46 dB and CMRR 39 to 43 dB at 0 dB gain, output offset sigma 10.6 mV), if its ranges are read as the worst sample at each corner. Note that the 10 samples at tt miss the worst sample, so the offset sigma over 10 is low (6.4 against 10.6 mV over 30). Rejection at the highest gain is 12 to 18 dB better than at 0 dB, because the mismatch that converts supply and input common mode into a differential signal sits mostly in the output stage, so its input-referred share falls with the gain.

## What sets the supply to output common mode

The output common-mode loop has 27.3 dB of gain at 1 kHz, a dominant pole near 0.43 MHz at the outputs, 19.6 dB of gain at 1 MHz and its crossover near 67 MHz at code 00, on the extracted core at tt. The cmsupply bench breaks the loop at VSENSE as the cmloop bench does, and then, with VSENSE held, applies a ripple to VDD. The open loop moves the output common mode by 1.34 V/V at 1 MHz. Divided by the return difference at 1 MHz, that gives the -17.7 dB that the rejection bench measures. Figures are from `signoff sim signoff/vga.toml cmsupply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at commit 8af0789 (VCMFB and VBP ripple are taken against VDD, with the loop open):

| Corner | Loop gain at 1 kHz | Loop gain at 1 MHz | Crossover | Open loop at 1 MHz | VCMFB ripple | VBP ripple | Closed loop (rejection bench) |
|---|---|---|---|---|---|---|---|
| tt | 27.3 dB | 19.6 dB | 67 MHz | 1.34 V/V | 0.100 V/V | 0.004 V/V | -17.7 dB |
| ss_cold | 27.0 dB | 20.0 dB | 72 MHz | 2.16 V/V | 0.122 V/V | 0.013 V/V | -13.8 dB |
| ss_hot | 23.9 dB | 17.2 dB | 56 MHz | 1.43 V/V | 0.106 V/V | 0.008 V/V | -14.9 dB |
| ff_cold | 29.0 dB | 21.0 dB | 77 MHz | 1.40 V/V | 0.103 V/V | 0.003 V/V | -18.6 dB |
| ff_hot | 23.7 dB | 16.9 dB | 58 MHz | 1.36 V/V | 0.111 V/V | 0.004 V/V | -15.1 dB |

With the outputs held, we split the current that a supply ripple pushes into each output at 1 MHz into four parts. The gate ripple comes from the cmsupply bench with the core built from its schematics (`--schematic`, tt), and each device's gm and gds from its operating point, read with probe lines added to that run and not committed.

| Path | Current per volt of ripple | Share |
|---|---|---|
| CM-controlled loads, driven by VCMFB moving 0.10 V/V against VDD (gm 0.42 mS) | 42 uA/V | 46% |
| Fixed loads, driven by VBP lagging VDD by 0.0034 V/V at 1 MHz (gm 6.2 mS) | 21 uA/V | 23% |
| Fixed loads' drain conductance | 22 uA/V | 24% |
| CM-controlled loads' drain conductance | 6 uA/V | 7% |

The largest path is inside the error amplifier. The VCMFB diode follows VDD, while the pair's tail follows VSENSE, so the whole ripple lies across the output branch (xm8, gds 7.2 uS at L = 0.25 um, and xm10, gds 3.3 uS). That branch turns the ripple into current, which the diode (gm 0.15 mS) turns into about 0.07 V/V of gate drive on the CM-controlled loads. The rest of the 0.10 V/V comes from elsewhere in the amplifier (its tail, the pair's body and the reference replica, whose drain is on VDD), which we did not split further. The loop cannot correct this part well, because it enters at the error amplifier's own output. The VBP path is the fixed loads' gate capacitance to the outputs, which the diode in vga_bias cannot fully drive at 1 MHz. The path is about ten times smaller at 1 kHz.

We tried the two obvious ways of getting 10 dB more, each on a copy of the netlists with the core built from its schematics at tt (`signoff sim` on a copied configuration with `cmloop rejection power --corner tt --schematic`, at 6e01f78, and the loop gain from the broken-loop AC run above). The copies were not committed. On the same basis the present design gives -19.2 dB, 70.6 degrees of phase margin at code 00 and 4.10 mW.

| Change | Loop gain at 1 MHz | Supply to output CM | Phase margin, code 00 | Power |
|---|---|---|---|---|
| None | 22.2 dB | -19.2 dB | 70.6 deg | 4.10 mW |
| CM-controlled loads and the whole error amplifier three times larger, fixed loads smaller by the same current | 31.0 dB | -23.1 dB | 31.4 deg | 4.30 mW |
| Error amplifier pair at L = 0.5 um (W doubled) | 23.2 dB | -21.3 dB | 61.3 deg | 4.10 mW |
| Error amplifier mirror at L = 4 um (W four times) | 22.0 dB | -19.4 dB | 54.7 deg | 4.10 mW |

A larger loop gain buys less than its own size, because the larger CM-controlled loads also amplify the VCMFB ripple, and it moves the crossover from 75 to 175 MHz, which leaves 31 degrees against the 55 that the specification asks. Keeping 55 degrees would take the VCMFB pole and the loop's other poles about 2.3 times higher, which we did not try. A longer pair gives 2.1 dB, but, as the note on the loop at ff, 1.71 V, -20 C records, it needs 0.3 V more gate drive, which takes the error amplifier's tail out of saturation at 1.71 V. A longer mirror gives nothing and costs phase margin, because its gate node gets slower.

Removing the VCMFB path completely would give at most 5 dB (the other 54% remains). The rest would have to come from the fixed loads. Cascoding them needs about 0.2 V that ss_cold does not have (the loads keep 0.46 V there), and doubling their length quadruples their area and adds drain capacitance to the outputs, which costs bandwidth. A decoupling capacitor from VBP to VDD would not help much, because the lag comes from the gates' coupling to the outputs. So 10 dB more needs a cascoded output branch in the error amplifier, with two new bias lines and headroom at VCMFB (which falls to 0.42 V at 1.71 V and -20 C), together with longer fixed loads. That costs headroom that the corners do not give, plus area and output capacitance. We estimate its noise cost as small (the CM-controlled loads give about 6% of the loads' noise power, and the noise at the highest gain would move by less than 0.1 nV/rtHz), but we did not simulate it. The circuit is unchanged. At -14 to -19 dB, a 10 mV supply ripple at 1 MHz moves the output common mode by 1.1 to 2.0 mV, and that ripple reaches the differential output only through mismatch, which the PSRR rows cover.

The stiffer bias lines that the overload recovery brought in changed this figure more than any of the trials above. The supply to output common mode is now -20.6 to -24.0 dB at the five corners (`make test` at b03b115). We did not split the paths again, but VBP, now on a diode five times stronger, should lag VDD far less at 1 MHz, and that was the second largest path. The project's row cm_supply_rejection holds it at 15 dB or more as a guard.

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

## A planted fault lost when the model bench grew

Once the model bench compared itself with the transistors at 1, 9 and 16 dB, the planted fault ctrl_drive_crossed (the converter's outputs crossed at the top level) was no longer caught. The bench looked for the VC of each gain on the transistors' curve, which falls with VC under that fault, so it stopped with an error before printing anything, and signoff does not count a crash as a catch (`make test` at 1c2e5a5). The bench now prints the gain error over the pin range first and makes the comparisons only when the transistors' gain rises with VC. Otherwise it says so, and the rows on the comparisons have no figure and fail. Under the fault the model's row model_gain reads 23.0 dB against at most 0.5 dB (`signoff sim signoff/vga.toml model --corner tt` on a patched copy).

## The model's output curves at ss, 1.89 V, -20 C

The first crossings run with the new model bench (`make crossings` at 1a236c0) stopped the model bench at ss with low passives, 1.89 V and -20 C. There the transistors compress at 1883 mVpp at 16 dB, the highest of any condition, and the model's output-node curves ended at ±300 uA of difference current, so it found no 1 dB point at 16 dB and the bench exited. The bench now goes on without that one point and leaves only the compression row without a figure, and the output bench sweeps ±400 uA, which costs nothing at tt and gives the model a compression point there. At that crossing the model is then 0.11 dB from the transistors at 1, 9 and 16 dB, and its spread over 1 to 16 dB is 2.12 dB against the stretch row's 2 dB, while the transistors' spread over 1, 9 and 16 dB is 1.97 dB against the project's row of 2 dB (`signoff sim` on the crossings configuration, model bench, at 1a236c0 with the wider sweep).

## The crossings record and a shortened figure line

The crossings run at b03b115 marked the model bench as failed at every crossing, although every one of its rows printed a figure. signoff shortens a long figure line to its first items and " and N more", and the record generator took that line for an error. It now drops the ending before it reads the items, and the record was written again from the same runs (`python3 tools/crossings.py record build/crossings doc/crossings.md`). Every row held at every crossing, and the closest was the transistors' compression spread at ss with low passives, 1.89 V and -20 C (1.97 dB against 2 dB).

## The model's noise against frequency

The model took every block's noise from one .noise point of the output bench at 2 MHz. The cells still carry flicker noise there, so the input noise keeps falling above 2 MHz. At 1 dB on the whole VGA it is 99.0 nV/rtHz at 1 MHz, 91.5 at 2 MHz and 83.9 at 10 MHz. A model held at its 2 MHz figure read 0.53 to 0.64 dB low at 1 MHz and 0.64 to 0.80 dB high at 10 MHz at tt.

The output bench's two .noise runs (VC = 1.55 V and VC = VCM) now sweep 100 kHz to 20 MHz at ten points a decade and keep every device's density at each point. The node's admittance is taken from the same run as 2 inoise/onoise, because the run's input is the current source on the node, so the two AC points at 2 MHz are gone. The model stores each block's current density against frequency and reads it between points as a straight line on log-log axes. A white plus 1/f form fitted to the same spectra misses those of Gm12 and Gm34 by up to 0.38 dB over the sweep, because the kit's flicker noise falls more slowly than 1/f (fitted exponents of 0.84 to 0.89 for the cells and 1.2 for the quad, on the spectra of the run below). The table is exact at its points, and dropping every other point moves the reading between them by at most 0.02 dB. A parameter file of the old form, with noise_hz and one density a block, is refused.

The model bench runs one .noise sweep of the whole VGA a VC, 1 to 10 MHz in 1 MHz steps, and compares the model at 1, 2 and 10 MHz. The row model_noise keeps its 2 MHz comparison at 1 and 9 dB. The new rows model_noise_1mhz and model_noise_10mhz take the largest difference over 1, 9 and 16 dB and hold it to 0.5 dB at tt. The bench took 2 min 19 s at tt both before and after.

| Gain | Transistors at 1, 2 and 10 MHz | Before at 1 MHz | Before at 10 MHz | Now at 1 MHz | Now at 2 MHz | Now at 10 MHz |
|---|---|---|---|---|---|---|
| 1 dB | 99.0, 91.5, 83.9 nV/rtHz | -0.64 dB | +0.80 dB | +0.04 dB | +0.04 dB | +0.05 dB |
| 9 dB | 32.2, 30.2, 28.2 nV/rtHz | -0.53 dB | +0.64 dB | +0.04 dB | +0.04 dB | +0.04 dB |
| 16 dB | 16.5, 15.3, 14.1 nV/rtHz | -0.59 dB | +0.78 dB | +0.06 dB | +0.07 dB | +0.08 dB |

"Now" is `signoff sim signoff/vga.toml model --corner tt --schematic --out build/h_noise` at commit d8315f7, where model_noise reads 0.043 dB, model_noise_1mhz 0.060 dB and model_noise_10mhz 0.078 dB. "Before" is the model of commit 4cf936f (91.93, 30.32 and 15.42 nV/rtHz at 1, 9 and 16 dB, from the same command there, with model_noise at 0.042 dB) against the transistors' figures at 1 and 10 MHz from the run at d8315f7, which simulates the same circuit. Only tt was run, since the rows hold noise at tt alone. In both runs the rows model_p1db and ocp1db_spread had no figure, because since commit 4cf936f the model finds no 1 dB compression inside its block tables at 1 dB. This change does not touch them.

## The bandwidth's move with gain

At the even split each output saw two full drain conductances of the quad, 124 uS of 431 uS, against 0.6 uS at full steering, so the bandwidth ran 27.1, 33.9 and 27.3 MHz at 1, 9 and 16 dB at tt (ratio 1.25, 1.22 to 1.29 over the corners, 1.41 over the pin range). The quad's conductance had to fall by about half at every VC. We tried three ways.

1. A longer quad. A device study (the four quad devices fed by 400 uA a side, drains held at 1.155 V, tt) gave the output conductance at the even split as 128, 99, 84 and 65 uS at L = 0.5, 0.75, 1.0 and 1.5 um with W = 240 um, while the gate capacitance of a control line grew from 1.29 to 1.83 and 2.38 pF. The converter would have needed twice its current to keep the steps inside 60 ns. At L = 1.0 um and W = 120 um (the same gate area) the conductance was 68.5 uS, but the quad's Vgs rose and SA fell by 43 mV, which M3's margin (0.13 V at ff_hot, row at 0.1 V) cannot give.
2. A cascode on the quad's drains, worked by hand. The quad keeps 0.32 V of margin at ss_hot and M3 0.13 V at ff_hot. A cascode needs about 0.2 V of its own, which leaves about 0.1 V each and nothing for the signal, so it was not simulated.
3. A bleed, built at commit 4cf936f. Two PMOS sources at the loads' density (xmb3 and xmb4 in vga_gm34, on VBP) supply 160 uA of M3's 360 uA, so the quad carries 200 uA a side and runs at half its width with the same density, Vgs and SA. Its conductance and its gate capacitance both halve, and M3 keeps its bias, so Gm34's own linearity is unchanged. The outputs also lose about 0.2 pF of quad and load drains.

With the core drawn and extracted, the ratio at 1, 9 and 16 dB is 1.136 at tt (27.6, 31.3 and 28.8 MHz) and 1.111 to 1.155 over the corners, and 1.22 over the pin range at tt (`signoff sim signoff/vga.toml bw --corner tt,ss_hot,ff_hot,ss_cold,ff_cold` at fb09a8c). The price is swing at 0 dB. There the input is largest and Gm34 runs at Aii near 0.9, and the quad cuts off once Gm34's signal current passes its 200 uA. The 0 dB swing at 1% THD fell from 1023 to 707 mVpp at tt and to 613 mVpp at ff_cold, still above the stretch row's 600 mVpp (thd bench, same run). A larger bleed would flatten the bandwidth further but take the 0 dB swing under 600 mVpp.

The model's compression search at 1 dB then found nothing. Past the quad's clipping the gain first rises, because Gm34's current subtracts at low gain, and the 1 dB point moved beyond the transfer bench's input sweep of 0.8 V. The sweep now runs to 1.2 V, and the model's 1 dB point at 1 dB is 0.40 dB from the p1db bench's (1652 against 1577 mVpp, `signoff sim signoff/vga.toml model --corner tt` at 49be0a6).

## Less power

The faster overload recovery had raised the power from 4.10 to 4.56 mW. With the bleed in place Gm12 and Gm34 no longer need their full currents for swing at 0 dB, because the quad clips first. The cuts, at tt:

| Branch | Before | Now | How |
|---|---|---|---|
| Gm12 tails | 459 uA a side | 389 uA | tails W = 380 um, M1 and M2 wider to keep gm (154 um) |
| Gm34 tails | 408 uA a side | 369 uA | tails W = 360 um; M3 kept at 120 um, as the drawn row fixes its finger width |
| VBP diode | 100 uA | 70 uA | recovery after overload is set by the output pole now, not the bias lines |
| VBN branch | 100 uA | 60 uA | DN's resistor scaled to keep VBN |
| Converter and VQ source | 145 uA | 97 uA | 25 uA a side with 7 kohm loads and 11.2 kohm degeneration, same swing and pole, since the quad's gate capacitance halved |
| Error amplifier and replica | 92 uA | 65 uA | replica of M5 at an eighth of its current, tail at 30 uA |

The loads shrink with the cells they feed (W = 456 um). Power is 3.90 mW at tt (power bench, `signoff sim signoff/vga.toml power --corner tt` at a04198f), and the overload recovery improved, because the output node lost capacitance: 38.1 ns after 1.0 V of overload at ss_hot against 44.5 ns. The slowest step to mid gain stayed where it was, 39.8 ns against 39.3 ns (overload and steps benches, fb09a8c).

## Common-mode loop margin with the lighter outputs

With the lighter outputs the loop's crossover at code 00 rose from about 50 to 75 MHz, and its phase margin fell to 58.1 deg at ss_cold and 60.7 deg at tt (cmloop bench at fb09a8c, the row is 55 deg). A longer error-amplifier pair (L = 0.35 um) made it worse (57.7 deg), because its gates load the mirror node. The tail at 30 uA instead of 39 uA lowers the loop's gain, and a 1:2.3 mirror (was 1:2.15) keeps the VCMFB diode's current and the output common mode where they were. The margin is now 61.7 deg at ss_cold and 64.8 deg at tt, the output common mode 1.132 to 1.179 V, and the supply rejection of the output common mode at least 20.3 dB (cmloop, gm56 and rejection benches at b0c52fc).

## Power-down entry and exit

The pd bench now runs power-down entry and exit four times (codes 00 and 11, 1 ns and 1 us PD edges), takes the extremes of every node that carries a junction and of every gate that the bias or the outputs drive, and steps the code from 00 to 11 at 12 us. On the netlists of 4cf936f the same bench gave the figures on the left, and the power-down changes below give those on the right (`signoff sim signoff/vga.toml pd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --schematic`, the second at aab9e14). The excursion margin is the smallest of the three limits: junctions at most 0.3 V outside the supplies, gates at most 1.95 V, outputs at most VDD - 0.2 V.

| Corner | Excursion margin | Code change 00 to 11 | Wake-up | Supply current in power-down |
|---|---|---|---|---|
| tt | -0.355 / 0.117 V | 553 / 3.8 mV | 0.38 / 0.68 us | 0.20 / 0.36 uA |
| ss_cold | -0.285 / 0.075 V | 535 / 3.9 mV | 0.39 / 0.60 us | 0.03 / 0.03 uA |
| ss_hot | -0.288 / 0.194 V | 593 / 3.8 mV | 0.38 / 0.69 us | 0.50 / 1.29 uA |
| ff_cold | -0.425 / 0.032 V | 521 / 3.6 mV | 0.37 / 0.63 us | 0.13 / 0.17 uA |
| ff_hot | -0.204 / 0.199 V | 554 / 3.6 mV | 0.35 / 0.68 us | 1.92 / 2.06 uA |

### Bank plates followed the outputs

With a bank switch open, its bottom plate is tied to the output by 0.95 or 1.9 pF and to VSS only by its junction. When the output pull-downs took the outputs to VSS, the plates went to -0.5 V at tt and clamped on their drain junctions, and at wake-up they rose with the outputs to +1.5 V. Closing the switches afterwards dumped that charge into the outputs. HOLD, a node in vga_bias that is high through power-down and until about 1 us after PD falls, now drives the output pull-downs and four new pull-downs on the plates. The first cut used minimum plate pull-downs, and at ss_hot the plates still reached -0.43 V at entry, because the outputs fall fast once the loads are off and the tails are still on. At 2 um (B0) and 4 um (B1) the plates stay within 50 mV of VSS at every corner, and the pull-downs add 1.8 and 3.3 fF to each output at code 00 through the capacitors (capbank bench, 30.5 to 36.0 fF in all). The code-00 bandwidth falls by 0.3% and the bank rows' ratios rise by at most 0.0015 (bw bench, five corners, 4cf936f against aab9e14).

### Loads came on before the tails

At wake-up VBN is built in two steps (the VBT turnaround, then 100 uA into 20 pF of tail gates) and VBP in one, so VBP had settled while VBN stood at 0.48 V. The outputs overshot to 1.79 V at tt and the quad's gate-drain capacitance lifted VCTRLP and VCTRLM to 2.3 V. The VBP pull-up now takes its gate from ENABLE, which PD clears through a 2 um nfet and which a 0.6 uA copy of the turnaround current recharges across 0.2 pF of MOS capacitance. VBN is within 3% of its final value when VBP is halfway down at every corner but ss_cold (84%), the outputs peak at 1.18 to 1.21 V, and the control lines at 1.86 V at ff_cold, below VDD.

Entry needed the opposite order. With the old 1 um VBP pull-up the 1 ns edge took the tails off first and the outputs rose to 1.66 V at tt, and a 4 um pull-up cured that. With the 1 us edge at ss_cold the inverter pulled VBT up, and so cut the VBN source, before ENABLE fell, and the outputs rose to 1.53 V against 1.51 V. ENABLE's pull-down grew to 2 um and the VBN pull-down shrank to 0.42 by 2 um, so the tails now follow the loads off at both edges. At 8 um long the VBN pull-down left VBN at 0.07 V 3.5 us into power-down at ss_hot. The weak pull-down costs supply current in power-down measured 3 to 4 us after entry (0.36 against 0.16 uA at tt, 2.06 against 1.51 uA at ff_hot), but it leaves the lowest junction at ss_cold 50 mV further from the limit (-0.225 against -0.275 V). That junction is at the Gm56 sources, which drift below VSS once the tails are off.

### Cascode nodes below VSS

The IREF shunt discharges the cascode gates in a few ns at entry, and their gate-source capacitance pushed C0 to C3 to -0.24 V at tt, where they floated through power-down (-0.15 V after 4 us). CN followed DN the same way. Minimum pull-downs on the five nodes, driven by PD, keep them at -0.10 V or above.

### The error amplifier's well in power-down

The error amplifier's pair had its well on its tail node. In power-down the tail floats one threshold above VSENSE, which follows the outputs to VSS, while VCMFB rests one threshold below VDD on its diode so that the common-mode loads stay off. VCMFB, a drain of the pair, was then 0.52 to 0.63 V above the well at every corner with either edge (pd bench at aab9e14), and the same path through the pair carried most of the supply current in power-down (53 nA in the VCMFB diode at tt, mirrored 3:1 into the common-mode loads).

Three fixes were tried on the five corners. A well tied to VDD, with lvt pairs and an lvt mirror for headroom, cleared the junction but let the supply into the loop through the body, so the supply rejection of the output common mode fell to 11.0 dB at ff_hot (row at 15 dB) and the output common mode rose to 1.218 V at ff_hot and 1.89 V (row at 1.20 V). Pulling the tail and VSENSE to VDD in power-down turned the pair off, but VSENSE and the Gm56 sources then floated at VDD after PD fell, and the outputs' rise coupled them to 2.15 V at tt. What is built gives the pair a well node of its own. A pfet ties it to VDD while PDB is low, a pfet switch joins it to the tail once HOLD has fallen, and 0.1 pF to VSS keeps it near VDD in the 1 us between the two, where the tail's rise at wake-up had coupled it 0.34 V above VDD at ss_cold. The pair's drains now stay at least 0.30 V below the 0.3 V limit over their well in every run, pd_excursion counts that check, and the supply current in power-down fell to 0.030 uA at tt and 0.081 uA at ff_hot, because the loop's path through the pair is gone. The loop's phase margin, the output common mode and its supply rejection are unchanged (`signoff run signoff/vga.toml` at 100a0ec).

The pd bench probes the Gm34 and Gm56 sources inside the core. The extraction named them xgm34_s3 and so on, so the deck's schematic names failed on the drawn core. tools/merge_fingers.py now renames a child's nets to their schematic paths (xgm34.s3), which ngspice expands to the same names as the schematic.

### A planted fault on a power-down current path

The fault pd_load_pullup_missing leaves out the VBP pull-up. VBP then rests on its diode near 0.9 V and the loads push current into the output pull-downs, 3.8 uA at tt against the 1 uA of pd_current_tt (pd bench at tt on a patched copy). Leaving out the VBQ or the VBT pull-up instead raised the current by only 0.06 and 0.01 uA, so neither made a useful fault. The polarity fault now crosses the gate of the VBP pull-up from ENABLE to PD and is still caught by pd_wake_gain (gain 0 at tt).

Once the pd bench judged excursions and the code change, pd_switch_polarity went uncaught at 008fa3b (`signoff run signoff/vga.toml`, faults). Under that fault the VGA never wakes, and at ss_cold its output of about 1e-9 V never stays inside a 1% band, so pd_post stopped before printing anything and signoff counts a crash as no catch. The post now leaves out only wake_us when the output does not settle, says so, and still prints the gain, the excursions and the code change, so pd_wake_gain fails at every corner and the fault is caught again (the same run at 100a0ec).

## Rejection over 30 samples on this release

The 30-sample rejection run was repeated on the design with the bleed, the lower currents and the power-down changes (`signoff sim signoff/vga.toml rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2` at 100a0ec, 12 min 4 s). The lowest of the 30 samples at each corner:

| Corner | Supply rejection, 0 dB / highest gain | CMRR, 0 dB / highest gain | Supply to output common mode | Output offset, sigma (largest) | Input offset, sigma |
|---|---|---|---|---|---|
| tt | 50.1 / 68.3 dB | 42.1 / 60.2 dB | 23.3 dB | 6.97 (19.0) mV | 0.86 mV |
| ss_cold | 44.6 / 63.3 dB | 39.6 / 57.5 dB | 22.1 dB | 7.55 (20.1) mV | 0.94 mV |
| ss_hot | 42.0 / 60.1 dB | 41.1 / 58.5 dB | 21.5 dB | 6.69 (18.3) mV | 0.87 mV |
| ff_cold | 55.3 / 73.1 dB | 43.2 / 61.5 dB | 23.2 dB | 6.96 (19.0) mV | 0.85 mV |
| ff_hot | 46.3 / 64.3 dB | 45.3 / 63.1 dB | 20.2 dB | 6.17 (17.0) mV | 0.80 mV |

Against the run at 6e01f78 the worst supply rejection at 0 dB rose from 37.1 to 42.0 dB and the worst CMRR from 39.1 to 39.6 dB, and the output offset sigma fell from 11.8 to 7.6 mV at its worst corner. The bleed's two sources put their mismatch straight into the quad's current, like Gm34's tails. Their share of the offset was not run apart, so it is not known, but the offset over all the devices fell.

## The swing stretch row at three crossings

The crossings at 100a0ec (`make crossings`, 34.4 minutes) held every row but the stretch row on swing, which missed at ss with low passives and -20 C at 1.71 and 1.89 V and at ff with low passives, 1.71 V and -20 C: 587, 598.5 and 599.7 mVpp at 0 dB against 600 mVpp. At the locked corners its lowest is 613 mVpp (ff_cold). The cause is the bleed. The quad carries 200 uA a side and cuts off once Gm34's signal current passes that, and at 0 dB the input is as large as the output. Raising the quad's current by a tenth would bring the swing back over 600 mVpp but raise its drain conductance by the same tenth, which takes the tt ratio at 1, 9 and 16 dB from 1.136 to about 1.15, the project's row. The swing row at 400 mVpp held at every crossing (587 mVpp at worst), the stretch row gates nothing, and the case is listed here and in the README rather than mended.

## An uncommitted-design label on the datasheet curves

The curves of the fourth release were labelled as made from uncommitted changes on top of b03b115, and the first `make curves` of the fifth release labelled df77eff the same way, although nothing outside doc/ had changed. tools/curves.py labelled its runs with `git describe --dirty`, which counts the generated files in doc/ that other records had just rewritten, while the Makefile's records ignore doc/. It now takes the label the Makefile's way, with a test that a change in doc/ leaves it clean and a change elsewhere marks it dirty, and the curves were drawn again at 7ccde9a (`make curves`).

## Drawing the bank and the error amplifier

### Bottom plates of the bank unequal

The bank's twelve half units sit in a cross-quad, and each side's upper or lower stack reaches its switch row through four long met2 lanes in the right margin. In the first drawing those lanes sat side by side, so N0M had N0P and N1P as neighbours while N0P had a bottom plate and N0M, and the extraction gave N0P 81.5 fF against N0M 84.3 fF (3.4%). The lanes now go in pairs between VSS shields, so each net of a pair has the same neighbours as its twin. The nets are now 84.7 against 84.8 fF (N0P, N0M), 146.4 against 146.9 fF (N1P, N1M) and 147.8 against 148.1 fF (OUTP, OUTM). Figures are the sums of each net's capacitors in the netlist from `signoff extract signoff/blocks.toml vga_capbank`, added up with net_capacitance in measure/capacitance.py.

### Extracted bank above the schematic

The extracted bank adds 2.961 pF to an output at code 11 and tt against 2.809 pF on the schematic, and 0.142 pF at code 00 against 0.026 pF (`signoff sim signoff/blocks.toml capbank`, with and without `--schematic`). The codes keep their steps (0.943, 0.949 and 0.927 pF at tt). About 21 fF of each half unit's excess is a capacitor between the top plate and the bottom plate. Magic counts the met4 over the top plate as coupled to the met3 bottom plate, although the capm plate between them belongs to the top plate's net. Covering only about two thirds of each unit with met4 took that capacitor from 86.5 to 67.5 fF for the four N1P units, so it follows the met4 area. The kit's own MIM drawing has met4 over the whole plate, and so did the first drawing of the bank. The rest of code 00's excess is the floating bottom plates' capacitance to the substrate and the lanes, in series with the units. With the bank and the error amplifier extracted in the whole VGA, the bandwidth at tt falls from 27.6, 31.4 and 28.9 MHz to 25.9, 29.5 and 27.1 MHz at 1, 9 and 16 dB (`signoff sim` of the bw bench at tt on a copy of signoff/vga.toml that gives both blocks their layout).

### The bank's load at code 00

With the whole VGA extracted, the lowest bandwidth at ss_hot came to 20.9 MHz against the specification's 20 MHz, and the drawn bank added 0.142 pF to each output at code 00 against 0.026 pF on the schematic. At code 00 every bottom plate floats behind an open switch, so whatever the plate sees to ground reaches the output almost in full through the 0.95 and 1.9 pF units. In the first drawing that was about 85 fF on N0P and 146 fF on N1P: the met2 lanes round the array to the switch rows, the VSS shields beside them, and lanes of the two sides running side by side, which counts twice because the two sides swing in opposite phase. Magic also books metal4 over a top plate as coupled to the substrate, directly on the output. On a drawing of one half unit alone (`signoff extract`, not kept) a full metal4 plate gave 2.1 fF to the substrate and 19.8 fF to the bottom plate, and a 0.5 um strip 0.7 and 2.5 fF.

The bank is now drawn so that no bottom-plate net has a long line of its own and no line of one side runs along a line of the other:

- Each column holds, from the bottom, one bottom plate under two top plates (N1), one half unit (N0), then the other side's N0 and N1 the same way mirrored. Column B is column A mirrored with the sides exchanged, so every code's half units still share the array's centre.
- The switch rows sit right under the lower half units, side P under column A and side M under column B. N1's plate drops straight onto its drains, and N0's plate reaches them over a 0.3 um metal3 link beside its own side's N1 plate. A link 1.2 um from a plate of its own side cost 0.31 fF over 15 um in that test drawing, against 1.31 fF alone, because Magic books most of its fringe to the plate.
- The halves meet in one crossing at the centre. Side P stays on its own layers and side M bridges under it on metal2. VSS shields on metal3 in the channel sit between the two sides' N1 links.
- Each column's top plates are joined by one 0.34 um metal4 strip instead of a full plate.
- The main switches are 4 and 8 um wide instead of 10 and 20 um, in 2 um fingers, and the plate holds have their drain between two fingers. On the schematic, where only the devices load the plates, code 00 came to 26.3 fF before and 13.0 fF now. The on resistance is at most 272 ohm (B0) and 136 ohm (B1), at ss_hot, so each unit's series pole stays above 600 MHz.

The cell is 45.0 by 111.1 um (it was 49.7 by 137.0 um). Figures from `signoff sim signoff/blocks.toml capbank --corner tt -j 1`, with and without `--schematic`:

| Code | Extracted before | Extracted now | Schematic now |
|---|---|---|---|
| 00 | 0.142 pF | 0.058 pF | 0.013 pF |
| 01 | 1.086 pF | 0.987 pF | 0.945 pF |
| 10 | 2.034 pF | 1.911 pF | 1.877 pF |
| 11 | 2.961 pF | 2.831 pF | 2.809 pF |

The steps from code to code are now 0.929, 0.923 and 0.921 pF against 0.943, 0.949 and 0.927 pF, within 3%. The capacitance at codes 01 and 10 is 9% and 6% lower than before, most of it the lower load at code 00. Summed with net_capacitance on the extraction, the two sides' nets are 21.8 against 21.9 fF (OUTP, OUTM), 26.5 against 26.3 fF (N0P, N0M) and 36.2 against 36.4 fF (N1P, N1M), all within 0.9%.

On a copy of the project at f78d22f with this bank, `make layout` and then `signoff sim signoff/vga.toml bw --corner ss_hot,tt -j 1` give 21.9, 24.8 and 22.3 MHz at 1, 9 and 16 dB at ss_hot, against 20.7, 23.5 and 21.1 MHz with the previous bank on the same copy, and the code ratios 0.66, 0.50 and 0.40 at ss_hot. `signoff sim signoff/top.toml symmetry` on that copy gives 342.6 against 341.6 fF on OUTP and OUTM over the whole VGA (512.2 against 508.6 fF before), and `signoff run signoff/top.toml --only drc,lvs` passes there. The cmloop, pd and bw benches on the schematic (`--schematic`, five corners) move by little with the smaller switches: the worst phase margin is 69.1 degrees and the code change after power-down 1.3 to 1.9 mV (3.7 to 4.1 mV before). Two rows miss on the schematic with either bank, by the same amount: pd_excursion at ff_cold (-0.020 V) and bw_ratio_pins at ss_cold (1.257).

### Output common mode after the mirror's new fingers

The error amplifier's mirror (xm9 and xm10) was one finger of 4 um and one of 9.2 um. It is now 7 and 16 fingers of 0.575 um in one common-centroid chain, a ratio of 2.29 for 2.3. With the new fingers the output common mode moved down by about 9 mV at every corner. On the gm56 bench the row output_cm went from 1.132 to 1.179 V before the change to 1.123 to 1.170 V after it (limits 1.10 and 1.20 V, `signoff sim signoff/vga.toml gm56`). The cmloop bench's worst phase margin went from 61.9 to 64.7 degrees on the schematic. With the error amplifier and the bank extracted it is 61.6 degrees at ss_cold. It was 59.3 degrees while the amplifier's m2 tracks ran the whole width of each row, where X and VCMFB carried 40 and 37 fF of wiring and 8.8 fF between them. The tracks now end at their trunks and a supply track runs between X and VCMFB, which brought the wiring down to 27 fF each and the coupling to 2.1 fF.

## Drawing vga_bias

These came up while layout/vga_bias.py was brought to zero DRC errors in both decks and an LVS match (`signoff run signoff/blocks.toml --only drc,lvs`), and while its extraction was compared with the schematic.

### The VBN diode in narrower fingers

To fit the mirror row's height, xmnn and xmtx first went into 5 um fingers (nf = 12 and 20), and the whole VGA then drew 4.152 mW against 3.904 mW, with a bandwidth ratio of 1.151 at 1, 9 and 16 dB (`signoff sim signoff/vga.toml power --corner tt`, and the same for bw). Both missed their rows, power_target and bw_ratio_flat. Every tail that copies VBN has 10 um fingers, and in the kit's models a 5 um finger has another threshold, so the tails ran about 6% above their design current. xmnn keeps nf = 6 (the power came back to 3.895 mW with that alone), and xmnn and xmtx now share a chain of 10 um fingers in a taller row of their own. At tt the power is then 3.907 mW and the ratio 1.136, against 3.904 mW and 1.136 on the unchanged netlist.

### End resistance of split resistors

With xrc drawn as three units of 21.15 um and xrq as two of 19.385 um (the netlist's lengths, split), VQ on the extraction was 13 mV above the schematic at tt (1.4528 against 1.4398 V, `signoff sim signoff/blocks.toml bias --corner tt`, then with `--schematic`). In the kit each res_high_po unit at w = 1.41 um carries about 0.28 kohm of end resistance besides its 0.230 kohm/um of body, so every extra unit added 0.28 kohm. The units are now 20.5 um (xrc, 15.0 kohm as with w = 1 and l = 45) and 18.78 um (xrq, 9.21 kohm as before), and the netlist names each unit, so the schematic simulates what is drawn. VQ is now 1.4769 V at tt on both, and 1.4770 V on the unchanged netlist. At the other four corners the extraction still differs by up to 3 mV. The kit's corner shifts scale with each instance's own width, so Magic's single fingers differ a little from the schematic's multi-finger devices (0.7 mV of Vgs for xmqr at ss_cold).

### DRC

- **Implant between islands (KLayout nsdm.1).** The capacitor beside the cascodes' end dummy started 0.7 um away, which left 0.25 um between their implants. Gaps under 0.86 um now get the implant across them.
- **Off-grid trunks (KLayout via2.1a_a, Magic via2.1a + 2 * via2.4).** A trunk placed at an island's centre fell between grid points, and its via2 came out 0.195 um wide. Trunks now snap to the 5 nm grid.

## Drawing vga_gm12 and vga_ctrl

### R12 at the kit width

R12 was moved from w = 2, l = 5.2 um to the kit's 2.85 um width at the same l/w (l = 7.41 um). G12 rose from 1.304 to 1.362 mS at tt (gm12 block bench, `signoff sim signoff/blocks.toml gm12 --corner tt --schematic`), the lowest gain from -4.76 to -2.27 dB (function bench) and the bandwidth ratio at 1, 9 and 16 dB from 1.136 to 1.152, past the row's 1.15 (`signoff sim signoff/vga.toml bw --corner tt`, at 53f2eb7). The kit's res_high_po adds a head resistance of 345.8 ohm um / (w + 0.156 um) to the body's 317.4 ohm a square, and that share falls with width, so the same l/w gave 968 instead of 1025 ohm. R12 is now l = 7.92 um, which gives 1023.7 ohm against 1024.2 ohm for the first size in a plain .op of both, and the bandwidth ratio is back at 1.136 and G12 at 1.303 mS (the same runs at 61523dc).

The converter's loads and degeneration are strings of equal units in series, and each unit brings its own pair of heads. The units are shortened to keep the resistance of one body: two 13.375 um units give 6570.2 ohm for the loads' 6569.9 ohm at 27.98 um, and four 10.63 um units give 10670.8 ohm for the degeneration's 10667.9 ohm at 46.2 um (the same .op).

### Converter tails and VQ

The converter's tails had 5 fingers, which no common-centroid row holds. With 4 fingers of 6.25 um the kit's model gave the tails about 2% more current, and because the VQ source takes up what the converter does not draw, VQ fell. The quad's gate at VC = 0.75 V went from 1.465 to 1.438 V at tt and M3's lowest margin from 0.144 to 0.125 V at ff_hot (`signoff sim signoff/vga.toml ctrl --corner tt,ff_hot --schematic` and the margins bench over the five corners). At 6 fingers of 4.17 um the gate sits at 1.484 V, M3 keeps at least 0.160 V (ff_hot) and the quad at least 0.289 V (ss_hot), against 0.144 and 0.306 V before, and the VC-side tail keeps 0.086 V at VC = 0.75 V (ss_cold). The tails are now drawn as single-finger drain chains SC1 SC2 SC1 SC2 either side of the pair, one the mirror of the other.

### DRC

- **Resistor implants (Magic poly.9 and rpm.7).** The rpm and psdm boxes that join R12's three horizontal bodies were first extended by a head's length across the stack instead of along it, and reached into the tails. They now enclose the stack by 0.2 and 0.11 um.
- **Overlapping vias (KLayout via.1a_b and via.2).** The via1 array under the converter's VSS strap fell on the via that half_row puts where the VSS track meets the ring. The array now leaves 0.45 um clear either side of that track.

## Area of the whole VGA

The target is 0.04 mm2. The blocks alone take about 38,600 um2 (vga_core 16,239, vga_gm12 6,530, vga_bias 6,625, vga_capbank 4,998, vga_cmfb 2,021, vga_ctrl 1,725, from `signoff run signoff/blocks.toml` and `signoff/core.toml`), so the target leaves no room for channels. Three floorplans were drawn with layout/vga.py. The first, with the bias along the bottom, Gm12 under the core on its axis and the converter, error amplifier and bank in a column on the right, gave 158.3 x 302.1 um (47,814 um2). The second narrowed the channel over the bias to 6.6 um and the gap under the core to 2 um, and moved the bank left to one m4 pitch clear of the error amplifier's pins: 47,582 um2. The third took the redrawn bank (45 x 111 um instead of 49.7 x 137 um), which left the box unchanged because the bias (157.7 um wide) sets the width and the core, Gm12 and bias (300.7 um) set the height. A rotated bias as a column of its own gives about 52,000 um2 on paper. The row stays open in the pending list with 47,582 um2 (`make layout`).

## Whole VGA extracted: bandwidth and the model

With every block drawn, the output node grew from about 1.88 to 2.06 pF a side (model bench, cout_whole_pf at tt). The redrawn core's full-length drain metal and longer output trunks added 81 fF of wiring (190 to 271 fF, Magic's extraction of vga_core), and the pin stubs of OUTP and OUTM, first drawn 0.4 um apart, coupled 18.7 fF between the outputs until they were moved 4 um apart (15.2 fF). The first drawn bank added 0.142 pF at code 00 through its bottom-plate lanes, and its redraw cut that to 0.058 pF (see the bank's note). The lowest bandwidth at ss_hot is 21.9 MHz with the redrawn bank (`signoff sim signoff/vga.toml bw --corner ss_hot`). The model took Cout from the block benches' copy of the core and was 37% fast against the extracted VGA; it now takes Cout from an AC run of the whole extraction, and its bandwidth agrees within 0.5% at tt (`signoff sim signoff/vga.toml model --corner tt`). The lower bandwidth takes the figure of merit at tt from 161 to 146 (23.1 dB x 24.6 MHz / 3.90 mW, `.ci/run` of ecf42d2), under the fifth release's budget of 155. No attempt has been made on it yet, and it is open in the pending list.

## Probes of the extracted whole

The pd bench lost every figure on the first whole-VGA run: signoff maps a deck's v(xdut.xgm12.s1) to the extraction's xgm12_s1, while tools/merge_fingers.py had renamed such nets to xgm12.s1. The merge now keeps the extracted names, and the pd bench runs on the extraction (`signoff sim signoff/vga.toml pd --corner tt`: power-down current 0.042 uA, excursion margin 0.113 V, code change 3.6 mV).

## Drawing the core and the top cell: grid, spacing and shorts

- The first row of R34 and R56 units extracted two units as sky130_fd_pr__res_high_po at w = 2.855 instead of the fixed-width model, and LVS split the chains. Each unit's x was computed from the pitch and rounded edge by edge to the 5 nm grid. The units' corners are now snapped before drawing (`signoff extract layout/extract.toml vga_core` matches).
- The same row broke rpm.2 (0.84 um rpm spacing) with 0.48 um between the units' implant windows. One rpm window now covers the whole row (`signoff run signoff/core.toml --only drc`).
- The top cell's via arrays failed via3.2, via4.2 and m4 enclosure at a few stacks. Centres at odd 2.5 nm positions were rounded each way by Python's round-half-even, so neighbouring cuts came out 5 nm too close, and a 0.6 um piece of the bank's VSS strap got a via4 that its m4 pad could not enclose. Stack centres and placements are now snapped first, and a strap piece under 1.15 um gets no stack (`signoff run signoff/top.toml --only drc`).
- The first LVS of the whole VGA found VC, VCM and VQ shorted: VQ rose on m4 between the converter's VC and VCM pins. VQ now rises 2 um to one side and steps over above the converter, and the right channel's tracks are ordered as the pins they turn into, so that no two jogs cross (`signoff extract layout/extract.toml vga`).
- With the whole VGA extracted, the faults that edit a block's netlist (Gm12's drains, the bias's VBP pull-up twice) or the top level's (bank bits, converter outputs) no longer reached the rows, which simulate the drawn layout. They now plant in signoff/blocks.toml and signoff/top.toml and are caught by LVS, as the quad's netlist fault already was in signoff/core.toml. A design-level version that keeps LVS matched (the pull-up's gate on VDD in both the netlist and layout/vga_bias.py) broke the bias script's trunk counts and was not finished.

## The model's compression against the extracted whole

With the whole VGA extracted, model_p1db reads 0.636 dB at tt against its 0.5 dB row (0.40 dB with only the core drawn), in the `.ci/run` of cb75956. The model's compression comes from the block benches, which run on the schematics, while the p1db bench now drives the extraction, so the compression at 1 dB of gain, where the quad clips first, moved apart. No attempt has been made on it yet, and the row is open in the pending list. In the same run the model bench's transfer sweep at ff_cold passed the 600 s limit that benches/vgasim.py set on every ngspice run, under the load of the whole sign-off (the same deck takes 49 s alone), so the stretch row on the model's compression spread went unmeasured there. The fixed limit is gone, and signoff's bench time-out bounds a run that hangs. The model bench now finishes at ff_cold, where the model's spread is 0.28 dB against the transistors' 1.24 dB (`.ci/run` of ecf42d2).

## Poly contacts and npc (licon.15)

The kit's rule licon.15 (npc encloses a poly contact by 0.1 um), which the sign-off's KLayout deck leaves out, failed on every block and the top cell: 3,714 of the top cell's 4,173 poly contacts had 0.095 um of npc on one side. draw.py's cut placer rounded each array's start to the 5 nm grid with int(), which rounds towards zero, so below a cell's origin (the gate bars under a row) the contacts moved 5 nm up, towards the bar's npc edge. The placer now rounds down, which keeps every cut inside the box it is given on either side of the origin. tools/kit_rules.py (`make rules`) checks the rule on the six blocks and the top cell and finds no miss, and the GDS still passes the sign-off's DRC and LVS (`signoff run` on signoff/core.toml, blocks.toml and top.toml). The extraction's capacitances moved by at most 5e-5 of their value.
