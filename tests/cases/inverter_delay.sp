* ------------------------------------------------------------------------------
* inverter_delay.sp    ad_inv_1 delays and slews by ngspice's .meas
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* supplies, input ramp and load
xdut a y vdd vss ad_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va   a   0 pwl(0 0 {rise} 0 {rise_end} {vdd} {fall} {vdd} {fall_end} 0 {stop} 0)
cy   y   0 {load}

* analysis
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran {step} {stop} 0 {step}

* A rising, Y falling
.meas tran cell_fall       trig v(a) val={half} rise=1 td={rise} targ v(y) val={half} fall=1 td={rise}
.meas tran fall_transition trig v(y) val={high} fall=1 td={rise} targ v(y) val={low}  fall=1 td={rise}

* A falling, Y rising
.meas tran cell_rise       trig v(a) val={half} fall=1 td={fall} targ v(y) val={half} rise=1 td={fall}
.meas tran rise_transition trig v(y) val={low}  rise=1 td={fall} targ v(y) val={high} rise=1 td={fall}

.end
