* Conditions that the model's block decks and the model bench share
* VC of the output node's curves
.param vc_first=0.75 vc_step=0.1 vc_count=9
* VC of Gm34's tables through the quad, which bend less with VC than the output node
.param steer_first=0.75 steer_step=0.2 steer_count=5
* VC of the noise runs, the quad's partition noise at VCM and Gm34's at the highest gain
.param noise_vc_quad=1.15 noise_vc=1.55
