* gate_delay.sp : input to output delay, transition and pin charge of a gate
.include {model_file}
.include {cell_netlist}
.temp {temp}
.options {options}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* switching input and side inputs
vin  {input_pin} 0 PWL({input_pwl})
{side_sources}

* cell and load
xdut {ports} {cell}
cload {output} 0 {load}f

.save {probes}
.end
