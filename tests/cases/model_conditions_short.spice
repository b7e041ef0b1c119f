* shared conditions without the noise points
.param vc_first=0.75 vc_step=0.1 vc_count=9
.param steer_first=0.75 steer_step=0.2 steer_count=5
