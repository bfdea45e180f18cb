* ------------------------------------------------------------------------------
* latch_setup_sweep.sp    ad_dlhq_1 with D rising before GATE falls
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* supplies, enable, data and load
xdut d gate q vdd vss ad_dlhq_1
vvdd vdd  0 {vdd}
vvss vss  0 0
vgate gate 0 pwl(0 {vdd} {close} {vdd} {close_end} 0)
vd   d    0 pwl(0 0 1 0)
cq   q    0 {load}

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* one transient for each data edge, Q's delay from D and its level at the end
.control
{runs}
quit
.endc

.end
