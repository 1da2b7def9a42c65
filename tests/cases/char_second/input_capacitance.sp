* HVINV_X1 capacitance of A from AC runs along the DC transfer curve at {corner}
{models}
.temp {temp}
.include "{netlist}"
xdut a y vdd vss HVINV_X1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 dc 0 ac 1
.control
set num_threads=1
let index = 0
while index <= {count}
  let bias = index * {step}
  alter va dc = bias
  ac lin 1 {frequency} {frequency}
  let drive = imag(i(va))
  echo "$&bias $&drive" >> points.txt
  destroy
  let index = index + 1
end
quit
.endc
.end
