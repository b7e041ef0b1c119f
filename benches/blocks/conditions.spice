* Conditions that the model's block decks and the model bench share
* VC of the output node's curves and of Gm34's curves through the quad
.param vc_first=0.75 vc_step=0.1 vc_count=9
* VC of the noise runs, the quad's partition noise at VCM and Gm34's at the highest gain
.param noise_vc_quad=1.15 noise_vc=1.55
