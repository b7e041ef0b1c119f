# Design notes

Each design failure met on the way, with its cause and fix, and each attempt at a limit that was missed. Figures are from `signoff sim signoff/vga.toml BENCH --corner tt` on the schematic unless a note says otherwise.

## Steering quad at L = 0.15 um loaded the outputs

The first quad used nfet_01v8 at W = 120 um, L = 0.15 um, so that 200 uA per device sat deep in weak inversion. At VC = VCM the gain came out at 3.4 dB instead of the expected 13 dB, and the bandwidth ran from 37 MHz at the ends of VC to 87 MHz in the middle. The cause is drain-induced barrier lowering. With both quad devices of a pair conducting, a differential output voltage changes their split through their drain voltages, which acts as about 0.6 mS of differential output conductance at Aii = 0 and none at full steering. The quad now uses L = 0.5 um at W = 240 um (0.4 uA/sq at 200 uA). The gain is 10.7 dB at VC = VCM and the bandwidth at 1, 9 and 16 dB is 29.5, 34.2 and 30.3 MHz (ratio 1.16). The gm56 block bench still shows the quad adding about 0.08 mS a side at mid gain, which is what remains of the bandwidth's spread across gain. A longer quad would cut it further at the cost of output capacitance.

## Common-mode loop settled 90 mV off

In the first cut the output common mode settled at 1.046 V against VCM = 1.15 V, with VSENSE 90 mV below the replica's VREF. The error amplifier's pair was W = 2 um, L = 0.15 um, in strong inversion with little transconductance, and at balanced inputs the fixed and controlled loads together supplied about 3% less than the tails draw. The pair is now W = 8 um, the fixed loads went from 580 um to 640 um and the controlled part is mirrored 3:1 from the 25 uA diode. The output common mode is now 1.143 V at tt, 1.128 V at ss_cold and 1.170 V at ff_hot (startup bench), with 85 degrees of phase margin at tt (cmloop bench). The remaining offset comes from the mirror ratios. The cmfb block bench puts the balance 9 mV below VREF at tt.

## M3 near the edge of saturation

With VQ at 1.40 V the quad's sources sat low, and the gain bench showed only 0.05 to 0.07 V between Vds and Vdsat of M3 across VC, while the quad kept 0.4 V. The level shift in the VQ replica stack went from 7 kohm to 9.5 kohm. M3 now keeps at least 0.15 V and the quad at least 0.33 V at 0, 9 and 16 dB (thd bench margins).

## VQ sits higher than planned

The plan put VQ near VCM + 0.15 V. In the kit the quad devices carry about 0.15 V of body effect at a source near 0.8 V, so the conducting gate must sit near 1.45 to 1.55 V for M3 and the quad to share the window. VQ is 1.49 V at tt. This leaves the VQ source (xmpq) at the edge of saturation at tt and in triode at ss_cold, and the control converter's VC-side tail leaves saturation at VC = 0.75 V (ctrl block bench). The rows still hold at every corner on the schematic. The second release must give xmpq more headroom (a lower current density) before the crossings are run.

## Gm12 and Gm34 below their budget

The block benches give G12 = 1.33 mS and G34 = 1.14 mS against the plan's 1.5 and 1.3 mS. The degeneration sees the body effect of M1 to M4 (sources near 0.36 V), so the effective transconductance is lower than gm alone predicts. The highest gain is still 17.7 dB at tt and 16.9 dB at ss_hot, so this is kept and noted for the model.
