* hushrail analog top: bias, integrator and core

.subckt hushrail vdda vssa vrail vcm ibias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

xbias vdda vssa ibias en nbias pbias bias
xintegrator vdda vssa vrail vcm sum vctrl pbias en integrator
xcore vdda vssa vctrl sum nbias en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 core

* estimated wire loads
cw_sum sum vssa 30f
cw_vctrl vctrl vssa 20f
cw_nbias nbias vssa 20f
cw_pbias pbias vssa 20f

.ends hushrail
