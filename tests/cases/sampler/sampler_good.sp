.subckt sampler vdd vss inp inn clk early early_n
.param aperture_ps = 0.5
Mtail common clk vss vss nmos_lvt l=20n nfin=3
.ends sampler
