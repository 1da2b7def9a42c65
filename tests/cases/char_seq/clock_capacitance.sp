* sg13g2_dfrbpq_1 capacitance of CLK from AC runs along its DC sweep, D low and RESET_B high, at {corner}
{models}
.temp {temp}
.include "{netlist}"
xdut q clk d reset_b vdd vss sg13g2_dfrbpq_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 0
vreset_b reset_b 0 {vdd}
vclk clk 0 dc 0 ac 1
.control
set num_threads=1
let index = 0
while index <= {count}
  let bias = index * {step}
  alter vclk dc = bias
  ac lin 1 {frequency} {frequency}
  let drive = imag(i(vclk))
  echo "$&bias $&drive" >> points.txt
  destroy
  let index = index + 1
end
quit
.endc
.end
