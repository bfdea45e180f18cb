* ------------------------------------------------------------------------------
* lector_settled_energy.sp    B rise and fall energy of ad_lector_and2_1 in one run
* ------------------------------------------------------------------------------

* models and netlist
.lib {models} mos_tt
.include {netlist}
.temp {temp}

* supplies, inputs and load
xdut a b x vdd vss ad_lector_and2_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va   a   0 {vdd}
vb   b   0 pwl(0 0 {rise} 0 {rise_end} {vdd} {fall} {vdd} {fall_end} 0 {stop} 0)
cx   x   0 {load}

* analysis
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran {step} {stop} 0 {largest}

* standing supply currents of B at 0 and at 1, each after a long rest
.meas tran low_current  find i(vvdd) at={low_at}
.meas tran high_current find i(vvdd) at={high_at}

* supply charge after each edge, up to the next or the end
.meas tran rise_charge integ i(vvdd) from={rise} to={fall}
.meas tran fall_charge integ i(vvdd) from={fall} to={stop}

.end
