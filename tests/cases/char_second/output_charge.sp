* HVINV_X1 charge on Y and VDD along a path of held nodes at {corner}
{models}
.temp {temp}
.include "{netlist}"

* A moves, Y held at 0 V
xsweep_a a1 y1 vdd1 0 HVINV_X1
va1 a1 0 dc 0 ac 1
vy1 y1 0 dc 0
vvdd1 vdd1 0 {vdd}

* Y moves, A held at 0 V
xsweep_y a2 y2 vdd2 0 HVINV_X1
va2 a2 0 0
vy2 y2 0 dc 0 ac 1
vvdd2 vdd2 0 {vdd}

.control
set num_threads=1
let index = 0
while index <= {count}
  let bias = index * {step}
  alter va1 dc = bias
  alter vy2 dc = bias
  ac lin 1 {frequency} {frequency}
  let output_from_a = imag(i(vy1))
  let supply_from_a = imag(i(vvdd1))
  let output_from_y = imag(i(vy2))
  let supply_from_y = imag(i(vvdd2))
  echo "$&bias $&output_from_a $&supply_from_a $&output_from_y $&supply_from_y" >> points.txt
  destroy
  let index = index + 1
end
quit
.endc
.end
