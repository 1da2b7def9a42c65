* HVHDR_X8 drain capacitance, G high, VDDV at VDD, {corner}
* ----------------------------------------------------------------------
* drain_ac.sp           Header drain capacitance from one AC run
* ----------------------------------------------------------------------
{models}
.temp {temp}
.include "{netlist}"

* VDDV sits at VDD, so the drain junction is at zero bias
xdut g gi vdd vddv vss HVHDR_X8
vg g 0 {vdd}
vvdd vdd 0 {vdd}
vvddv vddv 0 dc {vdd} ac {ac}
vvss vss 0 0

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let drain = imag(i(vvddv))
print drain
quit
.endc
.end
