* HVHDR_X8 AC currents of G and the supplies along G's swing, VDDV at {vddv} V, {corner}
* ----------------------------------------------------------------------
* gate_sweep.sp         Header AC runs over the bias of G
* ----------------------------------------------------------------------
{models}
.temp {temp}
.include "{netlist}"

* GI follows G through the gate resistor, at DC and at the AC frequency
xdut g gi vdd vddv vss HVHDR_X8
vg g 0 dc 0 ac {ac}
vvdd vdd 0 {vdd}
vvddv vddv 0 {vddv}
vvss vss 0 0
cload gi 0 {load}

.control
set num_threads=1
let index = 0
while index <= {count}
  let bias = index * {step}
  alter vg dc = bias
  ac lin 1 {frequency} {frequency}
  let gate = imag(i(vg))
  let supplies = imag(i(vvdd) + i(vvddv))
  echo "$&bias $&gate $&supplies" >> points.txt
  destroy
  let index = index + 1
end
quit
.endc
.end
