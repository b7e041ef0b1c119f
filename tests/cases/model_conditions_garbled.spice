* shared conditions with a value that is not a number
.param vc_first=0.75 vc_step=0.1v vc_count=9
.param noise_vc_quad=1.15 noise_vc=1.55
