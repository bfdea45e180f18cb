* ------------------------------------------------------------------------------
* icg_high_pulse_sweep.sp    ad_icg_1 with GATE at 1 and CLK high pulses
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* supplies, enable, clock and load
xdut gate clk gclk vdd vss ad_icg_1
vvdd  vdd  0 {vdd}
vvss  vss  0 0
vgate gate 0 {vdd}
vclk  clk  0 pwl(0 0 1 0)
cgclk gclk 0 {load}

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* one transient for each width, GCLK's peak and its delays from the CLK edges
.control
{runs}
quit
.endc

.end
