* ------------------------------------------------------------------------------
* dff_clock_energy.sp    ad_dff_1 energy per CLK cycle with D held, by .meas
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* clock, two settling cycles, then ten measured ones from the start of a rising ramp
.param vdd={vdd} ramp={ramp} period=4n high='period/2' opening='3*period-high' cycles=10
.param closing='opening+cycles*period'

* supplies, clock ramp, held data and load
xdut d clk q vdd vss ad_dff_1
vvdd vdd 0 'vdd'
vvss vss 0 0
vclk clk 0 pulse(0 'vdd' 'high' 'ramp' 'ramp' 'high-ramp' 'period')
vd   d   0 {data}
cq   q   0 {load}

* analysis
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran 1p 'closing' 0 5p

* VDD's charge and the CLK source's over whole cycles
.meas tran vdd_integral integ i(vvdd) from='opening' to='closing'
.meas tran clk_integral integ i(vclk) from='opening' to='closing'

* CLK source's charge over each high phase, from its rising ramp to its falling one, so that the
* charge which CLKN and CLKP couple back after the ramp counts with the rise
.meas tran rise0 integ i(vclk) from='opening+0*period' to='opening+0*period+high'
.meas tran rise1 integ i(vclk) from='opening+1*period' to='opening+1*period+high'
.meas tran rise2 integ i(vclk) from='opening+2*period' to='opening+2*period+high'
.meas tran rise3 integ i(vclk) from='opening+3*period' to='opening+3*period+high'
.meas tran rise4 integ i(vclk) from='opening+4*period' to='opening+4*period+high'
.meas tran rise5 integ i(vclk) from='opening+5*period' to='opening+5*period+high'
.meas tran rise6 integ i(vclk) from='opening+6*period' to='opening+6*period+high'
.meas tran rise7 integ i(vclk) from='opening+7*period' to='opening+7*period+high'
.meas tran rise8 integ i(vclk) from='opening+8*period' to='opening+8*period+high'
.meas tran rise9 integ i(vclk) from='opening+9*period' to='opening+9*period+high'

* ngspice's source current flows in at the plus node, so a supply's charge is its integral negated
.meas tran vdd_charge param='-vdd_integral'
.meas tran clk_charge param='-clk_integral'
.meas tran clk_rise_charge param='-(rise0+rise1+rise2+rise3+rise4+rise5+rise6+rise7+rise8+rise9)'
.meas tran q_level find v(q) at='closing'
.meas tran energy param='vdd*(vdd_charge+clk_rise_charge)/cycles'

.end
