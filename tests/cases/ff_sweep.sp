* ------------------------------------------------------------------------------
* ff_sweep.sp    ad_dff_1 with D moved about a CLK edge or a CLK low pulse
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* supplies, clock, data and load
xdut d clk q vdd vss ad_dff_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 1 0)
vd   d   0 pwl(0 0 1 0)
cq   q   0 {load}

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* one transient for each point, Q's delay from the last CLK rise and its level at the end
.control
{runs}
quit
.endc

.end
